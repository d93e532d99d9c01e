sugarbias restart after power-down release
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
.include logic.sp
vpd pd_in 0 pwl(0 0 20u 0 20.001u {vlogic} 30u {vlogic} 30.001u 0)
xpd pd_in 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

* output loads
.include loads.sp

* threshold reference, one M3 half at half of 1 uA
* The gate of this bench device marks where M3 first draws 1 uA, so the
* VBP crossing follows the corner without a probe inside the core.
xthreshold threshold threshold vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
ithreshold threshold 0 0.5u

.control
save v(vdd) v(xdut.vbp) v(threshold) v(xdut.xcore.su)
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isnk4) v(isnk5) v(isnk6) v(isnk7)
save v(isrc0) v(isrc1) v(isrc2) v(isrc3) v(isrc4) v(isrc5) v(isrc6) v(isrc7)
save all
tran 0.1u 70u

* waveforms for benches/transient.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(xdut.vbp) v(threshold) v(xdut.xcore.su)
+ i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
+ i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
+ v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isnk4) v(isnk5) v(isnk6) v(isnk7)
+ v(isrc0) v(isrc1) v(isrc2) v(isrc3) v(isrc4) v(isrc5) v(isrc6) v(isrc7)

* every node for the stress figures
wrdata nodes.txt all
.endc
.end
