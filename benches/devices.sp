sugarbias device bench
.include ../spice/sugarbias.spice
.param vdd=1.8

* generator with every output held at 0.9 V
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
.include logic.sp
xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1

xdut vdd 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
+ isrc0 isrc1 isrc2 isrc3 isrc4 isrc5 isrc6 isrc7 trim0 trim1 trim2 trim3 sugarbias

vsnk0 isnk0 0 0.9
vsnk1 isnk1 0 0.9
vsnk2 isnk2 0 0.9
vsnk3 isnk3 0 0.9
vsnk4 isnk4 0 0.9
vsnk5 isnk5 0 0.9
vsnk6 isnk6 0 0.9
vsnk7 isnk7 0 0.9
vsrc0 isrc0 0 0.9
vsrc1 isrc1 0 0.9
vsrc2 isrc2 0 0.9
vsrc3 isrc3 0 0.9
vsrc4 isrc4 0 0.9
vsrc5 isrc5 0 0.9
vsrc6 isrc6 0 0.9
vsrc7 isrc7 0 0.9

* nfet unit, diode at 10 uA
inunit 0 nunit 10u
xnunit1 nunit nunit 0 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xnunit2 nunit nunit 0 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* pfet unit, diode at 10 uA
vpsupply psupply 0 {vdd}
ipunit punit 0 10u
xpunit1 punit punit psupply psupply sky130_fd_pr__pfet_01v8 L=2.5 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xpunit2 punit punit psupply psupply sky130_fd_pr__pfet_01v8 L=2.5 W=50 nf=5 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* nfet unit in weak inversion
* 1 nA puts the unit near an inversion coefficient of 0.001, where gm/Id is within 0.1% of 1/(n UT).
iweak 0 weak 1n
xweak1 weak weak 0 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
xweak2 weak weak 0 0 sky130_fd_pr__nfet_01v8 L=6 W=4.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* thermal voltage
bthermal thermal 0 v='8.617333e-5 * (temper + 273.15)'

.save v(thermal)
.save @m.xnunit1.msky130_fd_pr__nfet_01v8[gm] @m.xnunit2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xnunit1.msky130_fd_pr__nfet_01v8[id] @m.xnunit2.msky130_fd_pr__nfet_01v8[id] @m.xnunit1.msky130_fd_pr__nfet_01v8[vth]
.save @m.xpunit1.msky130_fd_pr__pfet_01v8[gm] @m.xpunit2.msky130_fd_pr__pfet_01v8[gm]
+ @m.xpunit1.msky130_fd_pr__pfet_01v8[id] @m.xpunit2.msky130_fd_pr__pfet_01v8[id] @m.xpunit1.msky130_fd_pr__pfet_01v8[vth]
.save @m.xweak1.msky130_fd_pr__nfet_01v8[gm] @m.xweak2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xweak1.msky130_fd_pr__nfet_01v8[id] @m.xweak2.msky130_fd_pr__nfet_01v8[id]

* reference device M1 and the resistor inside the generator
.save @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xbeta.xm1_2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xbeta.xm1_2.msky130_fd_pr__nfet_01v8[id]
+ v(xdut.xcore.vr) @r.xdut.xcore.xres.xr1.rbody[i]

.tran 10n 30u

.meas tran ut find v(thermal) at=30u

* units
.meas tran gm_nunit1 find @m.xnunit1.msky130_fd_pr__nfet_01v8[gm] at=30u
.meas tran gm_nunit2 find @m.xnunit2.msky130_fd_pr__nfet_01v8[gm] at=30u
.meas tran id_nunit1 find @m.xnunit1.msky130_fd_pr__nfet_01v8[id] at=30u
.meas tran id_nunit2 find @m.xnunit2.msky130_fd_pr__nfet_01v8[id] at=30u
.meas tran vth_n find @m.xnunit1.msky130_fd_pr__nfet_01v8[vth] at=30u
.meas tran gmid_n param='(gm_nunit1 + gm_nunit2) / (id_nunit1 + id_nunit2)'

* the model reports a pfet threshold as a magnitude
.meas tran gm_punit1 find @m.xpunit1.msky130_fd_pr__pfet_01v8[gm] at=30u
.meas tran gm_punit2 find @m.xpunit2.msky130_fd_pr__pfet_01v8[gm] at=30u
.meas tran id_punit1 find @m.xpunit1.msky130_fd_pr__pfet_01v8[id] at=30u
.meas tran id_punit2 find @m.xpunit2.msky130_fd_pr__pfet_01v8[id] at=30u
.meas tran vth_punit find @m.xpunit1.msky130_fd_pr__pfet_01v8[vth] at=30u
.meas tran vth_p param='-abs(vth_punit)'
.meas tran gmid_p param='abs((gm_punit1 + gm_punit2) / (id_punit1 + id_punit2))'

* slope factor
.meas tran gm_weak1 find @m.xweak1.msky130_fd_pr__nfet_01v8[gm] at=30u
.meas tran gm_weak2 find @m.xweak2.msky130_fd_pr__nfet_01v8[gm] at=30u
.meas tran id_weak1 find @m.xweak1.msky130_fd_pr__nfet_01v8[id] at=30u
.meas tran id_weak2 find @m.xweak2.msky130_fd_pr__nfet_01v8[id] at=30u
.meas tran n_slope param='(id_weak1 + id_weak2) / ((gm_weak1 + gm_weak2) * ut)'

* reference device
.meas tran gm_m1a find @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[gm] at=30u
.meas tran gm_m1b find @m.xdut.xcore.xbeta.xm1_2.msky130_fd_pr__nfet_01v8[gm] at=30u
.meas tran id_m1a find @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[id] at=30u
.meas tran id_m1b find @m.xdut.xcore.xbeta.xm1_2.msky130_fd_pr__nfet_01v8[id] at=30u
.meas tran gmid_m1 param='(gm_m1a + gm_m1b) / (id_m1a + id_m1b)'
.meas tran inversion param='gmid_m1 * n_slope * ut'
.meas tran ic_m1 param='((2 / inversion - 1) ^ 2 - 1) / 4'

* gm1 R, with R from the voltage across the resistor and its own current
.meas tran vr find v(xdut.xcore.vr) at=30u
.meas tran ir find @r.xdut.xcore.xres.xr1.rbody[i] at=30u
.meas tran r_ref param='abs(vr / ir)'
.meas tran gmr param='(gm_m1a + gm_m1b) * r_ref'

.end
