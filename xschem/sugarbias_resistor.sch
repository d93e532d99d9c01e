v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VR}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -100 0 0 0 {name=RD1 W=1.41 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -100 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=VR}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=RA}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2 W=1.41 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=RA}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=RB}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3 W=1.41 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l10 lab=RB}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=RC}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4 W=1.41 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=RC}
C {lab_pin.sym} 300 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RD2 W=1.41 L=9.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 400 30 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=VSS}
T {four equal segments in series, about 2.5 kOhm each, w 1.41 um for width tolerance} -20 60 0 0 0.2 0.2 {}
T {end dummies} -140 60 0 0 0.2 0.2 {}
