sugarbias restart after supply drops of 10 us, 100 us and 1 ms
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 0 41u 0 42u {vdd}
+ 72u {vdd} 73u 0 173u 0 174u {vdd} 204u {vdd} 205u 0 1205u 0 1206u {vdd})
rsupply supply vdd 1
.include logic.sp
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

* output loads
.include loads.sp

.control
save v(vdd) v(xdut.vcn)
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
tran 0.5u 1236u

* waveforms for benches/transient.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(xdut.vcn)
+ i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
+ i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
.endc
.end
