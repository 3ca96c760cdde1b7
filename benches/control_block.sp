umafvf_control block testbench
* ==============================================================================
* control_block.sp              umafvf_control block testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* With ramp = 0 vin is steady and en rises at 5 us. With ramp = 1 vin rises
* from 0 in 10 us and en follows it. DC and AC analyses take the dc values,
* enabled with vin at vdd.
.param ramp   = 0
.param en_mid = {ramp*vdd/2}
.param en_end = {5.1u + ramp*4.9u}
.param enb_lo = {vdd*(1 - ramp)}
* FVF error stand-in, positive with vbuf above vout
.param error  = 0

* ------------------------------------------------------------------------------
* Supply, reference and enable
* ------------------------------------------------------------------------------
vsup      supply   0         dc {vdd} pwl(0 {vdd*(1 - ramp)} 10u {vdd})
rsup      supply   vin       0.1
vrefsrc   ref_src  0         {vref}
rref      ref_src  vref      10k
ven       en_src   0         dc {vdd} pwl(0 0 5u {en_mid} {en_end} {vdd})
ren       en_src   en        1k
venb      enb_src  0         dc 0 pwl(0 {enb_lo} 5u {enb_lo} 5.1u 0)
renb      enb_src  enb       1k

* The bias block's 4 uA sink, off while en is low and with a few tens of mV of
* compliance so that it never pulls the diode below vss.
bbias     bias_control 0     i = 4u*tanh(max(v(bias_control), 0)/0.02)*0.5*(1 + tanh((v(en) - 0.5*{vdd})/0.05))

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
xdut      vin 0 vref vout_pin vctrl en enb bias_control umafvf_control

* The loop is broken for AC at the vout pin, which drives only gates, so a
* series source there reads it with under 1% of loading error. The inner loop
* through the vbuf unit is first order, and 1 + T = (1 + A/50)(1 + T') with
* T' the loop gain at this break, so T' sets the margin.
vbreak    vout_pin vout      dc 0 ac 0

* ------------------------------------------------------------------------------
* Core stand-in
* ------------------------------------------------------------------------------
* MC replica, four units as a diode at 20 uA, bulk on source like MC
vrep      rep_source 0       {vref}
xrep1     rep_gate rep_gate rep_source rep_source sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep2     rep_gate rep_gate rep_source rep_source sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep3     rep_gate rep_gate rep_source rep_source sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrep4     rep_gate rep_gate rep_source rep_source sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
irep      rep_gate 0         20u

* vout = vctrl + VSG(MC) - error, with the FVF pole at 30 MHz on 100 pF
verror    error_node 0       {error}
bcore     core_drive 0       v = v(vctrl) + v(rep_source, rep_gate) - v(error_node)
rcore     core_drive vout    53
cout      vout     0         100p

* MC's gate and the top-level wiring on vctrl, estimate
cvctrl    vctrl    0         100f

* ------------------------------------------------------------------------------
* Analyses and figures
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Split-pair division
save vout vout_pin xdut.vbuf
dc verror 0 0.06 0.06
let error_mv = (v(vout) - 1.2)*1000
let vout_error_e0_mv  = error_mv[0]
let vout_error_e60_mv = error_mv[1]
let split_shift_mv    = error_mv[1] - error_mv[0]
let offset_mv         = ((49*v(vout_pin)[0] + v(xdut.vbuf)[0])/50 - 1.2)*1000
echo "vout_error_e0_mv = $&vout_error_e0_mv"
echo "vout_error_e60_mv = $&vout_error_e60_mv"
echo "split_shift_mv = $&split_shift_mv"
echo "offset_mv = $&offset_mv"

* Outer loop
save vout vout_pin
alter @vbreak[acmag] = 1
ac dec 40 10 1g
let loop     = -v(vout)/v(vout_pin)
let loop_db  = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_hz   when loop_db = 0
meas ac ugf_deg  find loop_deg at = ugf_hz
let ugf_mhz = ugf_hz/1e6
let pm_deg  = 180 + ugf_deg
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* Supply to vbuf, loop closed
save xdut.vbuf
alter @vbreak[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 10 10meg
let vbuf_db = db(v(xdut.vbuf))
meas ac vbuf_gain_dc_db  find vbuf_db at = 10
meas ac vbuf_gain_1mhz_db find vbuf_db at = 1meg
let psrr_dc_db   = -vbuf_gain_dc_db
let psrr_1mhz_db = -vbuf_gain_1mhz_db
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_1mhz_db = $&psrr_1mhz_db"

* Enable with vin settled
save xdut.vbuf vctrl vout i(vsup)
tran 5n 20u
meas tran vbuf_off  find v(xdut.vbuf) at = 4.9u
meas tran vctrl_off find v(vctrl)     at = 4.9u
let vbuf_off_mv  = vbuf_off*1000
let vctrl_off_mv = vctrl_off*1000
echo "vbuf_off_mv = $&vbuf_off_mv"
echo "vctrl_off_mv = $&vctrl_off_mv"

* vbuf dips below vss at the edge, so the slew starts from its last rise
* through 0.4 V. It ends at the next rise through 1.0 V, because vbuf can
* come back through 1.0 V after a small overshoot.
meas tran rise_low  when v(xdut.vbuf) = 0.4 rise = last
meas tran rise_high when v(xdut.vbuf) = 1.0 rise = 1 td = $&rise_low
let slew_v_per_us = 0.6/(rise_high - rise_low)/1e6
echo "slew_v_per_us = $&slew_v_per_us"

let outside = abs(v(vout) - 1.2) gt 0.024
let enable_settle_us = (vecmax(time*outside) - 5e-6)*1e6
echo "enable_settle_us = $&enable_settle_us"

let supply_ua = -i(vsup)*1e6
meas tran iq_ua avg supply_ua from = 15u to = 20u

* Start-up with vin ramped from 0 in 10 us
alterparam ramp = 1
reset
save vout
tran 5n 25u
let outside = abs(v(vout) - 1.2) gt 0.024
let startup_settle_us = vecmax(time*outside)*1e6
echo "startup_settle_us = $&startup_settle_us"
meas tran startup_vout_20us find v(vout) at = 20u
let startup_error_20us_mv = (startup_vout_20us - 1.2)*1000
echo "startup_error_20us_mv = $&startup_error_20us_mv"
.endc

.end
