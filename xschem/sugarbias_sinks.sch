v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {written by make_banks.py, edit the script and not this file} 0 -140 0 0 0.4 0.4 {}
C {iopin.sym} -200 40 0 1 {name=p1 lab=VBN}
C {iopin.sym} -200 80 0 1 {name=p2 lab=VCN}
C {iopin.sym} -200 120 0 1 {name=p3 lab=VSS}
C {iopin.sym} -200 160 0 1 {name=p4 lab=ISNK0}
C {iopin.sym} -200 200 0 1 {name=p5 lab=ISNK1}
C {iopin.sym} -200 240 0 1 {name=p6 lab=ISNK2}
C {iopin.sym} -200 280 0 1 {name=p7 lab=ISNK3}
C {iopin.sym} -200 320 0 1 {name=p8 lab=ISNK4}
C {iopin.sym} -200 360 0 1 {name=p9 lab=ISNK5}
C {iopin.sym} -200 400 0 1 {name=p10 lab=ISNK6}
C {iopin.sym} -200 440 0 1 {name=p11 lab=ISNK7}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=Mdummy0
W=20
L=2
nf=2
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
C {lab_pin.sym} 140 30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 100 60 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 140 90 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 140 60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mcascode0
W=20
L=2
nf=2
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
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=ISNK0}
C {lab_pin.sym} 380 60 0 0 {name=l6 lab=VCN}
C {lab_pin.sym} 420 90 0 1 {name=l7 lab=inner0}
C {lab_pin.sym} 420 60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 60 0 0 {name=Mcascode1
W=20
L=2
nf=2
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
C {lab_pin.sym} 700 30 0 1 {name=l9 lab=ISNK1}
C {lab_pin.sym} 660 60 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 700 90 0 1 {name=l11 lab=inner1}
C {lab_pin.sym} 700 60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 60 0 0 {name=Mcascode2
W=20
L=2
nf=2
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
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=ISNK2}
C {lab_pin.sym} 940 60 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 980 90 0 1 {name=l15 lab=inner2}
C {lab_pin.sym} 980 60 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 60 0 0 {name=Mcascode3
W=20
L=2
nf=2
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
C {lab_pin.sym} 1260 30 0 1 {name=l17 lab=ISNK3}
C {lab_pin.sym} 1220 60 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1260 90 0 1 {name=l19 lab=inner3}
C {lab_pin.sym} 1260 60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 60 0 0 {name=Mcascode4
W=20
L=2
nf=2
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
C {lab_pin.sym} 1540 30 0 1 {name=l21 lab=ISNK4}
C {lab_pin.sym} 1500 60 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 1540 90 0 1 {name=l23 lab=inner4}
C {lab_pin.sym} 1540 60 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=Mcascode5
W=20
L=2
nf=2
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
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=ISNK5}
C {lab_pin.sym} 1780 60 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 1820 90 0 1 {name=l27 lab=inner5}
C {lab_pin.sym} 1820 60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 60 0 0 {name=Mcascode6
W=20
L=2
nf=2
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
C {lab_pin.sym} 2100 30 0 1 {name=l29 lab=ISNK6}
C {lab_pin.sym} 2060 60 0 0 {name=l30 lab=VCN}
C {lab_pin.sym} 2100 90 0 1 {name=l31 lab=inner6}
C {lab_pin.sym} 2100 60 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 60 0 0 {name=Mcascode7
W=20
L=2
nf=2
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
C {lab_pin.sym} 2380 30 0 1 {name=l33 lab=ISNK7}
C {lab_pin.sym} 2340 60 0 0 {name=l34 lab=VCN}
C {lab_pin.sym} 2380 90 0 1 {name=l35 lab=inner7}
C {lab_pin.sym} 2380 60 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 60 0 0 {name=Mdummy1
W=20
L=2
nf=2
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
C {lab_pin.sym} 2660 30 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2620 60 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2660 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2660 60 0 1 {name=l40 lab=VSS}
T {cascode dummy: cascode size, all pins on VSS
cascode: as M1C, so each sink copies M1 at its Vds} 2920 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 300 0 0 {name=Mdummy2
W=4.5
L=6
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
C {lab_pin.sym} 140 270 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 100 300 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 140 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 140 300 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Munit0a
W=4.5
L=6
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
C {lab_pin.sym} 420 270 0 1 {name=l45 lab=inner0}
C {lab_pin.sym} 380 300 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 420 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=Munit1a
W=4.5
L=6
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
C {lab_pin.sym} 700 270 0 1 {name=l49 lab=inner1}
C {lab_pin.sym} 660 300 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 700 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 700 300 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=Munit2a
W=4.5
L=6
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
C {lab_pin.sym} 980 270 0 1 {name=l53 lab=inner2}
C {lab_pin.sym} 940 300 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 980 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 980 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=Munit3a
W=4.5
L=6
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
C {lab_pin.sym} 1260 270 0 1 {name=l57 lab=inner3}
C {lab_pin.sym} 1220 300 0 0 {name=l58 lab=VBN}
C {lab_pin.sym} 1260 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1260 300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 300 0 0 {name=Munit4a
W=4.5
L=6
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
C {lab_pin.sym} 1540 270 0 1 {name=l61 lab=inner4}
C {lab_pin.sym} 1500 300 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1540 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1540 300 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Munit5a
W=4.5
L=6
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
C {lab_pin.sym} 1820 270 0 1 {name=l65 lab=inner5}
C {lab_pin.sym} 1780 300 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1820 330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 300 0 0 {name=Munit6a
W=4.5
L=6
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
C {lab_pin.sym} 2100 270 0 1 {name=l69 lab=inner6}
C {lab_pin.sym} 2060 300 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 2100 330 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2100 300 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 300 0 0 {name=Munit7a
W=4.5
L=6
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
C {lab_pin.sym} 2380 270 0 1 {name=l73 lab=inner7}
C {lab_pin.sym} 2340 300 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 2380 330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2380 300 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 300 0 0 {name=Mdummy3
W=4.5
L=6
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
C {lab_pin.sym} 2660 270 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2620 300 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2660 330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2660 300 0 1 {name=l80 lab=VSS}
T {dummy: unit half, all pins on VSS
unit: half of M1, 54 um2 a unit for matching} 2920 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 540 0 0 {name=Mdummy4
W=4.5
L=6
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
C {lab_pin.sym} 140 510 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 100 540 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 140 570 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 140 540 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 540 0 0 {name=Munit7b
W=4.5
L=6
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
C {lab_pin.sym} 420 510 0 1 {name=l85 lab=inner7}
C {lab_pin.sym} 380 540 0 0 {name=l86 lab=VBN}
C {lab_pin.sym} 420 570 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 540 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 540 0 0 {name=Munit6b
W=4.5
L=6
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
C {lab_pin.sym} 700 510 0 1 {name=l89 lab=inner6}
C {lab_pin.sym} 660 540 0 0 {name=l90 lab=VBN}
C {lab_pin.sym} 700 570 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 700 540 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=Munit5b
W=4.5
L=6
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
C {lab_pin.sym} 980 510 0 1 {name=l93 lab=inner5}
C {lab_pin.sym} 940 540 0 0 {name=l94 lab=VBN}
C {lab_pin.sym} 980 570 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 980 540 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 540 0 0 {name=Munit4b
W=4.5
L=6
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
C {lab_pin.sym} 1260 510 0 1 {name=l97 lab=inner4}
C {lab_pin.sym} 1220 540 0 0 {name=l98 lab=VBN}
C {lab_pin.sym} 1260 570 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1260 540 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 540 0 0 {name=Munit3b
W=4.5
L=6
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
C {lab_pin.sym} 1540 510 0 1 {name=l101 lab=inner3}
C {lab_pin.sym} 1500 540 0 0 {name=l102 lab=VBN}
C {lab_pin.sym} 1540 570 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1540 540 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 540 0 0 {name=Munit2b
W=4.5
L=6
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
C {lab_pin.sym} 1820 510 0 1 {name=l105 lab=inner2}
C {lab_pin.sym} 1780 540 0 0 {name=l106 lab=VBN}
C {lab_pin.sym} 1820 570 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 540 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2080 540 0 0 {name=Munit1b
W=4.5
L=6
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
C {lab_pin.sym} 2100 510 0 1 {name=l109 lab=inner1}
C {lab_pin.sym} 2060 540 0 0 {name=l110 lab=VBN}
C {lab_pin.sym} 2100 570 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2100 540 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2360 540 0 0 {name=Munit0b
W=4.5
L=6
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
C {lab_pin.sym} 2380 510 0 1 {name=l113 lab=inner0}
C {lab_pin.sym} 2340 540 0 0 {name=l114 lab=VBN}
C {lab_pin.sym} 2380 570 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2380 540 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2640 540 0 0 {name=Mdummy5
W=4.5
L=6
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
C {lab_pin.sym} 2660 510 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2620 540 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2660 570 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2660 540 0 1 {name=l120 lab=VSS}
T {dummy: unit half, all pins on VSS
unit: half of M1, 54 um2 a unit for matching} 2920 510 0 0 0.3 0.3 {}
