* cells of a stress test, hierarchical as the schematic is simulated
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends sky130_fd_sc_hd__buf_1

.subckt stage VDD VSS IN OUT
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 $ first stage
.ends

.subckt sugarbias VDD VSS PD OUT
* the input filter reaches PD through resistors only
XR1 pdf PD VSS sky130_fd_pr__res_high_po W=0.35 L=80 mult=1
xinput VDD VSS pdf mid stage
XMCAP VDD mid VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1
XMOUT OUT mid k VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XMTAIL k VDD 0 VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
CK k VSS 10f
.ends
