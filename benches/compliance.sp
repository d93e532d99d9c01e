sugarbias output compliance, sinks over 0.5 to 1.3 V and sources over 0.3 to 1.0 V
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
.include logic.sp
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

* sinks step through 0.5 to 1.3 V from 20 us, sources through 0.3 to 1.0 V from 60 us, 4 us a step
vsink sink_level 0 pwl(0 0.9 20u 0.9 20.2u 0.5 24u 0.5 24.2u 0.6 28u 0.6 28.2u 0.7 32u 0.7 32.2u 0.8 36u 0.8 36.2u 0.9 40u 0.9 40.2u 1.0 44u 1.0 44.2u 1.1 48u 1.1 48.2u 1.2 52u 1.2 52.2u 1.3 56u 1.3 56.2u 0.9)
vsource source_level 0 pwl(0 0.9 60u 0.9 60.2u 0.3 64u 0.3 64.2u 0.4 68u 0.4 68.2u 0.5 72u 0.5 72.2u 0.6 76u 0.6 76.2u 0.7 80u 0.7 80.2u 0.8 84u 0.8 84.2u 0.9 88u 0.9 88.2u 1.0 92u 1.0 92.2u 0.9)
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
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
tran 20n 94u

* waveforms for benches/transient.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt
+ i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
+ i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
.endc
.end
