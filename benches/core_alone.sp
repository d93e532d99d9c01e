sugarbias_core alone, supply ramped to 1.8 V with power-down released
.param vdd=1.8

vsupply vdd 0 pwl(0 0 1u {vdd})
.include logic.sp
xdut vdd 0 0 vbn vcn vbp trim0 trim1 trim2 trim3 sugarbias_core

.control
set num_threads=1
save i(vsupply)
tran 20n 30u

* supply current in uA, once settled
meas tran supply avg i(vsupply) from=28u to=30u
let idd = -1e6 * supply
echo "idd = $&idd"
.endc
.end
