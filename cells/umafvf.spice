* ==============================================================================
* umafvf.spice                  umafvf regulator, top level
* ==============================================================================
* The leaf blocks are supplied by the simulator set-up (signoff), so this file
* holds only their instances and the estimated wiring between them.

.subckt umafvf vin vout vref en vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias    vin vss en enb bias_control bias_core       umafvf_bias
xcontrol vin vss vref vout vctrl en enb bias_control umafvf_control
xcore    vin vout vctrl vss en enb bias_core         umafvf_core
xcap     vout vss                                    umafvf_cap

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Plain capacitors, removed block by block as the blocks are drawn.
cw_vout         vout          vss  200f
cw_vctrl        vctrl         vss  20f
cw_vref         vref          vss  20f
cw_en           en            vss  10f
cw_enb          enb           vss  20f
cw_bias_control bias_control  vss  15f
cw_bias_core    bias_core     vss  15f

.ends umafvf
