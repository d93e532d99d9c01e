sugarbias trim code steps while running
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
vlogic_supply logic_supply 0 {vlogic}
rlogic logic_supply vlogic 1
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

* code 7, then 0 at 30 us, 15 at 50 us and 7 again at 70 us
vtrim_in0 trim_in0 0 pwl(0 {vlogic} 30u {vlogic} 30.001u 0 50u 0 50.001u {vlogic})
vtrim_in1 trim_in1 0 pwl(0 {vlogic} 30u {vlogic} 30.001u 0 50u 0 50.001u {vlogic})
vtrim_in2 trim_in2 0 pwl(0 {vlogic} 30u {vlogic} 30.001u 0 50u 0 50.001u {vlogic})
vtrim_in3 trim_in3 0 pwl(0 0 50u 0 50.001u {vlogic} 70u {vlogic} 70.001u 0)
xtrim0 trim_in0 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__buf_1
xtrim1 trim_in1 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__buf_1
xtrim2 trim_in2 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__buf_1
xtrim3 trim_in3 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

* output loads
.include loads.sp

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
save v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isnk4) v(isnk5) v(isnk6) v(isnk7)
save v(isrc0) v(isrc1) v(isrc2) v(isrc3) v(isrc4) v(isrc5) v(isrc6) v(isrc7)
save all
tran 0.1u 90u

* waveforms for benches/trim_step.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
+ i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
+ v(isnk0) v(isnk1) v(isnk2) v(isnk3) v(isnk4) v(isnk5) v(isnk6) v(isnk7)
+ v(isrc0) v(isrc1) v(isrc2) v(isrc3) v(isrc4) v(isrc5) v(isrc6) v(isrc7)

* every node for the stress figure
wrdata nodes.txt all
.endc
.end
