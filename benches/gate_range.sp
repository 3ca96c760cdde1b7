umafvf pass gate range, output stage and buffer alone
* ==============================================================================
* gate_range.sp                 pass gate voltage needed against reached
* ==============================================================================
* The output stage alone gives the gate voltage that each load needs with vout
* held at 1.2 V. The whole core, with vout held at 1.2 V, gives the lowest and
* highest gate voltage that the buffer drives, with vctrl at the input (MC off,
* all of IB_LDO folded out of z) and at ground (MC carrying all of it). Both
* run from the corner's supply through the pin resistance.

.include cells/umafvf_output.spice
.param gate=1.0 ctrl=0

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
vsupply  supply 0        {vdd}
rsupply  supply vin      0.1
vout     vout   0        1.2
vgate    gate   0        {gate}
vctrl    vctrl  0        0.6
vfb      fb     0        0.2
vnbias   nbias  0        0.6
xout     vin vout vctrl fb gate 0 vin 0 nbias umafvf_output

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* The 4 uA sink stands in for the bias block.
vsupply2 supply2 0       {vdd}
rsupply2 supply2 vin2    0.1
vout2    vout2  0        1.2
vctrl2   vctrl2 0        {ctrl*vdd}
ibias    bias   0        4u
xcore    vin2 vout2 vctrl2 0 vin2 0 bias umafvf_core

.control
set num_threads=1
* gate voltage needed for each load, from a sweep of the pass gate; the values
* are carried as variables because each analysis opens a new plot
dc vgate 0 1.98 0.001
let ipass = i(vout)
meas dc gate_0p1ma when ipass=0.1m fall=1
meas dc gate_5ma when ipass=5m fall=1
meas dc gate_10ma when ipass=10m fall=1
meas dc gate_20ma when ipass=20m fall=1
set need_10ma = "$&gate_10ma"
echo "vgp_needed_0p1ma = $&gate_0p1ma"
echo "vgp_needed_5ma = $&gate_5ma"
echo "vgp_needed_10ma = $&gate_10ma"
echo "vgp_needed_20ma = $&gate_20ma"

* gate range that the buffer reaches
alterparam ctrl=1
reset
op
let reach_low = v(xcore.vgp)
set low = "$&reach_low"
echo "vgp_reached_low = $&reach_low"
alterparam ctrl=0
reset
op
let reach_high = v(xcore.vgp)
echo "vgp_reached_high = $&reach_high"
let margin = 1000*($need_10ma - $low)
echo "vgp_margin_10ma_mv = $&margin"
.endc

.end
