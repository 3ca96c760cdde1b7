umafvf_bias start-up testbench
* ==============================================================================
* bias_start.sp                 umafvf_bias start-up on input ramps
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply ramp, enable tied high
* ------------------------------------------------------------------------------
.param ramp = 10u

vvdd      vdd_src  0         pwl(0 0 {ramp} {vdd})
rvin      vdd_src  vin       0.1
ren       vin      en        1k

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
* Ramps of 10 us and 1 ms
* ------------------------------------------------------------------------------
.control
set num_threads=1
* Use Gear integration, because trapezoidal integration rings from sample to
* sample on the ammeter currents.
option method=gear
set wr_singlescale
set wr_vecnames
save i(vmeter_core)

tran 10n 30u 0 10n
let ibias = i(vmeter_core)
wrdata bias_start_10us.txt ibias

alterparam ramp = 1m
reset
tran 100n 1.03m 0 100n
let ibias = i(vmeter_core)
wrdata bias_start_1ms.txt ibias
.endc

.end
