v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=PDI}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VCN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=SU}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MLK W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -370 0 1 {name=l2 lab=LS}
C {lab_pin.sym} -120 -400 0 0 {name=l3 lab=VCN}
C {lab_pin.sym} -80 -400 0 1 {name=l4 lab=VDD}
T {MLK: the leaker, W/L 1/48 at the longest pfet bin, one device so that no node inside the leak path floats} -60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MCLS W=3 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -370 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l7 lab=LS}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {MCLS: LS would fall below VSS as the leaker's channel forms during a supply ramp} 240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MSW W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l9 lab=LS}
C {lab_pin.sym} -80 -270 0 1 {name=l10 lab=SU}
C {lab_pin.sym} -120 -300 0 0 {name=l11 lab=PDI}
C {lab_pin.sym} -80 -300 0 1 {name=l12 lab=VDD}
T {MSW: opens the leak path under power-down on the SU side, so the leaker's channel is already formed at release} -60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -40 0 0 {name=MSNC W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -70 0 1 {name=l13 lab=SU}
C {lab_pin.sym} -80 -10 0 1 {name=l14 lab=SC}
C {lab_pin.sym} -120 -40 0 0 {name=l15 lab=VCN}
C {lab_pin.sym} -80 -40 0 1 {name=l16 lab=VSS}
T {MSNC: cascode on VCN, so a VBN that keeps its charge while VCN has bled away cannot hold SU low} -60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 40 0 0 {name=MSN W=1 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 10 0 1 {name=l17 lab=SC}
C {lab_pin.sym} -80 70 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -120 40 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} -80 40 0 1 {name=l20 lab=VSS}
T {MSN: small copy of M1, about 1 uA once running, clears SU through MSNC} -60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MINJ W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l21 lab=VBP}
C {lab_pin.sym} 220 70 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 180 40 0 0 {name=l23 lab=SU}
C {lab_pin.sym} 220 40 0 1 {name=l24 lab=VSS}
T {MINJ: kept weak to limit the start-up overshoot, and still moves VBP by |Vtp| in under 1 us at slow} 240 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 160 0 0 {name=MCL W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 130 0 1 {name=l25 lab=SU}
C {lab_pin.sym} -80 190 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -120 160 0 0 {name=l27 lab=PDI}
C {lab_pin.sym} -80 160 0 1 {name=l28 lab=VSS}
T {MCL: holds SU low under power-down} -60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MCK W=7 L=7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 220 190 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 180 160 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 220 160 0 1 {name=l32 lab=VSS}
T {MCK: about 400 fF from SU to VSS once SU is above threshold, takes up the leaker's channel charge as VCN turns it off} 240 140 0 0 0.2 0.2 {}
