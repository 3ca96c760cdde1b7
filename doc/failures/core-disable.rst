Output driven while disabled
============================

With EN low the output sat at the input, 1.8 V in
``signoff sim signoff/umafvf.toml startup --corner tt`` (disabled_mv). The
bias was off, so z and the fold node floated. M8 lifted the booster gate,
and M10b held vgp at 0.8 V against the small gate pull-up.

z is now tied to vin, and the fold node and M10's gate are tied to vss, while
disabled. A second case then showed at ff, 125 C: during the 10 us input
ramp with EN low the output rose to 324 mV, because enb only rises with vin
and the clamps are weak at 0.7 V of supply. The gate pull-up (20 um) and the
output pull-down (10/0.5 um) were enlarged, and the peak is now 57 mV.
