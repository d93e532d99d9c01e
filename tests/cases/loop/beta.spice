* cells
.subckt sugarbias_beta VDD VSS VBN VBP VCN VCR VR
XM3_1 P3 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=5 W=111 nf=10
XM1C VBN VCN N1 VSS sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2
XM1_1 N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM1_2 N1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
XM2C VBP VCR N2 VSS sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8
XM2_1 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM2_2 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM2_3 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM2_4 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM2_5 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM2_6 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM2_7 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XM2_8 N2 VBN VR VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
+ sa=0 sb=0 sd=0 mult=1
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
.ends sugarbias_beta

.subckt sugarbias_sinks VBN VCN VSS ISNK0
XM2_1 inner0 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1
.ends sugarbias_sinks
