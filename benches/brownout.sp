sugarbias recovery from supply dips to 0.7 V, 0.85 V and 1.0 V
.include ../spice/sugarbias.spice
.param vdd=1.8

* each dip lasts 5 us between 100 ns edges, and the supply is back at 35.2 us, 65.2 us and 95.2 us;
* then, with PD asserted from 122 us, a dip to 0.7 V, a fall to 0 V and a 1 us ramp, and release at 160 us
vsupply supply 0 pwl(0 0 1u {vdd} 30u {vdd} 30.1u 0.7 35.1u 0.7 35.2u {vdd}
+ 60u {vdd} 60.1u 0.85 65.1u 0.85 65.2u {vdd} 90u {vdd} 90.1u 1.0 95.1u 1.0 95.2u {vdd}
+ 130u {vdd} 130.1u 0.7 135.1u 0.7 135.2u {vdd} 140u {vdd} 140.1u 0 145u 0 146u {vdd})
rsupply supply vdd 1
.include logic.sp
vpd pd_in 0 pwl(0 0 122u 0 122.001u {vlogic} 160u {vlogic} 160.001u 0)
xpd pd_in 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

* output loads
.include loads.sp

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
save all
tran 0.05u 175u

* waveforms for benches/transient.py
set wr_singlescale
set wr_vecnames
wrdata waves.txt
+ i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
+ i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)

* every node for the stress figures
wrdata nodes.txt all
.endc
.end
