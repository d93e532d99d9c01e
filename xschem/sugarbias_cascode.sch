v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VCN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VCR}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M5_1 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -180 -270 0 1 {name=l2 lab=P5}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=M5_2 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -80 -270 0 1 {name=l6 lab=P5}
C {lab_pin.sym} -120 -300 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} -80 -300 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 -180 0 0 {name=M5C W=12.5 L=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -210 0 1 {name=l9 lab=P5}
C {lab_pin.sym} -80 -150 0 1 {name=l10 lab=VCN}
C {lab_pin.sym} -120 -180 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -80 -180 0 1 {name=l12 lab=VDD}
T {M5: a copy of M3, 10 uA into the VCN diode} -240 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -40 0 0 {name=MDN W=2 L=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 1 {name=l13 lab=VCN}
C {lab_pin.sym} -80 -10 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -120 -40 0 0 {name=l15 lab=VCN}
C {lab_pin.sym} -80 -40 0 1 {name=l16 lab=VSS}
T {MDN: about five times the unit's current density, VCN near 1.0 V} -60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M6 W=111 L=5 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l18 lab=P6}
C {lab_pin.sym} 180 -300 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 220 -300 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=M6C W=6 L=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l21 lab=P6}
C {lab_pin.sym} 220 -150 0 1 {name=l22 lab=VCR}
C {lab_pin.sym} 180 -180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -180 0 1 {name=l24 lab=VDD}
T {M6: one half of M3, 5 uA into the VCR diode} 160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MDR W=1 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l25 lab=VCR}
C {lab_pin.sym} 220 -10 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 180 -40 0 0 {name=l27 lab=VCR}
C {lab_pin.sym} 220 -40 0 1 {name=l28 lab=VSS}
T {MDR: sets Vds(M2) near 0.2 V through M2C} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 150 0 0 {name=RB1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 120 0 0 {name=l100 lab=VCN}
C {lab_pin.sym} -400 180 0 0 {name=l101 lab=BL1}
C {lab_pin.sym} -420 150 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -340 150 0 0 {name=RB2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -340 120 0 0 {name=l103 lab=BL1}
C {lab_pin.sym} -340 180 0 0 {name=l104 lab=BL2}
C {lab_pin.sym} -360 150 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -280 150 0 0 {name=RB3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -280 120 0 0 {name=l106 lab=BL2}
C {lab_pin.sym} -280 180 0 0 {name=l107 lab=BL3}
C {lab_pin.sym} -300 150 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -220 150 0 0 {name=RB4 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -220 120 0 0 {name=l109 lab=BL3}
C {lab_pin.sym} -220 180 0 0 {name=l110 lab=BL4}
C {lab_pin.sym} -240 150 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -160 150 0 0 {name=RB5 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -160 120 0 0 {name=l112 lab=BL4}
C {lab_pin.sym} -160 180 0 0 {name=l113 lab=BL5}
C {lab_pin.sym} -180 150 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 150 0 0 {name=RB6 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 120 0 0 {name=l115 lab=BL5}
C {lab_pin.sym} -100 180 0 0 {name=l116 lab=BL6}
C {lab_pin.sym} -120 150 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -40 150 0 0 {name=RB7 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -40 120 0 0 {name=l118 lab=BL6}
C {lab_pin.sym} -40 180 0 0 {name=l119 lab=BL7}
C {lab_pin.sym} -60 150 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 150 0 0 {name=RB8 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 120 0 0 {name=l121 lab=BL7}
C {lab_pin.sym} 20 180 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 0 150 0 0 {name=l123 lab=VSS}
T {RB: about 650 kOhm from VCN to VSS, so VCN and the leaker gate fall within microseconds when the supply collapses} -420 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MCP5 W=10 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l126 lab=P5}
C {lab_pin.sym} 420 -300 0 1 {name=l127 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MCP6 W=10 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l130 lab=P6}
C {lab_pin.sym} 520 -300 0 1 {name=l131 lab=VDD}
T {MCP5, MCP6: about 0.9 pF each, so M5 and M6 cannot pull their drains below VSS as VBP falls at start-up} 360 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=MCVN W=10 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 420 -10 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 380 -40 0 0 {name=l134 lab=VCN}
C {lab_pin.sym} 420 -40 0 1 {name=l135 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -40 0 0 {name=MCVR W=20 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 520 -10 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 480 -40 0 0 {name=l138 lab=VCR}
C {lab_pin.sym} 520 -40 0 1 {name=l139 lab=VDD}
T {MCVN, MCVR: inverted while VCN and VCR are low, so the falling VBP and the clamp release cannot pull them below VSS} 360 20 0 0 0.2 0.2 {}
