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

At 1 mA the FVF loop crosses unity at 23 to 29 MHz (ugf_mhz_1ma of the
loop_fvf bench in the CI run of 2026-12-25: 23.0 MHz at ff_hot, 29.3 MHz at
ff, -40 C, 1.98 V), and the crossover rises with the transistors' gain at
-40 C and 1.98 V. The 5.4 pF on vref, which holds the
reference pin against the output's edge coupled through the 49-unit input
pair, costs 2.5 to 4.2 deg there: with those capacitors removed the margin at
1 mA reads 40.7 deg at ff, -40 C, 1.98 V and 44.1 deg on the schematic at
ff_hot, while the margin at no load falls by 4.7 to 8.3 deg at every corner
(31.6 deg at ff, -40 C, 1.98 V). So the reference capacitance is one cause,
not the whole of it.

At 1 mA the loop crosses unity where its phase falls fastest: on the
extracted core at ff, -40 C, 1.98 V the return ratio in the bench's
loop_1ma.txt goes from -127 deg at 21 MHz to -144 deg at 30 MHz and
-161 deg at 42 MHz. A run of the bench's deck with the voltage probe alone
and the inner nodes saved (not a sign-off bench) puts about 37 deg of the
lag at 30 MHz between vout and z, in the z node and the fold cascode,
whose gate node vbc is held only by a 0.5 um diode, and about 16 deg in
the buffer from z to the pass gate. The extracted netlist gives the pass
gate 0.98 pF of wiring capacitance. At 1.62 V the transistors' gain is
lower: the crossover falls to 24.2 MHz and the margin is 48.0 deg (the
same CI run).

3 Attempts
----------

Each variant was run on a copy of the project with its cells, and where
marked drawn, with the layout script changed to match and the core
redrawn and re-extracted. Margins come from ``signoff sim`` of the
loop_fvf bench on 2026-12-25, with a configuration holding the sign-off
corners and, at 1.98 V, ff, tt and ss at -40 C and tt at 125 C, res and cap
following the transistors. "ff cold" stands for ff, -40 C, 1.98 V and
"tt cold" for tt, -40 C, 1.98 V. The three columns of margins are at 1 mA:
ff cold extracted (37.2 deg now), ff_hot extracted (43.5 deg) and ff_hot
schematic (40.2 deg). Load steps come from ``signoff sim`` of the
load_step bench on the same copies.

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 8 26 24

   * - Variant
     - ff cold
     - ff_hot
     - schematic
     - Other figures
     - Outcome
   * - The 5.4 pF on vref removed
     - 40.7
     - 47.7
     - 44.1
     - No load: 31.6 deg at ff cold, 37.0 at ff_hot, 39.4 at ss_cold
     - Left out: the no-load miss worsens by more than a tenth
   * - One capacitor on vref (1.8 pF)
     - 38.5
     - 44.9
     - 41.5
     - No load: 35.8 deg at ff cold, 39.1 at ff_hot
     - Left out, as above
   * - 5.4 pF on vref behind 11 kohm
     - 39.6
     - 46.5
     - 43.0
     - No load: 36.5 deg at ff cold, 40.4 at ff_hot
     - Still 5 deg short at ff cold and on the schematic
   * - 2 pF on vctrl instead of 1 pF
     - 35.6
     - 40.3
     - 38.5
     - No load: 48.3 deg at ff cold, 47.5 at ff_hot
     - A held vctrl raises the gain at the 1 mA crossover
   * - Feedforward xcff of 2 pF, drawn
     - 39.8
     - 44.9
     - 38.4
     - 10 mA at ff_hot 49.3 deg
     - About 2 deg gained extracted, 2 deg lost on the schematic
   * - 1 pF behind 5 kohm from z to vin (schematic)
     - 38.6 (schematic)
     - —
     - 41.3
     - No load on the schematic: 40.5 deg at ff_hot, 35.0 at tt cold
     - Left out: damping z takes the no-load margin
   * - Pass-current copies of the z load doubled, drawn
     - 43.6
     - 47.6
     - 41.4
     - 10 mA: 40.7 deg at ff cold, 39.3 at tt, 125 C, 1.98 V; schematic droop at
       ff_hot 170 mV (101 mV before)
     - Short of 45 deg, and the droop rises
   * - Copies doubled and zhf 8.8 pF, drawn
     - 53.7
     - 54.4
     - 45.9
     - 1 mA at least 53.7 deg and 10 mA at least 57.2 deg everywhere
       extracted; droop 136 to 324 mV, overshoot up to 575 mV
     - Left out: the load-step repair is lost
   * - Capacitors from z to the pair gates ga (1 pF) and gpa (0.5 pF),
       schematic
     - 36.1 (schematic)
     - —
     - 41.7
     - —
     - Little change
   * - 1 pF holding vbc
     - 36.0
     - 43.8
     - 50.0
     - Schematic at 1 mA: 43.6 deg at ff cold, 48.0 at tt cold. Extracted
       at 10 mA: 35.3 deg at ff_hot, 39.1 at ff cold
     - Left out: extracted, the loop gain near the crossover rises 1.7 dB
       at 1 mA and 3.5 dB at 10 mA (the bench's loop files) and the
       crossover moves up

On the schematic the loads of the two doubled versions were run at ff_hot
and ss_cold only: droop 170 and 147 mV with the copies doubled, 138 and
209 mV with zhf doubled alone, 227 and 312 mV with both, against 101 and
116 mV for the present core.

4 Status
--------

No variant was kept. Lowering the FVF gain at 1 mA by damping z meets the
margin with room, but the same damping holds z back in a load edge, and the
droop at ff_hot had 7.5 mV of room. Holding vref, vctrl or vbc trades the
1 mA margin against the no-load margin or the extracted gain. The 1 mA and
10 mA cases stay in the pending list with the figures of the present core.
A fix would have to lower the loop's gain near 30 MHz at middle loads
without loading z in a load edge, for example a damping that is held off
while z slews; no such circuit has been tried.
