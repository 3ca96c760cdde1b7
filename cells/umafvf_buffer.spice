* ==============================================================================
* umafvf_buffer.spice           folded FVF buffer driving the pass gate
* ==============================================================================

.subckt umafvf_buffer vin vss vout vfb vgp en enb bias

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
* bias is the gate of the core's reference diode, 4 uA in W/L 16/2. nbias
* carries 1 uA, vbc 1.5 uA.
xpsrc   z      bias  vin  vin  sky130_fd_pr__pfet_01v8     w=96  l=2    nf=12 ad=13.9  as=15.1  pd=110   ps=120
xpvgp   vgp    bias  vin  vin  sky130_fd_pr__pfet_01v8     w=168 l=2    nf=21 ad=24.4  as=25.5  pd=192   ps=202
xpsh    shunt  bias  vin  vin  sky130_fd_pr__pfet_01v8     w=64  l=2    nf=8  ad=9.28  as=10.4  pd=74.3  ps=83.5
xpn     nbias  bias  vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=2          ad=1.16  as=1.16  pd=8.58  ps=8.58
xpc     vbc    bias  vin  vin  sky130_fd_pr__pfet_01v8     w=6   l=2    nf=2  ad=0.87  as=1.74  pd=8.6   ps=17.2
xnref   nbias  nbias vss  vss  sky130_fd_pr__nfet_01v8     w=4   l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
xnfold  fold   nbias vss  vss  sky130_fd_pr__nfet_01v8     w=192 l=1    nf=24 ad=27.8  as=29    pd=220   ps=230

* Cascode gate: the narrow diode sits about 0.2 V above the cascodes' VGS, so
* vfb and the fold node rest near 0.2 V.
xnbc    vbc    vbc   vss  vss  sky130_fd_pr__nfet_01v8     w=0.5 l=4          ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Fold into z
* ------------------------------------------------------------------------------
* MC's current leaves vfb through xncas, so z falls as vout falls. The cascode
* is wide so that it still passes the fold current with z at 0.15 V, its level
* at ss -40 C and 10 mA.
xncas   z      vbc   vfb  vss  sky130_fd_pr__nfet_01v8     w=40  l=0.5  nf=8  ad=5.8   as=6.96  pd=46.6  ps=53.9

* z load: 15 kohm to an integrating node, and a high-frequency conductance
* that follows the pass current
xzl     vin vss z vfb vgp umafvf_zload

* ------------------------------------------------------------------------------
* Pass gate follower
* ------------------------------------------------------------------------------
* M8's n-well is on z, not on vgp. The forward bias lowers its VSG by 90 mV at
* ss -40 C, so z stays 0.15 V above ground at 10 mA there. The junction is
* forward biased by at most 0.4 V, cold, where it conducts no current.
xm8     fold   z     vgp  z    sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29    as=29    pd=223   ps=223
xnf     shunt  vbc   fold vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5        ad=1.16  as=1.16  pd=8.58  ps=8.58
xm10    vgp    shunt vss  vss  sky130_fd_pr__nfet_01v8     w=160 l=0.15 nf=32 ad=23.2  as=23.2  pd=330   ps=330

* ------------------------------------------------------------------------------
* Class-AB drive of the shunt node
* ------------------------------------------------------------------------------
* Each kick gate is coupled to z by a MIM capacitor and held at the gate
* voltage of its own bias diode through 150 kohm, so the kick devices rest
* at a few uA at every corner and load, whatever z's level. A fall of z
* turns xkp hard on and charges M10's gate; a rise turns xkn on, which
* discharges it, and xkv, which pulls vout down. The coupling acts above
* about 1 MHz (150 kohm with 0.8 to 1.25 pF), so a kick lasts about 100 ns.
* The fvf loop bench cuts the two coupling capacitors from z together with
* M8's gate, since they carry the loop past M8.
* droop kick, 2 uA at rest
xkpb    kpb    nbias vss  vss  sky130_fd_pr__nfet_01v8     w=2   l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58
xkpd    kpb    kpb   vin  vin  sky130_fd_pr__pfet_01v8     w=5   l=0.25       ad=1.45  as=1.45  pd=10.6  ps=10.6
xkpr    kpb    kpg   vss       sky130_fd_pr__res_high_po_0p35 l=140
xkpc    z      kpg             sky130_fd_pr__cap_mim_m3_1  w=25  l=25
xkp     shunt  kpg   vin  vin  sky130_fd_pr__pfet_01v8     w=20  l=0.25 nf=4  ad=2.9   as=3.77  pd=23.2  ps=30.2

* release kicks, four and three diode currents at rest. xkv's rest current
* is drawn from vout and counts in the quiescent current, which holds it at
* 24 um.
xknb    knb    bias  vin  vin  sky130_fd_pr__pfet_01v8     w=2   l=2          ad=0.58  as=0.58  pd=4.58  ps=4.58
xknd    knb    knb   vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=0.25 nf=2  ad=1.16  as=2.32  pd=10.3  ps=20.6
xknr    knb    kng   vss       sky130_fd_pr__res_high_po_0p35 l=140
xknc    z      kng             sky130_fd_pr__cap_mim_m3_1  w=20  l=20
xkn     shunt  kng   vss  vss  sky130_fd_pr__nfet_01v8     w=32  l=0.25 nf=8  ad=4.64  as=5.22  pd=37    ps=41.6
xkv     vout   kng   vss  vss  sky130_fd_pr__nfet_01v8     w=24  l=0.25 nf=6  ad=3.48  as=4.06  pd=27.8  ps=32.4

* Shunt node compensation: 2.9 pF behind 2.1 kohm. Below 20 MHz the capacitor
* sets the buffer loop's crossing at light load; above it the resistor leaves
* the loop gain flat, below one at 10 mA, so that the crossing stays under
* the poles that the drawn wiring adds above 100 MHz.
xrsh    shunt  shcomp vss      sky130_fd_pr__res_high_po_0p35 l=2.0
xcsh1   shcomp vss             sky130_fd_pr__cap_mim_m3_1  w=27  l=27
xcsh2   shcomp vss             sky130_fd_pr__cap_mim_m3_1  w=27  l=27

* M9: 1:10 copy of the 5 mm pass device, 1 mA at 10 mA
xm9     vgp    vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=500 l=0.18 nf=100 ad=72.5 as=72.5  pd=546   ps=546

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
xoffz   z      en    vin  vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42  ps=1.42
xofff   fold   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58
xoffs   shunt  enb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends umafvf_buffer
