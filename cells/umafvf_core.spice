* ==============================================================================
* umafvf_core.spice             FVF loop core: output stage and buffer
* ==============================================================================

.include umafvf_output.spice
.include umafvf_buffer.spice
.include umafvf_zload.spice

.subckt umafvf_core vin vout vctrl vss en enb bias_core

* ------------------------------------------------------------------------------
* Reference and local mirror
* ------------------------------------------------------------------------------
* The bias block sinks about 4 uA from this diode. Its low current density
* leaves every PMOS mirror in the core in saturation with 0.15 V across it,
* which z needs at ff 125 C. A PMOS capacitor to vin keeps the mirror gates
* quiet against the buffer's large swings.
xpref   bias_core bias_core vin  vin  sky130_fd_pr__pfet_01v8     w=16  l=2    nf=4 ad=2.32 as=2.9  pd=20.6 ps=25.8
xpdec   vin       bias_core vin  vin  sky130_fd_pr__pfet_01v8     w=8   l=8    ad=2.32 as=2.32 pd=16.6 ps=16.6
* half the reference, for IB_LDO
xpn     nbias     bias_core vin  vin  sky130_fd_pr__pfet_01v8     w=8   l=2    nf=2 ad=1.16 as=2.32 pd=10.6 ps=21.2
xnref   nbias     nbias     vss  vss  sky130_fd_pr__nfet_01v8     w=8   l=1    nf=2 ad=1.16 as=2.32 pd=10.6 ps=21.2

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xout    vin vout vctrl vfb vgp vss en enb nbias umafvf_output
xbuf    vin vss vout vfb vgp en enb bias_core   umafvf_buffer

.ends umafvf_core
