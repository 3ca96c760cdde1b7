umafvf load step, 0.1 to 10 to 0.1 mA with 100 ns edges
* ==============================================================================
* load_step.sp                  load-step droop, overshoot and settling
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
* Regulator and load
* ------------------------------------------------------------------------------
* The load sits behind a 0 V source so that its current is recorded. The record
* starts at 20 us, after start-up, and holds exactly one rising and one falling
* edge.
xreg     vin vout vref en 0 umafvf
vsense   vout load       0
iload    load 0          pwl(0 0.1m 25u 0.1m 25.1u 10m 35u 10m 35.1u 0.1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save vout vsense#branch xreg.vctrl
tran 1n 45u 20u
let iload = i(vsense)
wrdata load_step.txt vout iload

* largest move of vctrl from its rest level during the steps: the FVF loop,
* not the outer loop, should carry the load step
meas tran vctrl_rest avg v(xreg.vctrl) from=22u to=25u
meas tran vctrl_top max v(xreg.vctrl) from=25u to=45u
meas tran vctrl_bottom min v(xreg.vctrl) from=25u to=45u
let vctrl_up = vctrl_top - vctrl_rest
let vctrl_down = vctrl_rest - vctrl_bottom
let vctrl_excursion_mv = 500*(vctrl_up + vctrl_down + abs(vctrl_up - vctrl_down))
echo "vctrl_excursion_mv = $&vctrl_excursion_mv"
.endc

.end
