Late bias start from trapezoidal ringing
========================================

A raw ngspice run of bias_block at ss, 1.98 V, -40 C, high res and cap gave
en_start_us = 4.53, although every node of the block had settled within
0.5 us of the enable edge.

The trapezoidal integrator rang from sample to sample on the ammeter current
(3.76 and 4.03 uA on alternate samples at 25 us), so the test for the last
sample outside the 10% band found one late in the record.

Both bias decks now set Gear integration. The same run then gave
en_start_us = 0.34 with the first sizing.
