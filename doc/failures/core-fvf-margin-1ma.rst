FVF margin at 1 mA at -40 C and 1.98 V, and on the schematic
============================================================

1 Fault
-------

The FVF loop bench ran only at the three sign-off corners and only on the
extracted core, so two views of the margin row were never simulated: the
crossings of input and temperature, and the schematic. Run there, the
margin at 1 mA misses 45 deg at 1.98 V with every kind of transistor at
-40 C, and on the schematic at ff_hot. The figures below come from
``signoff sim signoff/umafvf.toml loop_fvf`` (extracted core, the rows
phase_margin_fvf_*_crossings) and ``signoff sim
signoff/umafvf_schematic.toml loop_fvf`` (schematic) on 2026-12-25, on
the cells of the load-step repair, in degrees at 0, 0.1, 1 and 10 mA.

.. list-table::
   :header-rows: 1

   * - Transistors, input, temperature
     - View
     - 0 mA
     - 0.1 mA
     - 1 mA
     - 10 mA
   * - ff, 1.98 V, -40 C
     - extracted
     - 39.9
     - 50.1
     - 37.2 (29 MHz)
     - 46.7
   * - tt, 1.98 V, -40 C
     - extracted
     - 40.6
     - 50.6
     - 39.8
     - 51.0
   * - ss, 1.98 V, -40 C
     - extracted
     - 46.4
     - 50.5
     - 40.0
     - 53.4
   * - ff, 1.98 V, 125 C (ff_hot)
     - extracted
     - 42.1
     - 48.5
     - 43.5
     - 43.9
   * - ff_hot
     - schematic
     - 47.1
     - 56.6
     - 40.2
     - 41.9
   * - tt, 1.8 V, 27 C
     - schematic
     - 51.3
     - 63.3
     - 45.7
     - 47.7

The bench breaks the loop at z and moves every terminal on z that the loop
drives to the load side of the probe: M8's gate, M8's n-well, which is tied
to z, and the top plates of the two kick coupling capacitors. A run with
M8's well left on the driver side reads 5 to 6 deg more (48.2, 53.9, 48.5
and 50.1 deg at ff_hot, extracted), because the well's transconductance is
then left out of the loop; that run is not a margin of this circuit.

2 Cause
-------

At 1 mA the FVF loop crosses unity at 25 to 30 MHz, near the pass gate's
pole and the fold's second pole, and the crossover rises with the
transistors' gain at -40 C and 1.98 V. The 5.4 pF on vref, which holds the
reference pin against the output's edge coupled through the 49-unit input
pair, costs 3 to 4 deg there: with those capacitors removed the margin at
1 mA reads 40.7 deg at ff, -40 C, 1.98 V and 44.1 deg on the schematic at
ff_hot, while the margin at no load falls by 5 to 8 deg at every corner
(31.6 deg at ff, -40 C, 1.98 V). So the reference capacitance is one cause,
not the whole of it.
