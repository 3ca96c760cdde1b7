umafvf DC output error from 0 to 20 mA
* ==============================================================================
* dc.sp                         output error over load, one supply
* ==============================================================================

.include cells/umafvf.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  supply 0        pwl(0 0 10u {vdd})
rsupply  supply vin      0.1
vrefsrc  refsrc 0        {vref}
rref     refsrc vref     10k
vensrc   ensrc  0        pwl(0 0 10u {vdd})
ren      ensrc  en       1k

* ------------------------------------------------------------------------------
* Regulator and stepped load
* ------------------------------------------------------------------------------
* Each load is held 8 us so that the outer loop settles, and the output is
* averaged over the last 2 us of each step. The steps are 0, 0.1, 1, 5, 10
* and 20 mA, the last for the 20 mA stretch row only.
xreg     vin vout vref en 0 umafvf
iload    vout 0 pwl(0 0 30u 0 30.1u 0.1m 38u 0.1m 38.1u 1m 46u 1m 46.1u 5m
+                 54u 5m 54.1u 10m 62u 10m 62.1u 20m 70u 20m)

.control
set num_threads=1
option method=gear
save vout refsrc xreg.xcontrol.vbuf vsupply#branch
tran 10n 70u
meas tran vref_v avg v(refsrc) from=20u to=30u
meas tran v0   avg v(vout) from=28u to=30u
meas tran v1   avg v(vout) from=36u to=38u
meas tran v2   avg v(vout) from=44u to=46u
meas tran v3   avg v(vout) from=52u to=54u
meas tran v4   avg v(vout) from=60u to=62u
meas tran v5   avg v(vout) from=68u to=70u
meas tran e0   avg v(xreg.xcontrol.vbuf) from=28u to=30u
meas tran e4   avg v(xreg.xcontrol.vbuf) from=60u to=62u
meas tran i4   avg i(vsupply) from=60u to=62u

* signed errors in mV over 0 to 10 mA, and the 20 mA point
let error = 1000*(vector(5) - vref_v)
let error[0] = 1000*(v0 - vref_v)
let error[1] = 1000*(v1 - vref_v)
let error[2] = 1000*(v2 - vref_v)
let error[3] = 1000*(v3 - vref_v)
let error[4] = 1000*(v4 - vref_v)
let error_high_mv = vecmax(error)
let error_low_mv = vecmin(error)
let error_mv = vecmax(abs(error))
let error_20ma_mv = 1000*abs(v5 - vref_v)

* FVF error before division by N+1: the magnitude of the change of vbuf - vout
* over load
let fvf_error_mv = 1000*abs((e4 - v4) - (e0 - v0))

echo "error_mv = $&error_mv"
echo "error_high_mv = $&error_high_mv"
echo "error_low_mv = $&error_low_mv"
echo "error_20ma_mv = $&error_20ma_mv"
* supply current at 10 mA, copies of the pass current included
let supply_10ma_ma = -1000*i4

echo "fvf_error_mv = $&fvf_error_mv"
echo "supply_10ma_ma = $&supply_10ma_ma"
.endc

.end
