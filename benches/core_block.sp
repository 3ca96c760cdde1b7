umafvf FVF core alone, gain, speed and gate drive
* ==============================================================================
* core_block.sp                 gain, rise time, slew and pass gate conductance
* ==============================================================================

.param iload=0.1m probe_v=0 probe_i=0 vstep=0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsupply  supply 0        {vdd}
rsupply  supply vin      0.1
ibias    bias   0        4u
ven      en     0        {vdd}
venb     enb    0        0

* ------------------------------------------------------------------------------
* Core, load and output drive
* ------------------------------------------------------------------------------
* The load and the FVF loop set vout at DC, and a servo on vctrl, standing in
* for the control block, holds it within 1 mV of 1.2 V. Above DC, vout is
* driven through 10 uF, so the FVF loop is open at vout and vgp answers vout
* alone, and the servo's 1 s hold freezes vctrl.
xcore    vin vout vctrl 0 en enb bias umafvf_core
iload    vout 0          {iload}
vdrive   drive 0         dc 0 ac {probe_v} pwl(0 0 100n 0 101n {vstep})
cdrive   drive vout      10u
rhold    vout  hold      1meg
chold    hold  0         1u
* The servo is clipped to the supply range and started at vout = 1.2 V,
* because unclipped it also balances with vctrl far below ground and the
* pass device fully on.
bctrl    vctrl 0         v = max(0, min({vdd}, 0.6 - 1000*(v(hold) - 1.2)))
.nodeset v(vout)=1.2 v(hold)=1.2
iprobe   0 xcore.vgp     dc 0 ac {probe_i}

.control
set num_threads=1
save vout xcore.vgp vctrl

foreach load 0.1m 10m
  set tag = "10ma"
  if $load = 0.1m
    set tag = "0p1ma"
  end

  * gain from vout to vgp
  alterparam iload=$load
  alterparam probe_v=1
  alterparam probe_i=0
  alterparam vstep=0
  reset
  op
  let vctrl_op = v(vctrl)
  let vgp_op = v(xcore.vgp)
  let vout_op = v(vout)
  echo "vctrl_$tag = $&vctrl_op"
  echo "vgp_$tag = $&vgp_op"
  echo "vout_$tag = $&vout_op"
  ac lin 1 1meg 1meg
  let g1 = mag(v(xcore.vgp)/v(vout))
  echo "gain_1mhz_$tag = $&g1"
  ac lin 1 20meg 20meg
  let g20 = mag(v(xcore.vgp)/v(vout))
  echo "gain_20mhz_$tag = $&g20"

  * conductance of the pass gate node at 20 MHz, vout held
  alterparam probe_v=0
  alterparam probe_i=1
  reset
  ac lin 1 20meg 20meg
  let yvgp = 1/v(xcore.vgp)
  let gvgp = 1000*real(yvgp)
  let cvgp = 1e12*imag(yvgp)/(2*pi*20e6)
  echo "vgp_conductance_ms_$tag = $&gvgp"
  echo "vgp_capacitance_pf_$tag = $&cvgp"

  * small step of vout: gain reached 10 ns and 100 ns after it, and rise time
  alterparam probe_i=0
  alterparam vstep=-10m
  reset
  tran 0.1n 300n
  meas tran base find v(xcore.vgp) at=99n
  meas tran at10 find v(xcore.vgp) at=111n
  meas tran at100 find v(xcore.vgp) at=201n
  let a10 = (at10 - base)/(-0.01)
  let a100 = (at100 - base)/(-0.01)
  let lo = base + 0.1*(at100 - base)
  let hi = base + 0.9*(at100 - base)
  meas tran t10 when v(xcore.vgp)=lo cross=1 from=100n
  meas tran t90 when v(xcore.vgp)=hi cross=1 from=100n
  let rise = 1e9*(t90 - t10)
  echo "gain_10ns_$tag = $&a10"
  echo "gain_100ns_$tag = $&a100"
  echo "rise_ns_$tag = $&rise"

  * large steps: pass gate slew both ways, read after the 1 ns edge, during
  * which vout couples into vgp through the pass device's gate-drain charge
  alterparam vstep=-150m
  reset
  tran 0.1n 300n
  let dv = deriv(v(xcore.vgp))
  meas tran fall_slew min dv from=102n to=300n
  let fall = -1e-6*fall_slew
  echo "slew_down_v_per_us_$tag = $&fall"
  set down_$tag = "$&fall"
  alterparam vstep=150m
  reset
  tran 0.1n 300n
  let dv = deriv(v(xcore.vgp))
  meas tran rise_slew max dv from=102n to=300n
  let up = 1e-6*rise_slew
  echo "slew_up_v_per_us_$tag = $&up"
  set up_$tag = "$&up"
end

* slowest pass gate slew over both loads and directions
let slews = vector(4)
let slews[0] = $down_0p1ma
let slews[1] = $up_0p1ma
let slews[2] = $down_10ma
let slews[3] = $up_10ma
let slew_least = vecmin(slews)
echo "slew_v_per_us = $&slew_least"
.endc

.end
