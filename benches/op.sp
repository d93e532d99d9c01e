sugarbias operating point with every output held at 0.9 V
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
.include logic.sp
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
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
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
tran 20n 30u

* waveforms for benches/transient.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt
+ i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
+ i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)

.endc
.end
