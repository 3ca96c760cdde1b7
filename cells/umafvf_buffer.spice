* ==============================================================================
* umafvf_buffer.spice           folded FVF buffer driving the pass gate
* ==============================================================================

.subckt umafvf_buffer vin vss vout vfb vgp en enb bias

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
* bias is the gate of the core's reference diode, 4 uA in W/L 4/2
xpcas   z      bias  vin  vin  sky130_fd_pr__pfet_01v8     w=20  l=2    nf=5  ad=5.8   as=5.8   pd=25.8  ps=25.8
xpvgp   vgp    bias  vin  vin  sky130_fd_pr__pfet_01v8     w=20  l=2    nf=5  ad=5.8   as=5.8   pd=25.8  ps=25.8
xpsh    shunt  bias  vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=2          ad=1.16  as=1.16  pd=8.58  ps=8.58
xpn     nbias  bias  vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=2          ad=1.16  as=1.16  pd=8.58  ps=8.58
xpc     vbc    bias  vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=2          ad=1.16  as=1.16  pd=8.58  ps=8.58
xnref   nbias  nbias vss  vss  sky130_fd_pr__nfet_01v8     w=4   l=1          ad=1.16  as=1.16  pd=8.58  ps=8.58
xnfold  fold   nbias vss  vss  sky130_fd_pr__nfet_01v8     w=16  l=1    nf=4  ad=4.64  as=4.64  pd=20.6  ps=20.6

* Cascode gate: the narrow diode sits about 0.2 V above the cascodes' VGS, so
* vfb and the fold node rest near 0.2 V.
xnbc    vbc    vbc   vss  vss  sky130_fd_pr__nfet_01v8     w=1   l=4          ad=0.29  as=0.29  pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Fold into z
* ------------------------------------------------------------------------------
* MC's current leaves vfb through xncas, so z falls as vout falls. z is high
* impedance at DC, which lets it reach 0.08 V at ss -40 C and 1.9 V at ff
* 125 C. Above 1 MHz the lag network makes it 3 kohm, which sets the FVF gain.
xncas   z      vbc   vfb  vss  sky130_fd_pr__nfet_01v8     w=10  l=0.5  nf=2  ad=1.45  as=2.9   pd=11.6  ps=23.2
xrlag   z      zlag  vss       sky130_fd_pr__res_high_po_0p35 l=3
xclag01 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag02 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag03 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag04 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag05 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag06 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag07 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag08 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag09 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag10 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag11 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag12 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag13 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag14 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag15 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag16 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag17 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag18 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag19 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag20 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag21 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag22 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag23 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag24 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag25 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag26 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag27 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xclag28 zlag   vin             sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ------------------------------------------------------------------------------
* Pass gate follower
* ------------------------------------------------------------------------------
* M8 is wide and carries 12 uA (fold sink less shunt source), so its VSG stays
* at 0.47 V at ss -40 C and z can sit 80 mV above ground at 10 mA. The fold
* sink must stay above M8's 4 uA of leakage at 125 C, or M10 never turns off.
xm8     fold   z     vgp  vgp  sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=20 ad=29    as=29    pd=223   ps=223
xnf     shunt  vbc   fold vss  sky130_fd_pr__nfet_01v8     w=4   l=0.5        ad=1.16  as=1.16  pd=8.58  ps=8.58

* M10 sinks M9's current, up to 520 uA at 10 mA; its gate node can rise to
* 0.8 V at ss -40 C because the fold lifts it clear of vgp.
xm10    vgp    shunt vss  vss  sky130_fd_pr__nfet_01v8     w=160 l=0.15 nf=32 ad=23.2  as=23.2  pd=330   ps=330

* Droop booster: the fold node rests at 0.2 V with this device off, and rises
* when M8 surges, so it pulls vgp down only on a fast droop.
xm10b   vgp    fold  vss  vss  sky130_fd_pr__nfet_01v8     w=80  l=0.15 nf=16 ad=11.6  as=11.6  pd=165   ps=165

* Miller network of the buffer's own loop: 5 pF (three MIM units) with 3 kohm
xrm     vgp    miller vss      sky130_fd_pr__res_high_po_0p35 l=3
xcm1    miller shunt           sky130_fd_pr__cap_mim_m3_1  w=28.7 l=28.7
xcm2    miller shunt           sky130_fd_pr__cap_mim_m3_1  w=28.7 l=28.7
xcm3    miller shunt           sky130_fd_pr__cap_mim_m3_1  w=28.7 l=28.7
xcsh    shunt  vss             sky130_fd_pr__cap_mim_m3_1  w=7    l=7

* M9: 1:20 copy of the 5 mm pass device, so vgp's conductance grows with load
xm9     vgp    vgp   vin  vin  sky130_fd_pr__pfet_01v8     w=250 l=0.18 nf=50 ad=36.3  as=36.3  pd=273   ps=273

* ------------------------------------------------------------------------------
* Droop detector
* ------------------------------------------------------------------------------
* xndd is a common-gate device on vout whose gate sits one replica VGS above
* vout through a 200 ns filter, so it carries about 0.25 uA at rest. A fast
* droop of vout raises its VGS, and the surge is mirrored ten times into M10's
* gate, which pulls vgp down whether it sits above or below vout. The Miller
* capacitor couples this push onto vgp in the helpful direction.
xpdr    drraw   bias   vin  vin  sky130_fd_pr__pfet_01v8     w=1    l=8           ad=0.29  as=0.29  pd=2.58  ps=2.58
xndr    drraw   drraw  vout vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15        ad=0.12  as=0.12  pd=1.42  ps=1.42
xrdr    drraw   drgate vss       sky130_fd_pr__res_high_po_0p35 l=200
xcdr    drgate  vss              sky130_fd_pr__cap_mim_m3_1  w=22   l=22
xndd    drsense drgate vout vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15        ad=0.12  as=0.12  pd=1.42  ps=1.42
xpdd    drsense drsense vin vin  sky130_fd_pr__pfet_01v8     w=1    l=0.5         ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdm    shunt   drsense vin vin  sky130_fd_pr__pfet_01v8     w=40   l=0.5  nf=4   ad=1.45  as=2.9   pd=11.6  ps=23.2

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
* With the bias off, z and the fold node float and M8 can lift the booster
* gate, which then holds vgp low against the gate pull-up in the output stage.
* z is tied to vin and both shunt gates to vss.
xoffz   z      en    vin  vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42  ps=1.42
xofff   fold   enb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58
xoffs   shunt  enb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58
xoffd   drsense en   vin  vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15       ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends umafvf_buffer
