umafvf pass gate range, output stage and buffer alone
* ==============================================================================
* gate_range.sp                 pass gate voltage needed against reached
* ==============================================================================
* The output stage alone gives the gate voltage that each load needs with vout
* held at 1.2 V. The buffer alone gives the lowest and highest gate voltage it
* drives, with MC's share of the fold current forced to zero and to all of
* IB_LDO. Both run from the corner's supply through the pin resistance.

.include cells/umafvf_output.spice
.include cells/umafvf_buffer.spice
.param gate=1.0 fold=0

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
* Buffer
* ------------------------------------------------------------------------------
* The reference diode and its 4 uA sink stand in for the core's bias. The fold
* input takes IB_LDO's 60 uA less MC's share, set by the parameter fold.
vsupply2 supply2 0       {vdd}
rsupply2 supply2 vin2    0.1
vout2    vout2  0        1.2
xpref    bias   bias     vin2 vin2 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias    bias   0        4u
ildo     vfb2   0        60u
imc      vin2   vfb2     {fold}
xbuf     vin2 0 vout2 vfb2 vgp2 vin2 0 bias umafvf_buffer
cgate    vgp2   0        6p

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
op
let reach_low = v(vgp2)
set low = "$&reach_low"
echo "vgp_reached_low = $&reach_low"
alterparam fold=60u
reset
op
let reach_high = v(vgp2)
echo "vgp_reached_high = $&reach_high"
let margin = 1000*($need_10ma - $low)
echo "vgp_margin_10ma_mv = $&margin"
.endc

.end
