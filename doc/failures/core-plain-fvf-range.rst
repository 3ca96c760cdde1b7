Plain FVF buffer out of range at the slow corner
================================================

A buffer with M8's drain driving M10's gate directly (no fold) regulated at
the typical and fast corners in raw ngspice operating points of the core
(ideal bias and outer-loop stand-in), but lost regulation at ss, -40 C, 1.62 V from
5 mA upward: vgp stopped at 0.64 V where 10 mA needs 0.55 V. M8's drain
cannot rise above vgp, and M10 needs more gate voltage than that to sink the
M9 current at -40 C, even as an LVT device.

The fold was kept: M8's current is folded through a cascode into M10's
gate, whose load is referenced to vin, so the gate can rise to 0.8 V while
vgp sits at 0.55 V. The slow-corner row regulation_slow holds this case.
