Clamping xref while disabled turns the second stage on
======================================================

While disabled, xref floats up to 0.9 to 1.0 V through the cascode, and the
Miller capacitor holds that level against vbuf at vss. At enable, xref
falls to its operating point (0.54 to 0.68 V) and pulls vbuf down through
the capacitor, to about -0.2 V for 0.2 us.

An NMOS clamp from xref to vss, gated by enb, was tried to remove the dip.
In a raw ngspice run of the control_block testbench at ss, 1.62 V, -40 C,
vbuf then sat at 0.54 V while disabled, against its own clamp. The
reference-side cascode, with its gate at vref, conducted from the
first-stage output into the clamped xref and pulled that node to 0.08 V,
which overcame the small PMOS that holds it at vin and turned the second
stage fully on.

The xref clamp was removed. The dip at enable remains. It forward-biases
the junctions on vbuf (NMOS drains and the n-well of XM6) by 0.2 V at most,
which passes negligible current, and vout settles within 2% in 1.30 us at
most after en.
