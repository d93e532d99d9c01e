sugarbias restart after supply drops of 10 us, 100 us and 1 ms
.include ../spice/sugarbias.spice
.param vdd=1.8

vsupply supply 0 pwl(0 0 1u {vdd} 30u {vdd} 31u 0 41u 0 42u {vdd}
+ 72u {vdd} 73u 0 173u 0 174u {vdd} 204u {vdd} 205u 0 1205u 0 1206u {vdd})
rsupply supply vdd 1
xpd 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 sugarbias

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

.control
save v(vdd) v(xdut.vcn)
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
save i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc4) i(vsrc5) i(vsrc6) i(vsrc7)
tran 0.5u 1236u

* running currents before the first drop
* Each output is compared with its own running current, which must lie in a
* window of 3 to 30 uA, and must return to it within 2% after every drop.
let unsettled = 0
let latest1 = 42u
let latest2 = 174u
let latest3 = 1206u
let cycle1 = (time gt 42u) * (time lt 72u)
let cycle2 = (time gt 174u) * (time lt 204u)
let cycle3 = time gt 1206u
foreach name snk0 snk1 snk2 snk3 snk4 snk5 snk6 snk7 src0 src1 src2 src3 src4 src5 src6 src7
  meas tran running_$name avg i(v$name) from=25u to=30u
  meas tran back1_$name avg i(v$name) from=67u to=72u
  meas tran back2_$name avg i(v$name) from=199u to=204u
  meas tran back3_$name avg i(v$name) from=1231u to=1236u
  let running = running_$name
  if running lt 3u
    let unsettled = 1
  end
  if running gt 30u
    let unsettled = 1
  end
  let below = i(v$name) lt 0.9 * running
  foreach k 1 2 3
    let back = back{$k}_$name
    if abs(back - running) gt 0.02 * abs(running)
      let unsettled = 1
    end
    let last = vecmax(time * below * cycle$k)
    if last gt latest$k
      let latest$k = last
    end
  end
end

* settle after each return of the supply, us
let settle_10us = 1e6 * (latest1 - 42u)
let settle_100us = 1e6 * (latest2 - 174u)
let settle_1ms = 1e6 * (latest3 - 1206u)
let settle = settle_10us
if settle_100us gt settle
  let settle = settle_100us
end
if settle_1ms gt settle
  let settle = settle_1ms
end
if unsettled gt 0
  let settle = 1000
end
echo "settle = $&settle"
echo "settle_10us = $&settle_10us"
echo "settle_100us = $&settle_100us"
echo "settle_1ms = $&settle_1ms"

* vcn as the supply starts to return, V
meas tran vcn_10us find v(xdut.vcn) at=41u
meas tran vcn_100us find v(xdut.vcn) at=173u
meas tran vcn_1ms find v(xdut.vcn) at=1205u
.endc
.end
