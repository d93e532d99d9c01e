sugarbias output current against output voltage over the whole range, for the datasheet plot
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
.include logic.sp
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

* sinks ramp from 0 to 1.8 V over 25 to 70 us, then sources over 80 to 125 us
* At 40 mV/us a ramp reads the same current at 0.9 V as a held pin, within 0.01%.
vsink sink_level 0 pwl(0 0.9 20u 0.9 20.5u 0 25u 0 70u 1.8 72u 1.8 72.5u 0.9)
vsource source_level 0 pwl(0 0.9 75u 0.9 75.5u 0 80u 0 125u 1.8)
vsnk0 isnk0 sink_level 0
vsnk1 isnk1 sink_level 0
vsnk2 isnk2 sink_level 0
vsnk3 isnk3 sink_level 0
vsnk4 isnk4 sink_level 0
vsnk5 isnk5 sink_level 0
vsnk6 isnk6 sink_level 0
vsnk7 isnk7 sink_level 0
vsrc0 isrc0 source_level 0
vsrc1 isrc1 source_level 0
vsrc2 isrc2 source_level 0
vsrc3 isrc3 source_level 0
vsrc4 isrc4 source_level 0
vsrc5 isrc5 source_level 0
vsrc6 isrc6 source_level 0
vsrc7 isrc7 source_level 0

.control
save v(sink_level) v(source_level)
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
tran 20n 125u
meas tran sink0_mid find i(vsnk0) at=47.5u
meas tran source0_mid find i(vsrc0) at=102.5u
let isink0 = -1e6 * sink0_mid
let isource0 = 1e6 * source0_mid
echo "isink0 = $&isink0"
echo "isource0 = $&isource0"

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(sink_level) v(source_level)
+ i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
+ i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
.endc
.end
