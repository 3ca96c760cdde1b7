* ==============================================================================
* umafvf_control.spice          control voltage generator with split input pair
* ==============================================================================

.subckt umafvf_control vin vss vref vout vctrl en enb bias_control

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Every NMOS sink is a whole number of W=1 L=4 units mirrored from nbias,
* about 0.93 uA a unit at tt with 4 uA in the reference.
* reference diode, the bias block sinks 4 uA
XMREF         bias_control bias_control vin          vin   sky130_fd_pr__pfet_01v8       W=4      L=2          ad=1.16   as=1.16   pd=8.58   ps=8.58
* Half the reference. L=4 holds the ratio at 0.47 in every corner, where W=2
* gave 0.58 from its narrow-width shift.
XMFEED        nbias        bias_control vin          vin   sky130_fd_pr__pfet_01v8       W=4      L=4          ad=1.16   as=1.16   pd=8.58   ps=8.58
* two units
XMNBIAS       nbias        nbias        vss          vss   sky130_fd_pr__nfet_01v8       W=2      L=4    nf=2  ad=0.29   as=0.58   pd=2.58   ps=5.16

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* A unit of W=0.5 L=16 at 0.15 uA sits in moderate inversion (gm/Id of 7 to
* 9), so a 60 mV step between vbuf and vout moves vout by 1.3 mV rather than
* the 3 mV of a weak-inversion unit. The weights are fingers of one unit.
* sixteen units, 15 uA for 1.6 V/us on vbuf at ss cold
XMTAIL        tail         nbias        vss          vss   sky130_fd_pr__nfet_01v8       W=16     L=4    nf=16 ad=2.32   as=2.61   pd=20.64  ps=23.22
* reference side, weight N+1 = 50
XMIN_REF      xref         vref         tail         vss   sky130_fd_pr__nfet_01v8       W=25     L=16   nf=50 ad=3.625  as=3.77   pd=39.5   ps=41.08
* split side, weight N = 49 from the output
XMIN_OUT      xsplit       vout         tail         vss   sky130_fd_pr__nfet_01v8       W=24.5   L=16   nf=49 ad=3.625  as=3.625  pd=39.5   ps=39.5
* split side, weight 1 from the amplifier's own output
XMIN_BUF      xsplit       vbuf         tail         vss   sky130_fd_pr__nfet_01v8       W=0.5    L=16   nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* Each side also sinks one unit of its own. While vbuf slews up, the split
* side is off and the reference-side cascode can cut off. The floor unit,
* copied by the mirror, then pulls the first-stage output up and stops the
* second stage from driving vbuf past its target.
XMFLOOR_REF   xref         nbias        vss          vss   sky130_fd_pr__nfet_01v8       W=1      L=4          ad=0.29   as=0.29   pd=2.58   ps=2.58
XMFLOOR_SPLIT xsplit       nbias        vss          vss   sky130_fd_pr__nfet_01v8       W=1      L=4          ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Cascodes and load mirror
* ------------------------------------------------------------------------------
* The cascode gates sit at vref, so the pair's drains track its sources over
* the corners (0.21 V of VDS at ss cold, 0.27 V at ff hot) at no bias cost.
* LVT, wide, in weak inversion for the smallest VGS
XMCAS_REF     first        vref         xref         vss   sky130_fd_pr__nfet_01v8_lvt   W=20     L=1    nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74
XMCAS_SPLIT   diode        vref         xsplit       vss   sky130_fd_pr__nfet_01v8_lvt   W=20     L=1    nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74
* LVT so that the pair stays saturated at 1.62 V. The 64 um2 of each keeps
* the mirror's share of the offset near 1 mV sigma.
XMLOAD_DIODE  diode        diode        vin          vin   sky130_fd_pr__pfet_01v8_lvt   W=16     L=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
XMLOAD_OUT    first        diode        vin          vin   sky130_fd_pr__pfet_01v8_lvt   W=16     L=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74

* ------------------------------------------------------------------------------
* Second stage and compensation
* ------------------------------------------------------------------------------
* copy of a load device at the same current, so first equals diode at balance
XMSTAGE2      vbuf         first        vin          vin   sky130_fd_pr__pfet_01v8_lvt   W=16     L=4    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74
* four units. With the five of the M6 sink the stage carries nine, the
* current of a load device.
XMSINK2       vbuf         nbias        vss          vss   sky130_fd_pr__nfet_01v8       W=4      L=4    nf=4  ad=0.58   as=0.87   pd=5.16   ps=7.74

* The Miller capacitor returns to the cascode source, a node held to vss,
* not to the second-stage gate. Returned to the gate it would make vbuf
* follow vin above the dominant pole.
* 14.5 pF in eight units of 30 x 30 um, for about 0.7 MHz of unity gain: the
* FVF loop inside the outer loop is slowest at no load, near 2 MHz
XCC1          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCC2          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCC3          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCC4          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCC5          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCC6          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCC7          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCC8          vbuf         xref                            sky130_fd_pr__cap_mim_m3_1    W=30     L=30

* ------------------------------------------------------------------------------
* Level shifter
* ------------------------------------------------------------------------------
* One unit of MC, at close to the 5 uA of each MC unit. The bulk is tied to
* the source, as MC's is, so both shifts are free of body effect and of vin.
XM6           vctrl        vctrl        vbuf         vbuf  sky130_fd_pr__pfet_01v8_lvt   W=5      L=0.5        ad=1.45   as=1.45   pd=10.58  ps=10.58
* five units, 4.7 uA at tt
XMSINK6       vctrl        nbias        vss          vss   sky130_fd_pr__nfet_01v8       W=5      L=4    nf=5  ad=0.87   as=0.87   pd=7.74   ps=7.74
* 1 pF keeps MC's gate coupling off vctrl and puts the shifter pole at 8 MHz
XCCTRL        vctrl        vss                             sky130_fd_pr__cap_mim_m3_1    W=22.4   L=22.4

* ------------------------------------------------------------------------------
* Reference filter
* ------------------------------------------------------------------------------
* The output's edge reaches vref through the 49-unit input pair, and the
* pin's 10 kohm let it dip 45 mV in a load step. 5.4 pF holds it to a few mV.
XCVREF1       vref         vss                             sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCVREF2       vref         vss                             sky130_fd_pr__cap_mim_m3_1    W=30     L=30
XCVREF3       vref         vss                             sky130_fd_pr__cap_mim_m3_1    W=30     L=30

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
* bias off, minimum switches since the nodes carry no current while disabled
XMOFF_BIAS    bias_control en           vin          vin   sky130_fd_pr__pfet_01v8       W=0.42   L=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMOFF_NBIAS   nbias        enb          vss          vss   sky130_fd_pr__nfet_01v8       W=0.42   L=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* second stage off, so the vbuf clamp does not fight it
XMOFF_FIRST   first        en           vin          vin   sky130_fd_pr__pfet_01v8       W=0.42   L=0.5        ad=0.1218 as=0.1218 pd=1.42   ps=1.42
* clamps, L=0.5 for low leakage while enabled
XMCLAMP_VBUF  vbuf         enb          vss          vss   sky130_fd_pr__nfet_01v8       W=1      L=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58
XMCLAMP_VCTRL vctrl        enb          vss          vss   sky130_fd_pr__nfet_01v8       W=1      L=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* xref also carries the bottom plate of XCC, 3750 um2 of metal 3
cw_xref       xref         vss          120f
cw_first      first        vss          10f
cw_vbuf       vbuf         vss          10f

.ends umafvf_control
