Control amplifier overshoots while slewing up
=============================================

In an earlier sizing (tail of 12 units, 8 pF Miller capacitor, input units
of L=8) the enable transient of the control_block testbench, run as raw
ngspice decks with the signoff header, drove vbuf to 1.56 V and the core
stand-in's vout to 1.42 V at tt, 0.9 us after en rose. The slew figure
read 0.87 V/us at tt, 1.43 at ss_cold and 1.14 at ff_hot, because the edge
was a run-away rather than a slew.

The Miller capacitor returns to xref, the source of the reference-side
cascode. While vbuf rises, the split side of the pair is off, so the mirror
gives the first-stage output no current. Once the capacitor current exceeds
the reference-side current, xref rises, the cascode cuts off and the
first-stage output is left floating low. The second stage then stays fully
on and vbuf runs past its target until the split side turns on.

Each side of the pair now sinks one extra unit (XMFLOOR_REF and
XMFLOOR_SPLIT). The mirror copies the split side's unit into the
first-stage output, which is pulled up whenever the cascode cuts off. With
the same sizing the overshoot was gone and the slew read 1.74, 1.50 and
1.94 V/us. In ``signoff sim signoff/umafvf.toml control_block`` the final
sizing gives slew_v_per_us = 2.17 at tt, 1.61 at ss_cold and 2.52 at
ff_hot, and vout settles within 2% in 1.20 to 1.30 us after en.
