* ==============================================================================
* umafvf_zload.spice            load of the FVF gain node z
* ==============================================================================

.subckt umafvf_zload vin vss z vfb vgp

* ------------------------------------------------------------------------------
* Resistance and integrator
* ------------------------------------------------------------------------------
* rz sets the FVF gain (gm of MC times 15 kohm, about 4). Its far end zref is
* held by 15 pF, which integrates the current in rz, so MC returns to its
* rest current and z is free to sit anywhere at DC. The integrator's zero
* sits near 0.7 MHz, below the 3 MHz crossing at no load.
xrz     z      zref  vss       sky130_fd_pr__res_high_po_0p35 l=14
xcref1  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcref2  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcref3  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcref4  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcref5  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcref6  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcref7  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcref8  zref   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ------------------------------------------------------------------------------
* High-frequency return
* ------------------------------------------------------------------------------
* The pairs below load z only above about 10 MHz, through 4.4 pF on zhf. A
* conductance returned to zref would hold z to the slow integrator during a
* load step; returned to zhf it costs only the charge of this capacitor.
xchf1   zhf    vin             sky130_fd_pr__cap_mim_m3_1  w=27  l=27
xchf2   zhf    vin             sky130_fd_pr__cap_mim_m3_1  w=27  l=27
xchf3   zhf    vin             sky130_fd_pr__cap_mim_m3_1  w=27  l=27

* ------------------------------------------------------------------------------
* Pass current sense
* ------------------------------------------------------------------------------
* Every copy is a narrow copy of the pass device on vgp itself (a quarter of
* the current, so the loop is damped from the first nanoseconds of a rising
* load) beside a slow part, 3.6 um on a 100 ns copy of the gate in series
* with four times that width on vgp. The slow part arrives 100 ns after a
* rising load and leaves at once on a falling one. At 10 mA each copy
* carries about 10 uA at tt.
xrf     vgp    vgpf  vss       sky130_fd_pr__res_high_po_0p35 l=100
xcf     vgpf   vin             sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* ------------------------------------------------------------------------------
* Load conductance, NMOS pair
* ------------------------------------------------------------------------------
* Two LVT devices in series between z and zhf, each gated one diode drop
* above its own end by a diode that carries the copy current, so their
* current is limited to eight copy currents whichever way z moves. The pair
* runs out of headroom when z is above about 1.5 V, at ff 125 C.
xcaf    ga     vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=0.9  l=0.18       ad=0.261 as=0.261 pd=2.38  ps=2.38
xcaw    xcam   vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=21.6 l=0.18       ad=6.26  as=6.26  pd=43.8  ps=43.8
xcas    ga     vgpf  xcam vin  sky130_fd_pr__pfet_01v8     w=5.4  l=0.18       ad=1.57  as=1.57  pd=11.4  ps=11.4
xcbf    gb     vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=0.9  l=0.18       ad=0.261 as=0.261 pd=2.38  ps=2.38
xcbw    xcbm   vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=21.6 l=0.18       ad=6.26  as=6.26  pd=43.8  ps=43.8
xcbs    gb     vgpf  xcbm vin  sky130_fd_pr__pfet_01v8     w=5.4  l=0.18       ad=1.57  as=1.57  pd=11.4  ps=11.4
xda     ga     ga    z    vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5        ad=2.9   as=2.9   pd=20.6  ps=20.6
xdb     gb     gb    zhf  vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5        ad=2.9   as=2.9   pd=20.6  ps=20.6
xea     z      ga    zmid vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  nf=4  ad=11.6  as=17.4  pd=46.3  ps=69.5
xeb     zmid   gb    zhf  vss  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.5  nf=4  ad=11.6  as=17.4  pd=46.3  ps=69.5

* The two diode currents enter z and leave through the fold. A matched copy
* sinks them, and the half copy of the PMOS pair's reference, at vfb, so
* MC's rest current does not move with load.
xccf    sd     vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=0.9  l=0.18       ad=0.261 as=0.261 pd=2.38  ps=2.38
xccw    xccm   vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=21.6 l=0.18       ad=6.26  as=6.26  pd=43.8  ps=43.8
xccs    sd     vgpf  xccm vin  sky130_fd_pr__pfet_01v8     w=5.4  l=0.18       ad=1.57  as=1.57  pd=11.4  ps=11.4
xsd     sd     sd    vss  vss  sky130_fd_pr__nfet_01v8     w=10   l=0.5  nf=2  ad=1.45  as=2.9   pd=11.6  ps=23.2
xsk     vfb    sd    vss  vss  sky130_fd_pr__nfet_01v8     w=25   l=0.5  nf=5  ad=3.62  as=4.35  pd=29    ps=33.6

* ------------------------------------------------------------------------------
* Load conductance, PMOS pair
* ------------------------------------------------------------------------------
* The same structure turned over, for z above about 0.8 V, at half the copy
* current. Each LVT device sits in the n-well of its own end. The diode
* currents are sunk into vfb, referenced to vfb, rather than to vss. A copy
* returned into z kept flowing when the pair starved at ss -40 C (z below
* 0.5 V) and took 6 uA of z's pull-down there; sunk into vfb they return
* exactly what the diodes carry.
xcpf    spn    vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=0.45 l=0.18       ad=0.131 as=0.131 pd=1.48  ps=1.48
xcpw    xcpm   vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=10.8 l=0.18       ad=3.13  as=3.13  pd=22.2  ps=22.2
xcps    spn    vgpf  xcpm vin  sky130_fd_pr__pfet_01v8     w=2.7  l=0.18       ad=0.783 as=0.783 pd=5.98  ps=5.98
xnpd    spn    spn   vfb  vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
xnsa    gpa    spn   vfb  vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
xnsb    gpb    spn   vfb  vss  sky130_fd_pr__nfet_01v8     w=4    l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
* The diodes are narrow so that they stay saturated at ff 125 C, where the
* LVT threshold falls to about 40 mV. At 10 um they sat 10 mV across at light
* load and tripled the pair's conductance there, which lagged z at the
* no-load crossover. The pair devices are 16 diode widths.
xpda    gpa    gpa   z    z    sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.35       ad=0.725 as=0.725 pd=5.58  ps=5.58
xpdb    gpb    gpb   zhf  zhf  sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.35       ad=0.725 as=0.725 pd=5.58  ps=5.58
xpea    z      gpa   zmp  z    sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=2  ad=5.8   as=11.6  pd=22.9  ps=45.8
xpeb    zmp    gpb   zhf  zhf  sky130_fd_pr__pfet_01v8_lvt w=40   l=0.35 nf=2  ad=5.8   as=11.6  pd=22.9  ps=45.8

.ends umafvf_zload
