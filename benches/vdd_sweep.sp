sugarbias output current against supply, 1.62 to 1.98 V
.include ../spice/sugarbias.spice

* supply in five plateaus of 10 us after start-up
vsupply supply 0 pwl(0 0 1u 1.62 20u 1.62 20.5u 1.71 30u 1.71 30.5u 1.80 40u 1.80 40.5u 1.89 50u 1.89 50.5u 1.98 60u 1.98)
rsupply supply vdd 1
xpd 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 sugarbias

vsnk0 isnk0 0 0.9
vsnk1 isnk1 0 0.9
vsnk2 isnk2 0 0.9
vsnk3 isnk3 0 0.9
vsnk4 isnk4 0 0.9
vsnk5 isnk5 0 0.9
vsnk6 isnk6 0 0.9
vsnk7 isnk7 0 0.9
vsrc0 isrc0 0 0.9
vsrc1 isrc1 0 0.9
vsrc2 isrc2 0 0.9
vsrc3 isrc3 0 0.9
vsrc4 isrc4 0 0.9
vsrc5 isrc5 0 0.9
vsrc6 isrc6 0 0.9
vsrc7 isrc7 0 0.9

.control
tran 20n 60u

* each output at the end of each plateau
let change = 0
foreach output vsnk0 vsnk1 vsnk2 vsnk3 vsnk4 vsnk5 vsnk6 vsnk7 vsrc0 vsrc1 vsrc2 vsrc3 vsrc4 vsrc5 vsrc6 vsrc7
  meas tran at162 find i($output) at=20u
  meas tran at171 find i($output) at=30u
  meas tran at180 find i($output) at=40u
  meas tran at189 find i($output) at=50u
  meas tran at198 find i($output) at=60u
  let highest = max(max(max(abs(at162), abs(at171)), max(abs(at180), abs(at189))), abs(at198))
  let lowest = min(min(min(abs(at162), abs(at171)), min(abs(at180), abs(at189))), abs(at198))
  let spread = 100 * (highest - lowest) / abs(at180)
  echo "change_$output = $&spread"
  let change = max(change, spread)
  let current = 1e6 * abs(at180)
  echo "iout_$output = $&current"
end
echo "change = $&change"
.endc
.end
