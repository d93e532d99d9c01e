.subckt sugarbias VDD VSS PD OUT
XMN OUT PD VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
