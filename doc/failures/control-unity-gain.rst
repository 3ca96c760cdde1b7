Outer loop outside its bandwidth window
=======================================

The first sizing (input units of L=8, a tail near 18 uA and a 6 pF Miller
capacitor) gave a unity-gain frequency of 2.50 MHz at tt, 2.54 MHz at
ss_cold and 2.36 MHz at ff_hot, in raw ngspice runs of the control_block
testbench with the loop broken at the vout pin. The window is 1 to 2 MHz.
A later sizing, with a 6.5 pF capacitor and the second stage moved to
L=4, was inside the window but kept only 63.5 degrees of margin at ff_hot.

The ratio of slew to bandwidth is set by the input pair's gm/Id, so the
input units went to L=16, which lowers gm/Id to 7 to 9 and also improves
the split pair's large-signal division. The tail went to 16 units of
0.93 uA and the capacitor to 7 pF.

With 100 fF of MC gate and wiring added to vctrl in the testbench, the
crossing at ss, -40 C with low cap (a raw ngspice deck) then kept 1.97 MHz
and 59.9 degrees with the loop broken at vbuf. The capacitor went to
7.5 pF, which gives 1.84 MHz and 62.5 degrees there at the cost of slew
(1.61 V/us at ss_cold). In ``signoff sim signoff/umafvf.toml
control_block`` ugf_mhz is 1.39, 1.39 and 1.35 and pm_deg is 68.3, 69.7
and 67.0 at tt, ss_cold and ff_hot.

The capacitor was later doubled to 14.5 pF for the outer loop's margin at no
load in the whole regulator (see ``core-outer-loop-no-load.rst``). The same
bench now gives ugf_mhz of 0.69, 0.69 and 0.68 and pm_deg of 83.6, 83.9 and
83.0 at tt, ss_cold and ff_hot, with a slew of 0.85 V/us at ss_cold.
