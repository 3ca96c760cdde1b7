umafvf whole regulator, enable and 5 mA load
* ==============================================================================
* function.sp                   whole regulator regulating at 5 mA
* ==============================================================================

.include cells/umafvf.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* VIN ramps in 10 us through the pin resistance, EN rises 5 us later with a
* 10 ns edge, and the 5 mA load is applied once the output is up.
vsupply  supply 0        pwl(0 0 10u {vdd})
rsupply  supply vin      0.1
vrefsrc  refsrc 0        {vref}
rref     refsrc vref     10k
vensrc   ensrc  0        pwl(0 0 15u 0 15.01u {vdd})
ren      ensrc  en       1k

* ------------------------------------------------------------------------------
* Regulator and load
* ------------------------------------------------------------------------------
xreg     vin vout vref en 0 umafvf
iload    vout 0          pwl(0 0 25u 0 25.1u 5m)

.control
set num_threads=1
option method=gear
save vout refsrc
tran 10n 45u
meas tran vout_avg avg v(vout) from=40u to=45u
meas tran vref_avg avg v(refsrc) from=40u to=45u
let vout_error_mv = 1000*abs(vout_avg - vref_avg)
echo "vout_v = $&vout_avg"
echo "vout_error_mv = $&vout_error_mv"
.endc

.end
