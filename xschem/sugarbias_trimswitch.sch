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
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=TRIMB0}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=VDD}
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
C {lab_pin.sym} 120 170 0 1 {name=l5 lab=TRIMB0}
C {lab_pin.sym} 80 200 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 200 0 1 {name=l8 lab=VSS}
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
C {lab_pin.sym} 360 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 100 0 0 {name=l10 lab=TRIMB0}
C {lab_pin.sym} 360 130 0 1 {name=l11 lab=TRIMD0}
C {lab_pin.sym} 360 100 0 1 {name=l12 lab=VDD}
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
C {lab_pin.sym} 360 170 0 1 {name=l13 lab=TRIMD0}
C {lab_pin.sym} 320 200 0 0 {name=l14 lab=TRIMB0}
C {lab_pin.sym} 360 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 360 200 0 1 {name=l16 lab=VSS}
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
C {lab_pin.sym} 600 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 560 100 0 0 {name=l18 lab=TRIMD0}
C {lab_pin.sym} 600 130 0 1 {name=l19 lab=SW0}
C {lab_pin.sym} 600 100 0 1 {name=l20 lab=VDD}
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
C {lab_pin.sym} 600 170 0 1 {name=l21 lab=SW0}
C {lab_pin.sym} 560 200 0 0 {name=l22 lab=TRIMD0}
C {lab_pin.sym} 600 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 600 200 0 1 {name=l24 lab=VSS}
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
C {lab_pin.sym} 840 120 0 1 {name=l25 lab=TR0}
C {lab_pin.sym} 800 150 0 0 {name=l26 lab=SW0}
C {lab_pin.sym} 840 180 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 840 150 0 1 {name=l28 lab=VSS}
T {switch across its section, under 20 ohm at every corner} 780 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 420 0 0 {name=MP1_1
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
C {lab_pin.sym} 120 390 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 80 420 0 0 {name=l30 lab=TRIM1}
C {lab_pin.sym} 120 450 0 1 {name=l31 lab=TRIMB1}
C {lab_pin.sym} 120 420 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 520 0 0 {name=MN1_1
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
C {lab_pin.sym} 120 490 0 1 {name=l33 lab=TRIMB1}
C {lab_pin.sym} 80 520 0 0 {name=l34 lab=TRIM1}
C {lab_pin.sym} 120 550 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 120 520 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 420 0 0 {name=MP2_1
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
C {lab_pin.sym} 360 390 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 320 420 0 0 {name=l38 lab=TRIMB1}
C {lab_pin.sym} 360 450 0 1 {name=l39 lab=TRIMD1}
C {lab_pin.sym} 360 420 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=MN2_1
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
C {lab_pin.sym} 360 490 0 1 {name=l41 lab=TRIMD1}
C {lab_pin.sym} 320 520 0 0 {name=l42 lab=TRIMB1}
C {lab_pin.sym} 360 550 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 360 520 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 420 0 0 {name=MP3_1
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
C {lab_pin.sym} 600 390 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 560 420 0 0 {name=l46 lab=TRIMD1}
C {lab_pin.sym} 600 450 0 1 {name=l47 lab=SW1}
C {lab_pin.sym} 600 420 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 520 0 0 {name=MN3_1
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
C {lab_pin.sym} 600 490 0 1 {name=l49 lab=SW1}
C {lab_pin.sym} 560 520 0 0 {name=l50 lab=TRIMD1}
C {lab_pin.sym} 600 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 600 520 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 470 0 0 {name=MS1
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
C {lab_pin.sym} 840 440 0 1 {name=l53 lab=TR1}
C {lab_pin.sym} 800 470 0 0 {name=l54 lab=SW1}
C {lab_pin.sym} 840 500 0 1 {name=l55 lab=TR0}
C {lab_pin.sym} 840 470 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 740 0 0 {name=MP1_2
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
C {lab_pin.sym} 120 710 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 80 740 0 0 {name=l58 lab=TRIM2}
C {lab_pin.sym} 120 770 0 1 {name=l59 lab=TRIMB2}
C {lab_pin.sym} 120 740 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MN1_2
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
C {lab_pin.sym} 120 810 0 1 {name=l61 lab=TRIMB2}
C {lab_pin.sym} 80 840 0 0 {name=l62 lab=TRIM2}
C {lab_pin.sym} 120 870 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 120 840 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 740 0 0 {name=MP2_2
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
C {lab_pin.sym} 360 710 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 320 740 0 0 {name=l66 lab=TRIMB2}
C {lab_pin.sym} 360 770 0 1 {name=l67 lab=TRIMD2}
C {lab_pin.sym} 360 740 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 840 0 0 {name=MN2_2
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
C {lab_pin.sym} 360 810 0 1 {name=l69 lab=TRIMD2}
C {lab_pin.sym} 320 840 0 0 {name=l70 lab=TRIMB2}
C {lab_pin.sym} 360 870 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 360 840 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 740 0 0 {name=MP3_2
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
C {lab_pin.sym} 600 710 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 560 740 0 0 {name=l74 lab=TRIMD2}
C {lab_pin.sym} 600 770 0 1 {name=l75 lab=SW2}
C {lab_pin.sym} 600 740 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 840 0 0 {name=MN3_2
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
C {lab_pin.sym} 600 810 0 1 {name=l77 lab=SW2}
C {lab_pin.sym} 560 840 0 0 {name=l78 lab=TRIMD2}
C {lab_pin.sym} 600 870 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 600 840 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 790 0 0 {name=MS2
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
C {lab_pin.sym} 840 760 0 1 {name=l81 lab=TR2}
C {lab_pin.sym} 800 790 0 0 {name=l82 lab=SW2}
C {lab_pin.sym} 840 820 0 1 {name=l83 lab=TR1}
C {lab_pin.sym} 840 790 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MP1_3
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
C {lab_pin.sym} 120 1030 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 80 1060 0 0 {name=l86 lab=TRIM3}
C {lab_pin.sym} 120 1090 0 1 {name=l87 lab=TRIMB3}
C {lab_pin.sym} 120 1060 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 1160 0 0 {name=MN1_3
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
C {lab_pin.sym} 120 1130 0 1 {name=l89 lab=TRIMB3}
C {lab_pin.sym} 80 1160 0 0 {name=l90 lab=TRIM3}
C {lab_pin.sym} 120 1190 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 120 1160 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 340 1060 0 0 {name=MP2_3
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
C {lab_pin.sym} 360 1030 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 320 1060 0 0 {name=l94 lab=TRIMB3}
C {lab_pin.sym} 360 1090 0 1 {name=l95 lab=TRIMD3}
C {lab_pin.sym} 360 1060 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 340 1160 0 0 {name=MN2_3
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
C {lab_pin.sym} 360 1130 0 1 {name=l97 lab=TRIMD3}
C {lab_pin.sym} 320 1160 0 0 {name=l98 lab=TRIMB3}
C {lab_pin.sym} 360 1190 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 360 1160 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 1060 0 0 {name=MP3_3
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
C {lab_pin.sym} 600 1030 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 560 1060 0 0 {name=l102 lab=TRIMD3}
C {lab_pin.sym} 600 1090 0 1 {name=l103 lab=SW3}
C {lab_pin.sym} 600 1060 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 1160 0 0 {name=MN3_3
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
C {lab_pin.sym} 600 1130 0 1 {name=l105 lab=SW3}
C {lab_pin.sym} 560 1160 0 0 {name=l106 lab=TRIMD3}
C {lab_pin.sym} 600 1190 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 600 1160 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 1110 0 0 {name=MS3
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
C {lab_pin.sym} 840 1080 0 1 {name=l109 lab=TR3}
C {lab_pin.sym} 800 1110 0 0 {name=l110 lab=SW3}
C {lab_pin.sym} 840 1140 0 1 {name=l111 lab=TR2}
C {lab_pin.sym} 840 1110 0 1 {name=l112 lab=VSS}
