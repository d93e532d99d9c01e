sugarbias_sources copy of a wide-swing reference into every output held at 0.9 V
.param vdd=1.8

vsupply vdd 0 pwl(0 0 1u {vdd})

* reference branch as in the core, a unit of two halves under its cascode
xmref_a pref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2.5 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xmref_b pref vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2.5 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xmrefc vbp 0 pref vdd sky130_fd_pr__pfet_01v8 L=2.5 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* the reference current ramps with the supply, because a full 10 uA at 0 V would drive vbp far below ground
vref vbp sink 0
iref sink 0 pwl(0 0 1u 10u)

xdut vdd vbp 0 isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 sugarbias_sources

vsrc0 isrc0 0 0.9
vsrc1 isrc1 0 0.9
vsrc2 isrc2 0 0.9
vsrc3 isrc3 0 0.9
vsrc4 isrc4 0 0.9
vsrc5 isrc5 0 0.9
vsrc6 isrc6 0 0.9
vsrc7 isrc7 0 0.9

.control
* only the settled end of the run is kept, so the means below are the settled currents
tran 20n 21u 18u
let reference = mean(i(vref))

* output currents in uA, error in percent of the reference
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  let output = mean(i(vsrc$k))
  let error = 100 * abs(output - reference) / reference
  if error > worst
    let worst = error
  end
  let microamps = output * 1e6
  echo "isrc$k = $&microamps"
end
echo "copy_error = $&worst"
.endc
.end
