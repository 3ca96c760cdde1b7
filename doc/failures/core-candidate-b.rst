Resistive z load with a slow integrator
=======================================

1 Design
--------

In this core the FVF gain node z is loaded by a 15 kohm res_high_po resistor
whose far end (zref) sits on 11 pF of MIM capacitance to vin. The capacitor
integrates the resistor's current, which is MC's departure from its rest
current, so MC returns to rest within about 0.2 us and z is free to sit
anywhere at DC (0.15 V at ss, -40 C and 10 mA, 1.80 V at ff, 125 C and no
load). Above about 1 MHz z sees the resistor, and the FVF gain is gm of MC
times 15 kohm, about 4. MC is three LVT units at about 11 uA each (gm/Id of 7
to 11), so its whole rest current moves z by 0.4 to 0.5 V, and the fold's
rest current of 23 uA moves it by 0.35 V the other way. The lag network,
the Miller network and the droop detector of the first cut are gone.

A fixed resistor gives the same gain at every load. At 10 mA that gain puts
the FVF crossover above 500 MHz, beyond z's own pole (15 kohm with about
0.15 pF, 70 MHz), so a conductance that follows the pass current is placed
between z and zref (the cell umafvf_zload). Each side is a series pair of
LVT devices gated one diode drop from its own end, biased by a 1:1100 copy of
the pass device. An NMOS pair works when z is below 1.4 V and a PMOS pair
when z is above 0.6 V. The copy current is the smaller of a copy on a 100 ns
filtered gate and a four times wider copy on the gate itself, so the
conductance arrives about 100 ns after a rising load and leaves at once on a
falling one. Matched copies return the diode currents, at vfb for the NMOS
pair and into z for the PMOS pair.

The buffer keeps the first cut's fold. Its shunt node carries 2.9 pF behind
1.8 kohm; M8's n-well is tied to z, which lowers its VSG by 90 mV at ss,
-40 C; K is 10. The fvf break rule in benches/loop.tcl now moves M8's bulk to
the load side together with its gate, because both sit on z.

2 Figures of the version handed over
------------------------------------

The table below gives the rows, each from ``signoff sim signoff/umafvf.toml
BENCH --corner C`` on the cells of this commit. The phase margins are the
worst of 0, 0.1, 1 and 10 mA; the load at which each is reached is named.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - load_step droop, overshoot (mV), settle (us)
     - 215, 145, 0.57
     - 610, 179, 0.60
     - 176, 119, 0.60
   * - loop_fvf pm (deg)
     - 35.6 (1 mA)
     - 41.8 (0 mA)
     - 27.5 (0 mA)
   * - loop_buffer pm (deg)
     - 47.0
     - 56.9
     - 51.6
   * - loop_outer pm (deg)
     - 78.6
     - 80.0
     - 77.7
   * - psrr 1 MHz at 1.62 / 1.98 V (dB)
     - 22.5 / 30.4
     - 10.9 / 15.0
     - 25.4 / 28.3
   * - psrr DC at 1.62 / 1.98 V (dB)
     - 58.8 / 67.2
     - 44.7 / 50.8
     - 61.7 / 67.3
   * - function vout_error (mV)
     - 1.4
     - 0.7
     - 2.2
   * - dc fvf_error, 1.62 / 1.98 V (mV)
     - -4.1 / -19.1
     - 61.2 / 13.4
     - -36.6 / -49.6
   * - dc error at 20 mA (stretch row, mV)
     - 1.6
     - 210
     - 2.6
   * - startup settle (us), disabled (mV)
     - 9.1, 15
     - 11.8, 19
     - 7.5, 45
   * - quiescent (uA)
     - 146.9
     - not run
     - not run

The loop_fvf figure at tt is read per load as 40.5, 46.9, 35.6 and 55.5
degrees at 0, 0.1, 1 and 10 mA (``signoff sim signoff/umafvf.toml loop_fvf
--corner tt``); at ss_cold 41.8, 47.4, 45.9 and 76.9; at ff_hot 27.5, 33.6,
44.2 and 52.0. The supply current at 10 mA is 11.4 mA at tt, 11.7 mA at
ss_cold and 11.2 mA at ff_hot (raw ngspice operating points of the whole
regulator), of which 1 mA is M9.

``signoff sim signoff/umafvf.toml core_block --corner tt`` gives, at 0.1 and
10 mA: gain_10ns 2.13 and 0.46, gain_100ns 5.61 and 3.02, gain_20mhz 2.49 and
0.30, gain_1mhz 5.45 and 4.18, vgp_conductance 1.09 mS at 0.1 mA, and slew
39.9 V/us down and 20.8 V/us up at 0.1 mA (11.6 and 28.6 V/us at 10 mA). At
ss_cold gain_10ns is 2.49 and 0.27, gain_20mhz 2.85 and 0.20, the conductance
1.54 mS, the slew 19.0 V/us both ways at 0.1 mA. At ff_hot the bench's ideal
vctrl servo settles on a false operating point (vctrl at -777 V, vout at
vin), so its ff_hot figures mean nothing. The whole regulator regulates at
ff_hot in every transient bench. With K = 5 the same false point appeared at
tt as well.

