umafvf loop gain, two-sided probe and small load step at 0, 0.1, 1 and 10 mA
* ==============================================================================
* loop.sp                       loop gain with the probe across the break
* ==============================================================================
* Run by benches/loop.tcl, which supplies the models, a netlist with one net
* split between the nodes loop_drv (driver side) and loop_ld (load side), and
* the control variables step_print and step_stop of the small-step record.

.include cells/umafvf.spice
.param iload=0 istep=0 step_at=0.2u probe_v=0 probe_i=0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
vsupply  supply 0        {vdd}
rsupply  supply vin      0.1
vrefsrc  refsrc 0        {vref}
rref     refsrc vref     10k
vensrc   ensrc  0        {vdd}
ren      ensrc  en       1k

* ------------------------------------------------------------------------------
* Regulator, load and probe
* ------------------------------------------------------------------------------
* The small step cross-checks each margin with every loop closed: 0.1 mA on
* top of 0 and 0.1 mA, a tenth of the load at 1 and 10 mA, with a 10 ns edge.
xreg     vin vout vref en 0 umafvf
iload    vout 0          pwl(0 {iload} {step_at} {iload} {step_at+10n} {iload+istep})
vloop    loop_ld loop_drv dc 0 ac {probe_v}
iloop    0 loop_ld       dc 0 ac {probe_i}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout loop_drv loop_ld vloop#branch

foreach load 0 0.1m 1m 10m
  alterparam iload=$load
  alterparam probe_v=1
  alterparam probe_i=0
  reset
  op
  let vdc = v(vout)
  set vdc_text = "$&vdc"
  ac dec 20 1m 3g
  let vdrv = v(loop_drv)
  let vld = v(loop_ld)
  set voltage_plot = $curplot

  alterparam probe_v=0
  alterparam probe_i=1
  reset
  ac dec 20 1m 3g
  let iprobe = i(vloop)
  let vdrv = {$voltage_plot}.vdrv
  let vld = {$voltage_plot}.vld
  let vout = $vdc_text + 0*frequency
  if $load = 0
    wrdata loop_0ma.txt vdrv vld iprobe vout
  end
  if $load = 0.1m
    wrdata loop_0p1ma.txt vdrv vld iprobe vout
  end
  if $load = 1m
    wrdata loop_1ma.txt vdrv vld iprobe vout
  end
  if $load = 10m
    wrdata loop_10ma.txt vdrv vld iprobe vout
  end
  destroy all

  * small load step, probe at rest
  set step_size = 0.1m
  if $load = 10m
    set step_size = 1m
  end
  alterparam probe_i=0
  alterparam istep=$step_size
  reset
  tran $step_print $step_stop
  let vnode = v(loop_drv)
  let vout = v(vout)
  if $load = 0
    wrdata step_0ma.txt vnode vout
  end
  if $load = 0.1m
    wrdata step_0p1ma.txt vnode vout
  end
  if $load = 1m
    wrdata step_1ma.txt vnode vout
  end
  if $load = 10m
    wrdata step_10ma.txt vnode vout
  end
  alterparam istep=0
  destroy all
end
.endc

.end
