v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=PDI}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VBN}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VBP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VCN}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VCR}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -180 -270 0 1 {name=l2 lab=PDB}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=PD}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -210 0 1 {name=l5 lab=PDB}
C {lab_pin.sym} -180 -150 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -220 -180 0 0 {name=l7 lab=PD}
C {lab_pin.sym} -180 -180 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l10 lab=PDI}
C {lab_pin.sym} -20 -300 0 0 {name=l11 lab=PDB}
C {lab_pin.sym} 20 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l13 lab=PDI}
C {lab_pin.sym} 20 -150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 -180 0 0 {name=l15 lab=PDB}
C {lab_pin.sym} 20 -180 0 1 {name=l16 lab=VSS}
T {two minimum inverters buffer PD} -240 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MCBN W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} -180 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -220 0 0 0 {name=l19 lab=PDI}
C {lab_pin.sym} -180 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MCCN W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l21 lab=VCN}
C {lab_pin.sym} -80 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l23 lab=PDI}
C {lab_pin.sym} -80 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCCR W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=VCR}
C {lab_pin.sym} 20 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l27 lab=PDI}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=VSS}
T {nfet clamps, L 0.5 um to keep their leakage off VBN, VCN and VCR} -240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MCBP W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l30 lab=VBP}
C {lab_pin.sym} 180 0 0 0 {name=l31 lab=PDB}
C {lab_pin.sym} 220 0 0 1 {name=l32 lab=VDD}
T {MCBP: holds every pfet on VBP off} 240 -20 0 0 0.2 0.2 {}
