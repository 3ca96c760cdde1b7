* extracted_fingers.spice: a hand-written extraction for merge_fingers.test
.subckt fingers vin vout gate vss
X0 vout gate vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X1 vss gate vout vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.5 ps=4.2 w=4 l=1
X2 vout gate vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X3 vout gate vin vin sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5
+ l=0.18
X4 vout gate vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4290m w=4 l=1
X5 vout vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 vin vout vss sky130_fd_pr__res_high_po_0p35 l=35
Cw0 gate vout 1.5e-15
.ends fingers
