v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by make_resistor.py, edit the script and not this file} -300 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VR}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=TR0}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=TR1}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=TR2}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=TR3}
C {sky130_fd_pr/res_high_po.sym} -100 0 0 0 {name=RD1 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} -100 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -120 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=VR}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=R1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l7 lab=R1}
C {lab_pin.sym} 100 30 0 0 {name=l8 lab=R2}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l10 lab=R2}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=R3}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l13 lab=R3}
C {lab_pin.sym} 300 30 0 0 {name=l14 lab=R4}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R5 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l16 lab=R4}
C {lab_pin.sym} 400 30 0 0 {name=l17 lab=R5}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R6 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l19 lab=R5}
C {lab_pin.sym} 500 30 0 0 {name=l20 lab=R6}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R7 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l22 lab=R6}
C {lab_pin.sym} 600 30 0 0 {name=l23 lab=R7}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=R8 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=R7}
C {lab_pin.sym} 700 30 0 0 {name=l26 lab=R8}
C {lab_pin.sym} 680 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R9 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l28 lab=R8}
C {lab_pin.sym} 800 30 0 0 {name=l29 lab=R9}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R10 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=l31 lab=R9}
C {lab_pin.sym} 900 30 0 0 {name=l32 lab=R10}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R11 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l34 lab=R10}
C {lab_pin.sym} 1000 30 0 0 {name=l35 lab=R11}
C {lab_pin.sym} 980 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R12 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l37 lab=R11}
C {lab_pin.sym} 1100 30 0 0 {name=l38 lab=R12}
C {lab_pin.sym} 1080 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R13 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l40 lab=R12}
C {lab_pin.sym} 1200 30 0 0 {name=l41 lab=R13}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=R14 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l43 lab=R13}
C {lab_pin.sym} 1300 30 0 0 {name=l44 lab=R14}
C {lab_pin.sym} 1280 0 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R15 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l46 lab=R14}
C {lab_pin.sym} 1400 30 0 0 {name=l47 lab=R15}
C {lab_pin.sym} 1380 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R16 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l49 lab=R15}
C {lab_pin.sym} 1500 30 0 0 {name=l50 lab=R16}
C {lab_pin.sym} 1480 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R17 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l52 lab=R16}
C {lab_pin.sym} 1600 30 0 0 {name=l53 lab=R17}
C {lab_pin.sym} 1580 0 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=R18 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l55 lab=R17}
C {lab_pin.sym} 1700 30 0 0 {name=l56 lab=R18}
C {lab_pin.sym} 1680 0 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R19 W=1.41 L=0.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l58 lab=R18}
C {lab_pin.sym} 1800 30 0 0 {name=l59 lab=TR3}
C {lab_pin.sym} 1780 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=RT3A W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l61 lab=TR3}
C {lab_pin.sym} 1900 30 0 0 {name=l62 lab=T3A}
C {lab_pin.sym} 1880 0 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RT3B W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l64 lab=T3A}
C {lab_pin.sym} 2000 30 0 0 {name=l65 lab=T3B}
C {lab_pin.sym} 1980 0 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RT3C W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l67 lab=T3B}
C {lab_pin.sym} 2100 30 0 0 {name=l68 lab=T3C}
C {lab_pin.sym} 2080 0 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=RT3D W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l70 lab=T3C}
C {lab_pin.sym} 2200 30 0 0 {name=l71 lab=TR2}
C {lab_pin.sym} 2180 0 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=RT2A W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l73 lab=TR2}
C {lab_pin.sym} 2300 30 0 0 {name=l74 lab=T2A}
C {lab_pin.sym} 2280 0 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RT2B W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l76 lab=T2A}
C {lab_pin.sym} 2400 30 0 0 {name=l77 lab=TR1}
C {lab_pin.sym} 2380 0 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=RT1 W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l79 lab=TR1}
C {lab_pin.sym} 2500 30 0 0 {name=l80 lab=TR0}
C {lab_pin.sym} 2480 0 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RT0A W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l82 lab=TR0}
C {lab_pin.sym} 2600 30 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2580 0 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=RT0B W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l85 lab=TR0}
C {lab_pin.sym} 2700 30 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2680 0 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RD2 W=1.41 L=1.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 2800 30 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2780 0 0 0 {name=l90 lab=VSS}
T {19 fixed segments and four binary trim sections in one row between two end dummies, about 10 kOhm at code 7} -100 60 0 0 0.2 0.2 {}
