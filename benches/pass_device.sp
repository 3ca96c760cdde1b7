umafvf pass device, three widths at 10 mA
* ==============================================================================
* pass_device.sp                pass device figures at 10 mA
* ==============================================================================
* Three, four and five units of the pass device's unit (1000/0.18, 200
* fingers) carry 10 mA into 1.2 V from the corner's supply. The gate voltage
* that each needs is found by a sweep, then each gate is held there to read
* gm, gm*ro, the gate capacitance and vdsat at the operating point.

.param gate3=1.0 gate4=1.0 gate5=1.0

vsupply  vin    0        {vdd}
vout3    out3   0        1.2
vout4    out4   0        1.2
vout5    out5   0        1.2
vgate3   gate3  0        {gate3}
vgate4   gate4  0        {gate4}
vgate5   gate5  0        {gate5}

* ------------------------------------------------------------------------------
* Three units
* ------------------------------------------------------------------------------
xp3a out3 gate3 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp3b out3 gate3 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp3c out3 gate3 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058

* ------------------------------------------------------------------------------
* Four units
* ------------------------------------------------------------------------------
xp4a out4 gate4 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp4b out4 gate4 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp4c out4 gate4 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp4d out4 gate4 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058

* ------------------------------------------------------------------------------
* Five units, as drawn
* ------------------------------------------------------------------------------
xp5a out5 gate5 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp5b out5 gate5 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp5c out5 gate5 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp5d out5 gate5 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xp5e out5 gate5 vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058

.control
set num_threads=1

* gate for 10 mA, each width swept on its own
dc vgate3 0.2 1.98 0.0005
meas dc need3 when i(vout3)=10m fall=1
set need3 = "$&need3"
dc vgate4 0.2 1.98 0.0005
meas dc need4 when i(vout4)=10m fall=1
set need4 = "$&need4"
dc vgate5 0.2 1.98 0.0005
meas dc need5 when i(vout5)=10m fall=1
set need5 = "$&need5"
echo "gate_10ma_3 = $need3"
echo "gate_10ma_4 = $need4"
echo "gate_10ma_5 = $need5"

* operating point at that gate
alterparam gate3=$need3
alterparam gate4=$need4
alterparam gate5=$need5
reset
op

* sums over the units of each width
set units3 = ( a b c )
set units4 = ( a b c d )
set units5 = ( a b c d e )
foreach width 3 4 5
  let gm  = 0
  let gds = 0
  let cgg = 0
  if $width = 3
    set units = ( $units3 )
  end
  if $width = 4
    set units = ( $units4 )
  end
  if $width = 5
    set units = ( $units5 )
  end
  foreach unit $units
    let gm  = gm  + @m.xp{$width}{$unit}.msky130_fd_pr__pfet_01v8[gm]
    let gds = gds + @m.xp{$width}{$unit}.msky130_fd_pr__pfet_01v8[gds]
    let cgg = cgg + @m.xp{$width}{$unit}.msky130_fd_pr__pfet_01v8[cgg]
  end
  let vdsat = abs(@m.xp{$width}a.msky130_fd_pr__pfet_01v8[vdsat])
  let gmro  = gm/gds
  let gmms  = 1000*gm
  let cggpf = 1e12*cgg
  echo "gm_ms_$width = $&gmms"
  echo "gm_ro_$width = $&gmro"
  echo "cgg_pf_$width = $&cggpf"
  echo "vdsat_v_$width = $&vdsat"
end
.endc

.end
