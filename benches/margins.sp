sugarbias saturation margins and start-up leakage, schematic only
.include ../spice/sugarbias.spice
.param vdd=1.8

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

.control
save @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbeta.xm1c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbeta.xm1c.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbeta.xm2_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbeta.xm2_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbeta.xm2c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xbeta.xm2c.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xcascode.xmdr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcascode.xmdr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsinks.xmunit0a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsinks.xmunit0a.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xsinks.xmcascode0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsinks.xmcascode0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xbeta.xm3_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbeta.xm3_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xbeta.xm3c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbeta.xm3c.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xbeta.xm4_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbeta.xm4_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xbeta.xm4c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xbeta.xm4c.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xcascode.xm5_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xcascode.xm5_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xcascode.xm5c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xcascode.xm5c.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xcascode.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xcascode.xm6.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xcascode.xm6c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xcascode.xm6c.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsources.xmunit0a.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsources.xmunit0a.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xsources.xmcascode0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xsources.xmcascode0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xstartup.xmsw.msky130_fd_pr__pfet_01v8[id] i(vsnk0)
tran 20n 30u

* vds - vdsat of every core, bias and unit device, V
meas tran vds_m1 find @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vdsat_m1 find @m.xdut.xcore.xbeta.xm1_1.msky130_fd_pr__nfet_01v8[vdsat] at=30u
let sat = abs(vds_m1) - abs(vdsat_m1)
echo "sat_m1 = $&sat"
meas tran vds_m1c find @m.xdut.xcore.xbeta.xm1c.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vdsat_m1c find @m.xdut.xcore.xbeta.xm1c.msky130_fd_pr__nfet_01v8[vdsat] at=30u
let sat = abs(vds_m1c) - abs(vdsat_m1c)
echo "sat_m1c = $&sat"
meas tran vds_m2 find @m.xdut.xcore.xbeta.xm2_1.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vdsat_m2 find @m.xdut.xcore.xbeta.xm2_1.msky130_fd_pr__nfet_01v8[vdsat] at=30u
let sat = abs(vds_m2) - abs(vdsat_m2)
echo "sat_m2 = $&sat"
meas tran vds_m2c find @m.xdut.xcore.xbeta.xm2c.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vdsat_m2c find @m.xdut.xcore.xbeta.xm2c.msky130_fd_pr__nfet_01v8[vdsat] at=30u
let sat = abs(vds_m2c) - abs(vdsat_m2c)
echo "sat_m2c = $&sat"
meas tran vds_mdr find @m.xdut.xcore.xcascode.xmdr.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vdsat_mdr find @m.xdut.xcore.xcascode.xmdr.msky130_fd_pr__nfet_01v8[vdsat] at=30u
let sat = abs(vds_mdr) - abs(vdsat_mdr)
echo "sat_mdr = $&sat"
meas tran vds_sink_unit find @m.xdut.xsinks.xmunit0a.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vdsat_sink_unit find @m.xdut.xsinks.xmunit0a.msky130_fd_pr__nfet_01v8[vdsat] at=30u
let sat = abs(vds_sink_unit) - abs(vdsat_sink_unit)
echo "sat_sink_unit = $&sat"
meas tran vds_sink_cascode find @m.xdut.xsinks.xmcascode0.msky130_fd_pr__nfet_01v8[vds] at=30u
meas tran vdsat_sink_cascode find @m.xdut.xsinks.xmcascode0.msky130_fd_pr__nfet_01v8[vdsat] at=30u
let sat = abs(vds_sink_cascode) - abs(vdsat_sink_cascode)
echo "sat_sink_cascode = $&sat"
meas tran vds_m3 find @m.xdut.xcore.xbeta.xm3_1.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m3 find @m.xdut.xcore.xbeta.xm3_1.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m3) - abs(vdsat_m3)
echo "sat_m3 = $&sat"
meas tran vds_m3c find @m.xdut.xcore.xbeta.xm3c.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m3c find @m.xdut.xcore.xbeta.xm3c.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m3c) - abs(vdsat_m3c)
echo "sat_m3c = $&sat"
meas tran vds_m4 find @m.xdut.xcore.xbeta.xm4_1.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m4 find @m.xdut.xcore.xbeta.xm4_1.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m4) - abs(vdsat_m4)
echo "sat_m4 = $&sat"
meas tran vds_m4c find @m.xdut.xcore.xbeta.xm4c.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m4c find @m.xdut.xcore.xbeta.xm4c.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m4c) - abs(vdsat_m4c)
echo "sat_m4c = $&sat"
meas tran vds_m5 find @m.xdut.xcore.xcascode.xm5_1.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m5 find @m.xdut.xcore.xcascode.xm5_1.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m5) - abs(vdsat_m5)
echo "sat_m5 = $&sat"
meas tran vds_m5c find @m.xdut.xcore.xcascode.xm5c.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m5c find @m.xdut.xcore.xcascode.xm5c.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m5c) - abs(vdsat_m5c)
echo "sat_m5c = $&sat"
meas tran vds_m6 find @m.xdut.xcore.xcascode.xm6.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m6 find @m.xdut.xcore.xcascode.xm6.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m6) - abs(vdsat_m6)
echo "sat_m6 = $&sat"
meas tran vds_m6c find @m.xdut.xcore.xcascode.xm6c.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_m6c find @m.xdut.xcore.xcascode.xm6c.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_m6c) - abs(vdsat_m6c)
echo "sat_m6c = $&sat"
meas tran vds_source_unit find @m.xdut.xsources.xmunit0a.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_source_unit find @m.xdut.xsources.xmunit0a.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_source_unit) - abs(vdsat_source_unit)
echo "sat_source_unit = $&sat"
meas tran vds_source_cascode find @m.xdut.xsources.xmcascode0.msky130_fd_pr__pfet_01v8[vds] at=30u
meas tran vdsat_source_cascode find @m.xdut.xsources.xmcascode0.msky130_fd_pr__pfet_01v8[vdsat] at=30u
let sat = abs(vds_source_cascode) - abs(vdsat_source_cascode)
echo "sat_source_cascode = $&sat"

* start-up path once running, nA
meas tran leaker avg @m.xdut.xcore.xstartup.xmsw.msky130_fd_pr__pfet_01v8[id] from=25u to=30u
meas tran sink_running avg i(vsnk0) from=25u to=30u
let startup_idle = 1e9 * abs(leaker)
if abs(sink_running) lt 3u
  let startup_idle = 1000
end
echo "startup_idle = $&startup_idle"
.endc
.end
