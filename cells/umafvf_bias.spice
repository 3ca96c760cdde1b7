* ==============================================================================
* umafvf_bias.spice             beta-multiplier bias, start-up and enable
* ==============================================================================

.subckt umafvf_bias vin vss en enb bias_control bias_core

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
* pull-up, a few ns into 60 fF of clamp gates
xinv_p    enb  en   vin  vin  sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* pull-down, half the pull-up for a centred threshold
xinv_n    enb  en   vss  vss  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* unit diode, 1.3 uA at tt in moderate inversion, L=4 for output resistance
xn1       ng   ng   vss  vss  sky130_fd_pr__nfet_01v8 W=8    L=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
* eight units, the multiplier ratio
xn2       pg   ng   nr   vss  sky130_fd_pr__nfet_01v8 W=64   L=4    nf=8   ad=9.28  as=11.6  pd=66.32 ps=82.9
* 1:1 mirror, L=4 for line rejection
xp1       ng   pg   vin  vin  sky130_fd_pr__pfet_01v8 W=8    L=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
* diode of the ratio branch, VSG 1.25 V at ss cold
xp2       pg   pg   vin  vin  sky130_fd_pr__pfet_01v8 W=8    L=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
* 60 kohm at tt
xr1       nr   vss  vss       sky130_fd_pr__res_high_po_0p35 L=59.4

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* Sense is pulled to vin while ng is idle and turns on both injectors. Once the
* loop runs, xs_sense holds sense within 25 mV of vss and shuts them off.
* pull-up stack, 0.16 to 0.41 uA
xs_up1    su   enb  vin  vin  sky130_fd_pr__pfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
xs_up2    sense enb su   vin  sky130_fd_pr__pfet_01v8 W=0.42 L=20   ad=0.122 as=0.122 pd=1.42  ps=1.42
* detector, twice the unit diode's W/L
xs_sense  sense ng  vss  vss  sky130_fd_pr__nfet_01v8 W=4    L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
* injector into the diode
xs_inject vin  sense ng   vss  sky130_fd_pr__nfet_01v8 W=1    L=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
* Pull pg to vss rather than into ng, because a pg-to-ng injector stalls at
* 1.62 V cold with both diodes stacked across vin.
xs_pull   pg   sense vss vss  sky130_fd_pr__nfet_01v8 W=0.42 L=1    ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Disable clamps
* ------------------------------------------------------------------------------
* minimum switches, the nodes carry no current while disabled
xclamp_ng    ng    enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_sense sense enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_pg    pg    en  vin vin sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------
* three units each, 3.8 uA at tt
xout_control bias_control ng vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xout_core    bias_core    ng vss vss sky130_fd_pr__nfet_01v8 W=24 L=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_ng     ng   vss  20f
cw_pg     pg   vss  10f

.ends umafvf_bias
