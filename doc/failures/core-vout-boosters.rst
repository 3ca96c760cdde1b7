Slew boosters referenced to vout
================================

Two boosters were tried that connect vgp to vout: an NMOS that pulls vgp
toward vout on a droop and a PMOS that pulls it toward vout on an overshoot.
Both conduct backwards when vgp sits on the other side of vout. At ff,
125 C with no load vgp is above vout, and the PMOS booster held the output at
1.44 to 1.8 V in raw ngspice operating points of the core. At 10 mA the typical vgp is below vout, and the NMOS booster
carried 178 uA from vout into vgp, which also made the DC loop gain through
the pass gates negative.

Both were removed. The droop detector now acts through M10's gate, whose
effect does not depend on where vgp sits.
