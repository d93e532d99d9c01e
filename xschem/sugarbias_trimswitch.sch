v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {written by make_trimswitch.py, edit the script and not this file} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 40 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 80 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 120 0 1 {name=p3 lab=TRIM0}
C {iopin.sym} -200 160 0 1 {name=p4 lab=TRIM1}
C {iopin.sym} -200 200 0 1 {name=p5 lab=TRIM2}
C {iopin.sym} -200 240 0 1 {name=p6 lab=TRIM3}
C {iopin.sym} -200 280 0 1 {name=p7 lab=TR0}
C {iopin.sym} -200 320 0 1 {name=p8 lab=TR1}
C {iopin.sym} -200 360 0 1 {name=p9 lab=TR2}
C {iopin.sym} -200 400 0 1 {name=p10 lab=TR3}
C {sky130_fd_pr/res_high_po.sym} -200 150 0 0 {name=RIN_0 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 120 0 0 {name=l1 lab=TRIM0}
C {lab_pin.sym} -200 180 0 0 {name=l2 lab=TRIMF0}
C {lab_pin.sym} -220 150 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=MFN_0
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 120 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -120 150 0 0 {name=l5 lab=TRIMF0}
C {lab_pin.sym} -80 180 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} -80 150 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 300 0 0 {name=MQN_0
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 270 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 200 300 0 0 {name=l9 lab=TRIMB0}
C {lab_pin.sym} 240 330 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 240 300 0 1 {name=l11 lab=VSS}
T {filter and output capacitor to VSS, against overshoot from fast edges} -220 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP1_0
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=TRIMF0}
C {lab_pin.sym} 120 130 0 1 {name=l14 lab=TRIMB0}
C {lab_pin.sym} 120 100 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN1_0
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 170 0 1 {name=l16 lab=TRIMB0}
C {lab_pin.sym} 80 200 0 0 {name=l17 lab=TRIMF0}
C {lab_pin.sym} 120 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l19 lab=VSS}
T {long channel, input from the logic supply} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 100 0 0 {name=MP2_0
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 70 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 320 100 0 0 {name=l21 lab=TRIMB0}
C {lab_pin.sym} 360 130 0 1 {name=l22 lab=TRIMD0}
C {lab_pin.sym} 360 100 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 200 0 0 {name=MN2_0
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 170 0 1 {name=l24 lab=TRIMD0}
C {lab_pin.sym} 320 200 0 0 {name=l25 lab=TRIMB0}
C {lab_pin.sym} 360 230 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 360 200 0 1 {name=l27 lab=VSS}
T {inverter} 300 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=MP3_0
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 70 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 560 100 0 0 {name=l29 lab=TRIMD0}
C {lab_pin.sym} 600 130 0 1 {name=l30 lab=SW0}
C {lab_pin.sym} 600 100 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=MN3_0
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 170 0 1 {name=l32 lab=SW0}
C {lab_pin.sym} 560 200 0 0 {name=l33 lab=TRIMD0}
C {lab_pin.sym} 600 230 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 600 200 0 1 {name=l35 lab=VSS}
T {inverter, drives the switch gate} 540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 150 0 0 {name=MS0
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 120 0 1 {name=l36 lab=TR0}
C {lab_pin.sym} 800 150 0 0 {name=l37 lab=SW0}
C {lab_pin.sym} 840 180 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 840 150 0 1 {name=l39 lab=VSS}
T {switch across its section, under 20 ohm at every corner} 780 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 570 0 0 {name=RIN_1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 540 0 0 {name=l40 lab=TRIM1}
C {lab_pin.sym} -200 600 0 0 {name=l41 lab=TRIMF1}
C {lab_pin.sym} -220 570 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 570 0 0 {name=MFN_1
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 540 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -120 570 0 0 {name=l44 lab=TRIMF1}
C {lab_pin.sym} -80 600 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} -80 570 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 720 0 0 {name=MQN_1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 690 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 200 720 0 0 {name=l48 lab=TRIMB1}
C {lab_pin.sym} 240 750 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 240 720 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 520 0 0 {name=MP1_1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 490 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 80 520 0 0 {name=l52 lab=TRIMF1}
C {lab_pin.sym} 120 550 0 1 {name=l53 lab=TRIMB1}
C {lab_pin.sym} 120 520 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MN1_1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 590 0 1 {name=l55 lab=TRIMB1}
C {lab_pin.sym} 80 620 0 0 {name=l56 lab=TRIMF1}
C {lab_pin.sym} 120 650 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 120 620 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 520 0 0 {name=MP2_1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 490 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 320 520 0 0 {name=l60 lab=TRIMB1}
C {lab_pin.sym} 360 550 0 1 {name=l61 lab=TRIMD1}
C {lab_pin.sym} 360 520 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 620 0 0 {name=MN2_1
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 590 0 1 {name=l63 lab=TRIMD1}
C {lab_pin.sym} 320 620 0 0 {name=l64 lab=TRIMB1}
C {lab_pin.sym} 360 650 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 360 620 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 520 0 0 {name=MP3_1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 490 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 560 520 0 0 {name=l68 lab=TRIMD1}
C {lab_pin.sym} 600 550 0 1 {name=l69 lab=SW1}
C {lab_pin.sym} 600 520 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 620 0 0 {name=MN3_1
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 590 0 1 {name=l71 lab=SW1}
C {lab_pin.sym} 560 620 0 0 {name=l72 lab=TRIMD1}
C {lab_pin.sym} 600 650 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 600 620 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 570 0 0 {name=MS1
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 540 0 1 {name=l75 lab=TR1}
C {lab_pin.sym} 800 570 0 0 {name=l76 lab=SW1}
C {lab_pin.sym} 840 600 0 1 {name=l77 lab=TR0}
C {lab_pin.sym} 840 570 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -200 990 0 0 {name=RIN_2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 960 0 0 {name=l79 lab=TRIM2}
C {lab_pin.sym} -200 1020 0 0 {name=l80 lab=TRIMF2}
C {lab_pin.sym} -220 990 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 990 0 0 {name=MFN_2
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 960 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} -120 990 0 0 {name=l83 lab=TRIMF2}
C {lab_pin.sym} -80 1020 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} -80 990 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 1140 0 0 {name=MQN_2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1110 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 200 1140 0 0 {name=l87 lab=TRIMB2}
C {lab_pin.sym} 240 1170 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 240 1140 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 940 0 0 {name=MP1_2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 910 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 80 940 0 0 {name=l91 lab=TRIMF2}
C {lab_pin.sym} 120 970 0 1 {name=l92 lab=TRIMB2}
C {lab_pin.sym} 120 940 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1040 0 0 {name=MN1_2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1010 0 1 {name=l94 lab=TRIMB2}
C {lab_pin.sym} 80 1040 0 0 {name=l95 lab=TRIMF2}
C {lab_pin.sym} 120 1070 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 120 1040 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 940 0 0 {name=MP2_2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 910 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 320 940 0 0 {name=l99 lab=TRIMB2}
C {lab_pin.sym} 360 970 0 1 {name=l100 lab=TRIMD2}
C {lab_pin.sym} 360 940 0 1 {name=l101 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MN2_2
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1010 0 1 {name=l102 lab=TRIMD2}
C {lab_pin.sym} 320 1040 0 0 {name=l103 lab=TRIMB2}
C {lab_pin.sym} 360 1070 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 360 1040 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 940 0 0 {name=MP3_2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 910 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 560 940 0 0 {name=l107 lab=TRIMD2}
C {lab_pin.sym} 600 970 0 1 {name=l108 lab=SW2}
C {lab_pin.sym} 600 940 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 1040 0 0 {name=MN3_2
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 1010 0 1 {name=l110 lab=SW2}
C {lab_pin.sym} 560 1040 0 0 {name=l111 lab=TRIMD2}
C {lab_pin.sym} 600 1070 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 600 1040 0 1 {name=l113 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 990 0 0 {name=MS2
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 960 0 1 {name=l114 lab=TR2}
C {lab_pin.sym} 800 990 0 0 {name=l115 lab=SW2}
C {lab_pin.sym} 840 1020 0 1 {name=l116 lab=TR1}
C {lab_pin.sym} 840 990 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -200 1410 0 0 {name=RIN_3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 1380 0 0 {name=l118 lab=TRIM3}
C {lab_pin.sym} -200 1440 0 0 {name=l119 lab=TRIMF3}
C {lab_pin.sym} -220 1410 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1410 0 0 {name=MFN_3
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 1380 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} -120 1410 0 0 {name=l122 lab=TRIMF3}
C {lab_pin.sym} -80 1440 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} -80 1410 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 1560 0 0 {name=MQN_3
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1530 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 200 1560 0 0 {name=l126 lab=TRIMB3}
C {lab_pin.sym} 240 1590 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 240 1560 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1360 0 0 {name=MP1_3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1330 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 80 1360 0 0 {name=l130 lab=TRIMF3}
C {lab_pin.sym} 120 1390 0 1 {name=l131 lab=TRIMB3}
C {lab_pin.sym} 120 1360 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1460 0 0 {name=MN1_3
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 1430 0 1 {name=l133 lab=TRIMB3}
C {lab_pin.sym} 80 1460 0 0 {name=l134 lab=TRIMF3}
C {lab_pin.sym} 120 1490 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 120 1460 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 1360 0 0 {name=MP2_3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1330 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 320 1360 0 0 {name=l138 lab=TRIMB3}
C {lab_pin.sym} 360 1390 0 1 {name=l139 lab=TRIMD3}
C {lab_pin.sym} 360 1360 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 1460 0 0 {name=MN2_3
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 360 1430 0 1 {name=l141 lab=TRIMD3}
C {lab_pin.sym} 320 1460 0 0 {name=l142 lab=TRIMB3}
C {lab_pin.sym} 360 1490 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 360 1460 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 1360 0 0 {name=MP3_3
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 1330 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 560 1360 0 0 {name=l146 lab=TRIMD3}
C {lab_pin.sym} 600 1390 0 1 {name=l147 lab=SW3}
C {lab_pin.sym} 600 1360 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 1460 0 0 {name=MN3_3
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 1430 0 1 {name=l149 lab=SW3}
C {lab_pin.sym} 560 1460 0 0 {name=l150 lab=TRIMD3}
C {lab_pin.sym} 600 1490 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 600 1460 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 1410 0 0 {name=MS3
W=60
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 840 1380 0 1 {name=l153 lab=TR3}
C {lab_pin.sym} 800 1410 0 0 {name=l154 lab=SW3}
C {lab_pin.sym} 840 1440 0 1 {name=l155 lab=TR2}
C {lab_pin.sym} 840 1410 0 1 {name=l156 lab=VSS}
