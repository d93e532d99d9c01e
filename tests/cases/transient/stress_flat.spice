* sugarbias, extracted by Magic
.subckt sugarbias VDD VSS PD OUT
X0 xcore_pdb PD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X1 xcore_pdb PD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X2 OUT xcore_pdb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 net_1_2_3 VSS sky130_fd_pr__res_high_po_0p35 l=80
Cw0 xcore_pdb VSS 1.5e-15
Cw1 OUT net_1_2_3 2e-16
.ends sugarbias
