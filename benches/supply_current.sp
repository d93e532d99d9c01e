sugarbias supply current, running and powered down
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
.include logic.sp
vpd pd_in 0 pwl(0 0 25u 0 25.001u {vlogic})
xpd pd_in 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

* only the generator's own current passes vpin
vpin vdd vdd_pin 0
xdut vdd_pin 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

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
save i(vpin) i(vsnk0)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
tran 1u 50u

* supply current less what leaves the source outputs
let outputs = i(vsrc0) + i(vsrc1) + i(vsrc2) + i(vsrc3) + i(vsrc4) + i(vsrc5) + i(vsrc6) + i(vsrc7)
let own = i(vpin) - outputs
meas tran running avg own from=20u to=25u
meas tran down avg own from=45u to=50u
meas tran sink_running avg i(vsnk0) from=20u to=25u

* running supply current, uA
* A generator that never started would show only leakage here, so the running
* figures are set to a failing 1000 unless sink 0 carries at least 3 uA.
let idd = 1e6 * running
if abs(sink_running) lt 3u
  let idd = 1000
end
echo "idd = $&idd"

* supply current under power-down, uA
let idd_pd = 1e6 * down
echo "idd_pd = $&idd_pd"

.endc
.end
