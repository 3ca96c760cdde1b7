* ==============================================================================
* umafvf_output.spice           FVF output stage and output disable
* ==============================================================================

.subckt umafvf_output vin vout vctrl vfb vgp vss en enb bias

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------
* 5 mm at L = 0.18: VSG 1.07 V for 10 mA at ss -40 C, and 1.5 uA of leakage at
* ff 125 C with the gate at vin. Five instances because one device of nf = 1000
* has no valid model bin.
xmpass1 vout vgp vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xmpass2 vout vgp vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xmpass3 vout vgp vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xmpass4 vout vgp vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058
xmpass5 vout vgp vin vin sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=200 ad=290 as=290 pd=2058 ps=2058

* ------------------------------------------------------------------------------
* Control transistor and its sink
* ------------------------------------------------------------------------------
* MC: three LVT units of 5/0.5, the size of M6 in the control block, with the
* bulk on vout. At about 10 uA a unit they run at gm/Id of 7 to 11, so MC's
* rest current moves z by more than 0.31 V through the 15 kohm z resistor.
xmc1    vfb vctrl vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc2    vfb vctrl vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc3    vfb vctrl vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* IB_LDO: 28 x the 2 uA mirror reference, 56 uA. The fold returns about
* 20 uA of it, so MC rests at 35 uA. Weak inversion keeps it in saturation
* down to vfb = 0.1 V, which the slow corner reaches at 10 mA.
xmldo   vfb bias vss vss sky130_fd_pr__nfet_01v8 w=224 l=1 nf=28 ad=32.5 as=33.6 pd=257 ps=267

* Feedforward from vout to the fold: 1 pF into the low-impedance node vfb
* moves z with the rate of change of vout. It puts a zero near 50 MHz in the
* FVF loop, which adds about 10 degrees at 10 mA, and gives z up to 100 uA
* of extra pull in the fast part of a load edge.
xcff    vout   vfb             sky130_fd_pr__cap_mim_m3_1  w=22  l=22

* Overflow sink: off at rest (vfb at 0.1 to 0.35 V). When vout overshoots
* with no load, MC's current exceeds IB_LDO and vfb rises; this diode then
* lets MC pull the output down. Without it the output, bled by IB_LDO alone,
* fell into a relaxation cycle with the outer loop after enable at no load.
xmsink  vfb    vfb   vss  vss  sky130_fd_pr__nfet_01v8     w=20  l=0.5  nf=4  ad=2.9   as=3.48  pd=23.2  ps=26.9

* ------------------------------------------------------------------------------
* Disable
* ------------------------------------------------------------------------------
* While the input ramps with EN low, enb rises only with vin, so the clamps
* are weak just when the pass device starts to conduct. The gate pull-up and
* the output pull-down are sized for that: at ff 125 C the output stays below
* 0.1 V through a 10 us ramp.
xmgoff  vgp en vin vin sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=23 ps=34.5
xmdis   vout enb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2

.ends umafvf_output
