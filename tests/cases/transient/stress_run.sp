* run at tt, 1.8 V, 27 C
.include cells.spice
vsupply vdd 0 1.8
xpd pd_in 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1
xdut vdd 0 pd
+ out sugarbias
rload out 0 100k
.control
save all
tran 0.1u 10u
.endc
.end
