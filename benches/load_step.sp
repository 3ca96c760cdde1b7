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
* edge, 4 us apart.
xreg     vin vout vref en 0 umafvf
vsense   vout load       0
iload    load 0          pwl(0 0.1m 25u 0.1m 25.1u 10m 29.1u 10m 29.2u 0.1m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
save vout vsense#branch xreg.vctrl

* A step of 1 ns damps the core's ringing during the edge, so the step is
* held at 0.25 ns, and the run is repeated at half of it. The post script
* takes the worse of the two and prints how far they differ.
tran 0.25n 34u 20u 0.25n
let iload = i(vsense)
wrdata load_step.txt vout iload

* largest move of vctrl from its rest level during the steps: the FVF loop,
* not the outer loop, should carry the load step
meas tran vctrl_rest avg v(xreg.vctrl) from=22u to=25u
meas tran vctrl_top max v(xreg.vctrl) from=25u to=34u
meas tran vctrl_bottom min v(xreg.vctrl) from=25u to=34u
let vctrl_up = vctrl_top - vctrl_rest
let vctrl_down = vctrl_rest - vctrl_bottom
let vctrl_excursion_mv = 500*(vctrl_up + vctrl_down + abs(vctrl_up - vctrl_down))
echo "vctrl_excursion_mv = $&vctrl_excursion_mv"

tran 0.125n 34u 20u 0.125n
let iload = i(vsense)
wrdata load_step_fine.txt vout iload
.endc

.end
