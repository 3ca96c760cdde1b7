umafvf_bias block testbench
* ==============================================================================
* bias_block.sp                 umafvf_bias block testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vvdd      vdd_src  0         {vdd}
rvin      vdd_src  vin       0.1
ven       en_src   0         pulse(0 {vdd} 5u 10n 10n 1 2)
ren       en_src   en        1k

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
xbias     vin 0 en enb bias_control bias_core umafvf_bias

* ------------------------------------------------------------------------------
* Next-stage loads
* ------------------------------------------------------------------------------
* reference diodes of the control and core blocks
xdiode_control  diode_control diode_control vin vin  sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_control  diode_control bias_control 0
xdiode_core     diode_core    diode_core    vin vin  sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmeter_core     diode_core    bias_core    0

* clamp gates and wiring of the other blocks, estimate
cenb      enb      0         60f

* ------------------------------------------------------------------------------
* Transient and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1
* Use Gear integration, because trapezoidal integration rings from sample to
* sample on the ammeter currents.
option method=gear
save i(vvdd) i(vmeter_control) i(vmeter_core)
tran 5n 25u 0 5n

let control_ua = i(vmeter_control)*1e6
let core_ua    = i(vmeter_core)*1e6
let supply_ua  = -i(vvdd)*1e6
meas tran i_control_ua avg control_ua from=20u to=25u
meas tran i_core_ua    avg core_ua    from=20u to=25u
* The supply current includes both outputs, which the diodes draw from vin.
meas tran iq_ua        avg supply_ua  from=20u to=25u

* Start ends at the last sample outside 10% of the final core current.
let outside     = abs(core_ua - i_core_ua) gt 0.1*i_core_ua
let en_start_us = (vecmax(time*outside) - 5e-6)*1e6
echo "en_start_us = $&en_start_us"
.endc

.end
