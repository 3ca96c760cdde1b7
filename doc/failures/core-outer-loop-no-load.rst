Outer loop at no load
=====================

The outer loop had 17.9 degrees of margin at no load at the typical corner
(loop broken at vbuf, ``signoff sim signoff/umafvf.toml loop_outer
--corner tt``). The FVF loop inside it is slowest at no load, near
2 MHz, while the amplifier crossed over at 1.4 MHz. Some mismatch samples of
the DC bench oscillated at 1.62 V with no load (1.0 V to 1.6 V).

The amplifier's compensation capacitor was doubled to 14.5 pF, in eight
units that the kit's MIM generator can draw. The outer loop now crosses at
0.66 to 0.82 MHz with at least 57.6 degrees, and start-up became faster
because the output no longer rings.
