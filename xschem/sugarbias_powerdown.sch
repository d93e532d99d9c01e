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
C {sky130_fd_pr/res_high_po.sym} -500 -300 0 0 {name=RIN1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -500 -330 0 0 {name=l1 lab=PD}
C {lab_pin.sym} -500 -270 0 0 {name=l2 lab=PDM}
C {lab_pin.sym} -520 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -440 -300 0 0 {name=RIN2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -440 -330 0 0 {name=l4 lab=PDM}
C {lab_pin.sym} -440 -270 0 0 {name=l5 lab=PDF}
C {lab_pin.sym} -460 -300 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 -180 0 0 {name=MFN W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -210 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -150 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -420 -180 0 0 {name=l9 lab=PDF}
C {lab_pin.sym} -380 -180 0 1 {name=l10 lab=VSS}
T {RIN, MFN: PD edges of 60 to 90 ns at the first inverter. MFN goes to VSS only, because a capacitor to VDD kicked PDF above 2 V when VDD rose under PD} -520 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -180 -270 0 1 {name=l16 lab=PDB}
C {lab_pin.sym} -220 -300 0 0 {name=l17 lab=PDF}
C {lab_pin.sym} -180 -300 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 -180 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -210 0 1 {name=l19 lab=PDB}
C {lab_pin.sym} -180 -150 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -220 -180 0 0 {name=l21 lab=PDF}
C {lab_pin.sym} -180 -180 0 1 {name=l22 lab=VSS}
T {first inverter long, since PD can sit 0.36 V below VDD when its logic supply is low} -240 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -180 0 0 {name=MQN W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -80 -150 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} -120 -180 0 0 {name=l25 lab=PDB}
C {lab_pin.sym} -80 -180 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -80 -270 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -120 -300 0 0 {name=l29 lab=PDB}
C {lab_pin.sym} -80 -300 0 1 {name=l30 lab=VDD}
T {MQN: slow PDB edges, so the second inverter adds no overshoot to PDI; to VSS only, as MFN} -60 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l32 lab=PDI}
C {lab_pin.sym} -20 -300 0 0 {name=l33 lab=PDB}
C {lab_pin.sym} 20 -300 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l35 lab=PDI}
C {lab_pin.sym} 20 -150 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} -20 -180 0 0 {name=l37 lab=PDB}
C {lab_pin.sym} 20 -180 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MCBN W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l39 lab=BNS}
C {lab_pin.sym} -180 30 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -220 0 0 0 {name=l41 lab=PDI}
C {lab_pin.sym} -180 0 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -280 -60 0 0 {name=RBN W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 -90 0 0 {name=l200 lab=VBN}
C {lab_pin.sym} -280 -30 0 0 {name=l201 lab=BNS}
C {lab_pin.sym} -300 -60 0 0 {name=l202 lab=VSS}
T {MCBN: VBN falls first, while the cascodes still tie the nodes under the units to a driven net} -240 60 0 0 0.2 0.2 {}
T {RBN: VBN falls over about 0.3 us, so M2's gate cannot kick VR below VSS} -240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -60 0 0 {name=RCN1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -90 0 0 {name=l43 lab=VCN}
C {lab_pin.sym} -100 -30 0 0 {name=l44 lab=CN1}
C {lab_pin.sym} -120 -60 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -40 -60 0 0 {name=RCN2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 -90 0 0 {name=l46 lab=CN1}
C {lab_pin.sym} -40 -30 0 0 {name=l47 lab=CN2}
C {lab_pin.sym} -60 -60 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -60 0 0 {name=RCN3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -90 0 0 {name=l49 lab=CN2}
C {lab_pin.sym} 20 -30 0 0 {name=l50 lab=CN3}
C {lab_pin.sym} 0 -60 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 -60 0 0 {name=RCN4 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 -90 0 0 {name=l52 lab=CN3}
C {lab_pin.sym} 80 -30 0 0 {name=l53 lab=CNS}
C {lab_pin.sym} 60 -60 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MCCN W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l55 lab=CNS}
C {lab_pin.sym} 120 70 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 80 40 0 0 {name=l57 lab=PDI}
C {lab_pin.sym} 120 40 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -60 0 0 {name=RCR1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -90 0 0 {name=l59 lab=VCR}
C {lab_pin.sym} 200 -30 0 0 {name=l60 lab=CR1}
C {lab_pin.sym} 180 -60 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 -60 0 0 {name=RCR2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -90 0 0 {name=l62 lab=CR1}
C {lab_pin.sym} 260 -30 0 0 {name=l63 lab=CRS}
C {lab_pin.sym} 240 -60 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 40 0 0 {name=MCCR W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 10 0 1 {name=l65 lab=CRS}
C {lab_pin.sym} 300 70 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 260 40 0 0 {name=l67 lab=PDI}
C {lab_pin.sym} 300 40 0 1 {name=l68 lab=VSS}
T {RCN, RCR: VCN and VCR fall over about a microsecond, and the small clamps inject almost nothing at release} -120 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MCBP W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l70 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 420 0 0 1 {name=l72 lab=VDD}
T {MCBP: holds every pfet on VBP off} 440 -20 0 0 0.2 0.2 {}
