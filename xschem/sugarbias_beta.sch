v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=VBN}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=VBP}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VCN}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VCR}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VR}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=PDI}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M3_1 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -180 -270 0 1 {name=l2 lab=P3}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M3_2 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -80 -270 0 1 {name=l6 lab=P3}
C {lab_pin.sym} -120 -300 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} -80 -300 0 1 {name=l8 lab=VDD}
T {M3, M4: two halves each, 555 um2 a half, since their mismatch moves the core current threefold} -240 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -180 0 0 {name=M3C W=50 L=2.5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -210 0 1 {name=l9 lab=P3}
C {lab_pin.sym} -80 -150 0 1 {name=l10 lab=VBN}
C {lab_pin.sym} -120 -180 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -80 -180 0 1 {name=l12 lab=VDD}
T {pfet cascodes gated at VSS: every pfet unit gets the same Vsd} -60 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M4_1 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l14 lab=P4}
C {lab_pin.sym} 180 -300 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4_2 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 320 -270 0 1 {name=l18 lab=P4}
C {lab_pin.sym} 280 -300 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M4C W=50 L=2.5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l21 lab=P4}
C {lab_pin.sym} 320 -150 0 1 {name=l22 lab=VBP}
C {lab_pin.sym} 280 -180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -180 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 -40 0 0 {name=M1C W=20 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} -80 -10 0 1 {name=l26 lab=N1}
C {lab_pin.sym} -120 -40 0 0 {name=l27 lab=VCN}
C {lab_pin.sym} -80 -40 0 1 {name=l28 lab=VSS}
T {M1C: wide and short, so M1 keeps 0.1 V above its Vdsat} -60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M1_1 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l29 lab=N1}
C {lab_pin.sym} -180 130 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -220 100 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} -180 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M1_2 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l33 lab=N1}
C {lab_pin.sym} -80 130 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -120 100 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} -80 100 0 1 {name=l36 lab=VSS}
T {M1: two halves, W/L 1.5 sets 10 uA with 10 kOhm, 54 um2 for matching} -240 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=M2C W=80 L=2 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 320 -10 0 1 {name=l38 lab=N2}
C {lab_pin.sym} 280 -40 0 0 {name=l39 lab=VCR}
C {lab_pin.sym} 320 -40 0 1 {name=l40 lab=VSS}
T {M2C: four M1C, holds Vds(M2) against DIBL} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2_1 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l41 lab=N2}
C {lab_pin.sym} 220 130 0 1 {name=l42 lab=VR}
C {lab_pin.sym} 180 100 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 220 100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2_2 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l45 lab=N2}
C {lab_pin.sym} 320 130 0 1 {name=l46 lab=VR}
C {lab_pin.sym} 280 100 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 320 100 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2_3 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l49 lab=N2}
C {lab_pin.sym} 420 130 0 1 {name=l50 lab=VR}
C {lab_pin.sym} 380 100 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 420 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M2_4 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l53 lab=N2}
C {lab_pin.sym} 520 130 0 1 {name=l54 lab=VR}
C {lab_pin.sym} 480 100 0 0 {name=l55 lab=VBN}
C {lab_pin.sym} 520 100 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2_5 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 620 130 0 1 {name=l58 lab=VR}
C {lab_pin.sym} 580 100 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 620 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M2_6 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l61 lab=N2}
C {lab_pin.sym} 720 130 0 1 {name=l62 lab=VR}
C {lab_pin.sym} 680 100 0 0 {name=l63 lab=VBN}
C {lab_pin.sym} 720 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M2_7 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l65 lab=N2}
C {lab_pin.sym} 820 130 0 1 {name=l66 lab=VR}
C {lab_pin.sym} 780 100 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 820 100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M2_8 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l69 lab=N2}
C {lab_pin.sym} 920 130 0 1 {name=l70 lab=VR}
C {lab_pin.sym} 880 100 0 0 {name=l71 lab=VBN}
C {lab_pin.sym} 920 100 0 1 {name=l72 lab=VSS}
T {M2: eight halves, four units of M1} 200 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MD1 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} -380 130 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} -420 100 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -380 100 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MD2 W=4.5 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} -280 130 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} -320 100 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} -280 100 0 1 {name=l80 lab=VSS}
T {row-end dummies} -400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MDP1 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -380 -270 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} -380 -300 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MDP2 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 520 -300 0 1 {name=l88 lab=VDD}
T {pfet group end dummies} -440 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MCP3 W=10 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 720 -270 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 680 -300 0 0 {name=l91 lab=P3}
C {lab_pin.sym} 720 -300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MCP4 W=10 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l95 lab=P4}
C {lab_pin.sym} 820 -300 0 1 {name=l96 lab=VDD}
T {MCP3, MCP4: about 0.9 pF each, so M3 and M4 cannot pull their drains below VSS as VBP falls at start-up} 660 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=MCN1 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l97 lab=N1}
C {lab_pin.sym} 720 -10 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 680 -40 0 0 {name=l99 lab=PDI}
C {lab_pin.sym} 720 -40 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MCN2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l101 lab=N2}
C {lab_pin.sym} 820 -10 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 780 -40 0 0 {name=l103 lab=PDI}
C {lab_pin.sym} 820 -40 0 1 {name=l104 lab=VSS}
T {MCN1, MCN2: hold N1 and N2 at VSS under power-down, where M2C would otherwise see VBP at VDD over a negative N2} 660 -120 0 0 0.2 0.2 {}
