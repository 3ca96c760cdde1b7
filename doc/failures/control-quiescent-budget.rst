Control block over its current budget
=====================================

The first sizing copied the 4 uA reference into the NMOS bias diode with
a PMOS of W=2 L=2 next to the W=4 L=2 reference, and used a tail of 16
units. An operating point in a raw ngspice run of the control_block
testbench gave 36.5 uA from vin at tt (36.7 at ss_cold, 36.3 at ff_hot),
against the block's 35 uA. The copy carried 2.34 uA instead of 2 uA
because of the narrow device's width shift, and every NMOS current was 17%
high with it. A W=1 copy did worse (1.48 uA instead of 1, 37.8 uA in all).

The copy (XMFEED) is now W=4 L=4, a half of the reference in L at the
reference's own width. It carries 1.87 uA at all three corners, so each
NMOS unit is 0.93 uA. The units were shared out again (tail 16, one floor
unit a side, second stage nine). From the transient in ``signoff sim
signoff/umafvf.toml control_block``, iq_ua is 30.8 at tt, 31.1 at ss_cold
and 31.1 at ff_hot.
