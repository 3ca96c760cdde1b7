Pass gate range
===============

The pass device needs its gate lowest at the slow corner with the lowest
input, and highest at the fast corner with no load. The buffer must reach
both. The table below gives, for each sign-off corner, the gate voltage that
the output stage needs with vout held at 1.2 V, and the lowest and highest
gate voltage that the whole core drives with vout held at 1.2 V and vctrl at
the input (MC off, all of IB_LDO folded out of z) and at ground (MC carrying
all of it). The figures come from ``signoff sim signoff/umafvf.toml
gate_range --corner C`` (``benches/gate_range.sp``) on 2026-12-25, on the merged extraction
of the drawn core.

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
     - 1.193
     - 0.908
     - 0.849
     - 0.655
     - 1.800
     - 253
   * - ss, 1.62 V, -40 C
     - 0.795
     - 0.553
     - 0.501
     - 0.490
     - 1.620
     - 62
   * - ff, 1.98 V, 125 C
     - 1.646
     - 1.327
     - 1.255
     - 0.938
     - 1.892
     - 389

At the slow corner the core reaches 0.490 V, 62 mV below the 0.553 V that
10 mA needs, and 11 mV above what 20 mA would need. The fold makes this
possible: without it (M8's drain on M10's gate) vgp stopped at 0.64 V, see
``failures/core-plain-fvf-range.rst``. z's floor, which M8's well on z lifts
by about 90 mV, sets the lowest gate voltage. At the fast corner the
highest gate voltage sits 0.25 V above what 0.1 mA needs, so the pass
device can be throttled at no load.
