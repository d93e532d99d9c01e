sugarbias_sinks copy of a 10 uA reference branch, every output held at 0.9 V
.param vdd=1.8

vsupply vdd 0 pwl(0 0 1u {vdd})

* reference branch as in the core: cascode into a wide-swing diode of two unit halves
iref vdd vbn pwl(0 0 1u 10u)
xm1c vbn vcn n1 0 sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xm1_1 n1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xm1_2 n1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* cascode bias from an nfet diode
icascode vdd vcn pwl(0 0 1u 10u)
xmdn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 L=5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

xdut vbn vcn 0 isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 sugarbias_sinks

vsnk0 isnk0 0 0.9
vsnk1 isnk1 0 0.9
vsnk2 isnk2 0 0.9
vsnk3 isnk3 0 0.9
vsnk4 isnk4 0 0.9
vsnk5 isnk5 0 0.9
vsnk6 isnk6 0 0.9
vsnk7 isnk7 0 0.9

.control
save i(vsnk0) i(vsnk1) i(vsnk2) i(vsnk3) i(vsnk4) i(vsnk5) i(vsnk6) i(vsnk7)
tran 20n 21u

* output currents in uA, averaged once settled
let copy_error = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran sink$k avg i(vsnk$k) from=19u to=21u
  let current = -1e6 * sink$k
  echo "isnk$k = $&current"
  let error = 100 * abs(current - 10) / 10
  if error > copy_error
    let copy_error = error
  end
end
echo "copy_error = $&copy_error"
.endc
.end
