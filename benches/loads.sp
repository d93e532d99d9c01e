* sugarbias output loads shared by the transient benches
* sink loads, nfet followers
vfollow follow 0 1.5
vsnk0 load_snk0 isnk0 0
vsnk1 load_snk1 isnk1 0
vsnk2 load_snk2 isnk2 0
vsnk3 load_snk3 isnk3 0
vsnk4 load_snk4 isnk4 0
vsnk5 load_snk5 isnk5 0
vsnk6 load_snk6 isnk6 0
vsnk7 load_snk7 isnk7 0
xfollow0 vdd follow load_snk0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollow1 vdd follow load_snk1 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollow2 vdd follow load_snk2 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollow3 vdd follow load_snk3 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollow4 vdd follow load_snk4 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollow5 vdd follow load_snk5 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollow6 vdd follow load_snk6 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfollow7 vdd follow load_snk7 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
croute_snk0 isnk0 0 0.2p
croute_snk1 isnk1 0 0.2p
croute_snk2 isnk2 0 0.2p
croute_snk3 isnk3 0 0.2p
croute_snk4 isnk4 0 0.2p
croute_snk5 isnk5 0 0.2p
croute_snk6 isnk6 0 0.2p
croute_snk7 isnk7 0 0.2p

* source loads, nfet diodes
vsrc0 isrc0 load_src0 0
vsrc1 isrc1 load_src1 0
vsrc2 isrc2 load_src2 0
vsrc3 isrc3 load_src3 0
vsrc4 isrc4 load_src4 0
vsrc5 isrc5 load_src5 0
vsrc6 isrc6 load_src6 0
vsrc7 isrc7 load_src7 0
xdiode0 load_src0 load_src0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode1 load_src1 load_src1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2 load_src2 load_src2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode3 load_src3 load_src3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode4 load_src4 load_src4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode5 load_src5 load_src5 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode6 load_src6 load_src6 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode7 load_src7 load_src7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
croute_src0 isrc0 0 0.2p
croute_src1 isrc1 0 0.2p
croute_src2 isrc2 0 0.2p
croute_src3 isrc3 0 0.2p
croute_src4 isrc4 0 0.2p
croute_src5 isrc5 0 0.2p
croute_src6 isrc6 0 0.2p
croute_src7 isrc7 0 0.2p
