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
* MC: four LVT units of 5/0.5, the size of M6 in the control block, with the
* bulk on vout so that the shift carries no body effect. Each unit carries
* 10 uA against M6's 4.7 uA; the 60 to 90 mV of VSG difference is part of the
* FVF error that the split pair divides by 50.
xmc1    vfb vctrl vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc2    vfb vctrl vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc3    vfb vctrl vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc4    vfb vctrl vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* IB_LDO: 15 x the 4 uA reference; 20 uA of it returns through the fold, so MC
* carries 40 uA and the pass device never falls below that at no load
xmldo   vfb bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=80 ps=80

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
