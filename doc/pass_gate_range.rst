Pass gate range
===============

The pass device needs its gate lowest at the slow corner with the lowest
input, and highest at the fast corner with no load. The buffer must reach
both. The table below gives, for each corner, the gate voltage that the
output stage needs with vout held at 1.2 V, and the lowest and highest gate
voltage that the buffer drives alone with MC's share of the fold current
forced to zero and to all of IB_LDO. Both come from single-block runs of
``benches/core_block.sp``: ``signoff sim signoff/umafvf.toml core_block
--corner C`` for the sign-off corners and ``make crossings`` for the
crossed ones, on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Corner
     - Needed, 0.1 mA (V)
     - Needed, 10 mA (V)
     - Needed, 20 mA (V)
     - Reached, low (V)
     - Reached, high (V)
     - Margin at 10 mA (mV)
   * - tt, 1.8 V, 27 C
     - 1.187
     - 0.908
     - 0.848
     - 0.242
     - 1.799
     - 666
   * - ss, 1.62 V, -40 C
     - 0.794
     - 0.553
     - 0.501
     - 0.210
     - 1.620
     - 342
   * - ff, 1.98 V, 125 C
     - 1.632
     - 1.326
     - 1.255
     - 0.292
     - 1.814
     - 1034
   * - ss, 1.98 V, -40 C
     - 1.172
     - 0.929
     - 0.878
     - 0.213
     - 1.980
     - 716
   * - ff, 1.62 V, 125 C
     - 1.252
     - 0.946
     - 0.873
     - 0.281
     - 1.485
     - 665

At the slow corner the buffer reaches 0.21 V, 342 mV below the 0.553 V that
10 mA needs. The fold is what makes this possible: without it (M8's drain on
M10's gate) vgp stopped at 0.64 V, see ``failures/core-plain-fvf-range.rst``.
At the fast corner the highest gate voltage (1.81 V) sits 0.18 V above what
0.1 mA needs, so the pass device can be throttled to MC's 40 uA at no load.
