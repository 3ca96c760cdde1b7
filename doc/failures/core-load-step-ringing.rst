Load step: ringing while the load moves
=======================================

1 Fault
-------

The load-step bench first ran at a 1 ns maximum step with Gear
integration, and read the droop only between the rising and the falling
edge. Gear at 1 ns damps the ringing of the core during the 100 ns edge. At
0.25 ns, with the run repeated at 0.125 ns, the extracted core misses the
droop row at tt and ff_hot, and at most crossings of input and temperature.
The figures below are from ``signoff sim signoff/umafvf.toml load_step``
on the core as extracted, with the bench of this note's commit (both edges,
0.25 ns and 0.125 ns, worse of the two).

.. list-table::
   :header-rows: 1

   * - Transistors, input, temperature
     - Droop (mV)
     - Overshoot (mV)
     - Change at half the step (mV)
   * - tt, 1.8 V, 27 C
     - 154.0
     - 142.4
     - 0.67
   * - tt, 1.62 V, 27 C
     - 153.8
     - 135.2
     - 0.13
   * - tt, 1.98 V, 27 C
     - 168.1
     - 138.2
     - 1.81
   * - tt, 1.62 V, 125 C
     - 179.2
     - 190.5
     - 0.79
   * - tt, 1.98 V, 125 C
     - 301.0
     - 187.6
     - 23.0
   * - ss, 1.98 V, -40 C
     - 250.6
     - 107.1
     - 15.3
   * - ss, 1.62 V, 125 C
     - 217.2
     - 192.1
     - 2.15
   * - ss, 1.98 V, 125 C
     - 502.1
     - 409.8
     - 54.1
   * - ff, 1.62 V, 125 C
     - 151.1
     - 179.2
     - 0.01
   * - ff, 1.98 V, 125 C
     - 156.9
     - 163.5
     - 0.02

At ff, 125 C the droop is the fall below the level held before the
release, after the release overshoot.

2 Cause
-------

During the rising edge the output rings at 25 to 100 MHz and the pass gate
and z swing with it. At ss, 125 C, 1.98 V the pass gate jumps between
almost off (1.5 V) and 0.93 V every 20 ns, M10 sinking up to 10 mA, and the
output swings between 0.7 V and 1.9 V until the load stops moving. With a
steady load the same core is stable: a 0.5 mA step at 5 mA on the
schematic at that corner settles within 30 ns.

Three things drive it. The droop kick turns xkp hard on, and M10
(160 um at L = 0.15) turns that charge into a pass-gate swing far beyond
the one the load needs. While the load ramps, three quarters of the z load
conductance follows the pass current 100 ns late, so the FVF gain during
the edge is that of a lighter load and its crossover moves up towards
100 MHz. And the output edge couples through the 49-unit input pair onto
the 10 kohm reference pin, which dips 45 mV at tt, moves vctrl through the
amplifier's Miller capacitor and deepens the droop by about 10 mV.