3 Variants tried
----------------

The table below records the steps, at tt unless a corner is named. Margins
come from benches/loop.tcl run on each variant's netlist, load steps from raw
ngspice runs of the load_step deck with internal nodes saved; both are read
as ``signoff sim`` reads them.

.. list-table::
   :header-rows: 1

   * - Variant
     - FVF pm at 0 / 0.1 / 1 / 10 mA (deg)
     - Droop / overshoot (mV)
     - Outcome
   * - Resistor and 5.5 pF only, shunt node bare
     - not read
     - 476 / 70 (signoff load_step)
     - VGP's conductance negative from 6 to 80 MHz (core_block 0.1 mA:
       -3.3 mS); output oscillates at 10 mA
   * - Same, shunt node 1.8 pF behind 5.4 kohm
     - 35 / 61 / -44 / -110
     - not run
     - Gain near 4 up to 50 MHz at every load
   * - Behavioural load conductance (pass current / 100, limited to
       +-pass current / 100), 11 pF, in raw ngspice only
     - 47 / 57 / 62 / 48
     - 1536 / 56
     - Conductance that follows the load at once clamps z in the droop
   * - Same, conductance following the load through 300 ns
     - not read
     - 260 / 365
     - z stays tied to zref on the release
   * - Same, 300 ns on a rise and 3 ns on a fall
     - not read
     - 260 / 67
     - The loop rings at 10 mA for 130 ns before the conductance arrives
   * - NMOS pair on transistors, sink at vfb
     - 45 / 52 / 48 / 72
     - 141 / 136
     - ss_cold loses regulation at 10 mA (z at its 0.07 V floor, MC cut
       off); at ff_hot the pair runs out of headroom (1 and 10 mA at -22 and
       -37 deg)
   * - Diode currents sunk at z and zref instead of vfb
     - not read
     - 123 / 594
     - Latches with vout at vin (the sinks and the pass gate form a
       positive loop once the pair starves)
   * - Fold sinks in weak inversion, wide cascode, M8's well on z
     - 42 / 54 / 9 / 16
     - 143 / 93
     - ss_cold regulates at 10 mA; its droop is 2020 mV because M10's gate
       slews at 1.2 V/us
   * - Fold-node booster driving M10's gate
     - unchanged
     - 1185 / 476
     - ss_cold droop 305 mV, but tt and ff_hot oscillate after the step
   * - PMOS pair added
     - 41 / 49 / 40 / 43
     - 173 / 264
     - ff_hot 29 / 33 / 52 / 42; the release waits on zref
   * - Copies limited to the smaller of slow and fast, handed over
     - 41 / 47 / 36 / 56
     - 215 / 145
     - See Section 2

From the weak-inversion row to the PMOS pair M9 was a 1:5 copy, which raised
the 1 and 10 mA margins at tt by about 10 degrees; it went back to 1:10 in
the version handed over, for the quiescent row and the core bench.
Larger integrator capacitance (16 pF) raised the light-load margins to 49 and
52 degrees at tt but lengthened the release (overshoot 288 mV); a wider M8
(300 um) lifted z by 16 mV at ss but cost 4 degrees at 1 mA. Neither is kept.

4 Cause
-------

MC's current is the whole of the swing at z, and the quiescent row leaves it
about 33 uA, so z's resistance must be about 15 kohm to reach both the gain
of 4 and the 0.31 V swing. At that resistance z's pole is near 70 MHz, and a
fixed resistor leaves the FVF gain at 10 mA near 4: the loop cannot be
stable at 1 and 10 mA without a load-dependent conductance on z. That
conductance then works against the large signal both ways. On a droop it
grows with the load and holds z to zref unless it is delayed, and while it
is delayed the loop at 10 mA rings (tt droop 215 mV). On a release it holds
z to zref, whose 11 pF must be charged by MC's excess current, unless it
falls with the load at once. The same capacitor that keeps the light-load
margin (its zero near 1 MHz against a crossover of 3 MHz at no load) slows
that charge, and the light-load FVF margin stays at 40 to 47 degrees (27 at
ff_hot, where z sits 0.18 V below vin and the source at z leaves saturation).

At ss, -40 C the pass gate needs 0.55 V at 10 mA and M8 needs 0.40 V even
with its well on z, so z sits at 0.15 V, where the fold and its sink are at
the edge of saturation. MC is left at 4 uA a unit, which gives the fvf_error
of 61 mV at 1.62 V, and the FVF gain and z's reference to vin are lost, which
gives 10.9 dB at 1 MHz. 20 mA is not reached there. M10's gate is charged by
16 uA into 2.9 pF, so the pass gate falls at about 1 V/us in the droop and
the output dips 610 mV.

5 Status
--------

The candidate is dropped on these figures: droop, the FVF margin, the slow
corner's 1 MHz rejection and fvf_error are missed. The core block's light-
load gain is 2.1 at 10 ns against 4. Work that would follow from it is a
load on z referenced to vin that follows the pass current by its own law (a
replica of the pass device and M8), so that z's small resistance at load
does not hang on an integrating node, and a class-AB drive of M10's gate that
does not wait on the shunt node's pull-up at ss, -40 C.
