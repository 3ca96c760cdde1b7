* ==============================================================================
* umafvf_core.spice             FVF loop core: output stage and buffer
* ==============================================================================

.include umafvf_output.spice
.include umafvf_buffer.spice

.subckt umafvf_core vin vout vctrl vss en enb bias_core

* ------------------------------------------------------------------------------
* Reference and local mirror
* ------------------------------------------------------------------------------
* The bias block sinks about 4 uA from this diode; a PMOS capacitor to vin
* keeps the mirror gates quiet against the buffer's large swings.
xpref   bias_core bias_core vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdec   vin       bias_core vin  vin  sky130_fd_pr__pfet_01v8     w=8   l=8    ad=2.32 as=2.32 pd=16.6 ps=16.6
xpn     nbias     bias_core vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref   nbias     nbias     vss  vss  sky130_fd_pr__nfet_01v8     w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xout    vin vout vctrl vfb vgp vss en enb nbias umafvf_output
xbuf    vin vss vout vfb vgp en enb bias_core   umafvf_buffer

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_vgp  vgp   vss 150f
cw_vfb  vfb   vss 20f
cw_nb   nbias vss 10f

.ends umafvf_core
