Class-AB kicks on the shunt node, z load returned to a capacitor
=================================================================

1 Design
--------

This core starts from the resistive z load of the note "Resistive z load
with a slow integrator" (15 kohm to an integrating node zref, M8's n-well on
z, K = 10) and changes it in four ways.

The buffer's shunt node gets a class-AB drive. Two kick devices, a PMOS
(xkp) from vin and an NMOS (xkn) to vss, drive M10's gate. Each gate is
coupled to z by a MIM capacitor (1.25 pF and 0.8 pF) and held through
150 kohm at the gate voltage of its own bias diode, so the kicks rest at 1 to
2 uA at every corner and load, whatever z's level. A fall of z turns xkp hard
on for about 100 ns, a rise turns xkn on. A third device on the NMOS kick
gate, xkv, pulls vout down on a release. The fold-node booster M10b of the
earlier core is gone. The shunt node keeps 2.9 pF, now behind 2.7 kohm.

The load-following conductance (the NMOS and PMOS pairs of umafvf_zload) no
longer returns to zref but to zhf, a 4.4 pF capacitor to vin. It loads z only
above about 10 MHz, so it no longer holds z to the slow integrator in a step.
Each pair copy is a narrow copy on vgp itself (a quarter of the current) beside
a slow part that follows a 100 ns copy of the gate on a rising load and
leaves at once on a falling one. The PMOS pair's diode currents are sunk into
vfb, referenced to vfb, instead of being returned into z by an independent
copy. zref carries 15 pF instead of 11 pF.

A 1 pF capacitor from vout to vfb (xcff) feeds the rate of change of vout
into the fold. It adds a zero near 50 MHz to the FVF loop and up to 100 uA of
pull on z in the fast part of an edge. An NMOS diode on vfb (xmsink), off at
rest, lets MC pull the output down when vout overshoots with no load.

The fvf rule of benches/loop.tcl now also moves the top plates of the two
kick capacitors to the load side of the break. They carry the loop from z
past M8, and with them left on the driver side the bench read a closed kick
loop in parallel and reported the loop gain at 1 MHz ten times too low at
10 mA (8.4 instead of 87 at tt).

2 Figures of the version handed over
------------------------------------

The table below gives the rows, each from ``signoff sim signoff/umafvf.toml
BENCH --corner C`` on the cells of this commit. Phase margins are the worst of
0, 0.1, 1 and 10 mA. Where two figures are given they are for 1.62 V and
1.98 V.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - load_step droop, overshoot (mV), settle (us)
     - 125.5, 143.0, 0.72
     - 133.9, 126.6, 0.63
     - 123.0, 142.8, 0.76
   * - loop_fvf pm (deg)
     - 47.2
     - 46.0
     - 37.2
   * - loop_buffer pm (deg)
     - 61.1
     - 55.5
     - 63.6
   * - loop_outer pm (deg)
     - 75.5
     - 77.2
     - 74.1
   * - psrr 1 MHz (dB)
     - 22.5, 26.8
     - 12.1, 26.3
     - 22.1, 25.3
   * - psrr DC (dB)
     - 61.1, 66.6
     - 49.1, 65.6
     - 60.2, 66.3
   * - function vout_error (mV)
     - 1.43
     - 0.98
     - 2.31
   * - dc error, no mismatch (mV)
     - 1.34, 1.57
     - 1.07, 1.16
     - 2.28, 2.55
   * - dc fvf_error (mV)
     - -5.8, -21.9
     - 20.7, -3.0
     - -51.2, -69.4
   * - dc error at 20 mA (stretch row, mV)
     - 1.25, 1.64
     - 0.65, 1.09
     - 2.47, 2.80
   * - startup settle (us), disabled (mV)
     - 9.5, 14.9
     - 12.4, 17.5
     - 7.4, 32.0
   * - quiescent (uA)
     - 149.0
     - not run
     - not run

The loop_fvf bench reads about 47, 50, 51 and 51 degrees at 0, 0.1, 1 and
10 mA at tt, 47, 49, 53 and 82 at ss_cold, and 38, 39, 49 and 44 at ff_hot,
read from the loop files of the same runs. The dc bench under ``signoff sim``
also ran its 30 mismatch samples; the accuracy row read 6.5 mV at 3 sigma at
ff_hot, and the other corners were not examined. The fvf_error row holds the
signed figure, so ff_hot passes it, but its magnitude at 1.98 V is 69 mV.

The supply current at 10 mA is 11.40 mA at tt, 11.67 mA at ss_cold and
11.21 mA at ff_hot (raw ngspice transients of the whole regulator, averaged
at 30 us). At tt, 1.21 mA of it is M9 and 42 uA the pair copies.

The core's own figures are given below, at 0.1 and 10 mA, from ``signoff sim
signoff/umafvf.toml core_block`` at tt and ss_cold. At ff_hot that bench's
ideal vctrl servo settles on a false operating point (vctrl at -777 V, vout
at vin), so the ff_hot column comes from the same deck run by hand with
vbase at 0.79 V and a nodeset of vout = 1.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_10ns
     - 2.10, 0.62
     - 2.40, 0.45
     - 1.06, 0.52
   * - gain_100ns
     - 4.37, 3.81
     - 4.77, 1.34
     - 3.51, 6.24
   * - gain_1mhz
     - 4.05, 4.27
     - 4.65, 1.63
     - 3.31, 2.16
   * - gain_20mhz
     - 2.14, 0.39
     - 2.40, 0.32
     - 1.07, 0.31
   * - vgp_conductance_ms at 0.1 mA
     - 1.40
     - 2.08
     - 0.98
   * - slew down, up at 0.1 mA (V/us)
     - 202, 20.9
     - 95, 19.2
     - 68, 21.3
   * - slew down, up at 10 mA (V/us)
     - 22.9, 24.1
     - 31.7, 43.7
     - 19.4, 16.8

3 Variants tried
----------------

The variants were run in the order of the table below. Droop and overshoot
come from raw ngspice runs of the load_step deck with the core's nodes saved
(tran 1n 45u 20u, the same settings as the bench), in mV at tt, ss_cold and
ff_hot. Margins come from ``signoff sim signoff/umafvf.toml loop_fvf`` run on
a copy of the project holding the variant's cells, worst over the loads, and
only after the loop.tcl rule above was changed.

.. list-table::
   :header-rows: 1
   :widths: 36 30 34

   * - Variant
     - Droop / overshoot (mV)
     - Outcome
   * - Kicks on the shunt node, M10b removed, z load as before
     - tt 333 / 110, ss 134 / 138
     - ss_cold fixed; tt rings near 65 MHz for 150 ns until the delayed
       conductance arrives
   * - Pairs returned to zhf (2.9 pF), copies on vgp itself
     - 156 / 103, 337 / 134, 153 / 117
     - Ringing gone; at ss_cold z is held at 0.25 V, since moving zhf with
       it costs the fold current
   * - zhf 1.45 pF
     - 141 / 92, 179 / 130, 141 / 95
     - FVF 10 mA margin at tt and ff_hot falls to about 25 degrees
   * - Kick devices four times wider
     - 148 / 94, 176 / 124, 183 / 99
     - ff_hot oscillates after the edge
   * - PMOS pair removed
     - 151 / 88, 138 / 85, 981 / 80
     - ss_cold gains 40 mV; ff_hot oscillates because the NMOS pair has no
       headroom above z = 1.4 V
   * - PMOS pair sunk into vfb, copies single devices
     - 153 / 89, 144 / 90, 145 / 91
     - loop_fvf 17.1, 34.3, 11.6 deg (10 mA worst)
   * - Copies split into a quarter on vgp and three quarters on a 100 ns
       filtered gate, zhf 2.9 pF
     - 138 / 125, 139 / 107, 150 / 165
     - loop_fvf 10 mA: 30 deg at tt, 33 at ff_hot
   * - Slow part as the smaller of a filtered and a direct copy, twice the
       width, zhf 4.4 pF
     - 146 / 128, 172 / 111, 161 / 132
     - loop_fvf 37.9, 42.7, 34.4 deg
   * - Feedforward from vout to vfb, 0.5 pF and 1 pF
     - 1 pF: 135 / 142, 154 / 122, 121 / 143
     - loop_fvf 1 pF: 42.4, 43.9, 36.5 deg
   * - Same, raw dc deck at ss_cold
     - not a load step
     - At 0 and 0.1 mA the output cycles between 1.0 V and 1.6 V with a
       period near 1 us (v0 1.26 V at 1.62 V, 1.45 V at 1.98 V)
   * - Release kick on vout (xkv)
     - 135 / 145, 155 / 128, 123 / 132
     - dc cycle gone; loop_fvf 44.9, 45.8, 36.9 deg; quiescent 153.8 uA
   * - Reference branches and kick bias halved
     - 128 / 140, 143 / 126, 127 / 126
     - quiescent 149.0 uA; loop_fvf 43.8, 43.3, 35.7 deg
   * - zref 15 pF
     - 133 / 145, 151 / 128, 127 / 137
     - loop_fvf 47.3, 47.1, 38.6 deg
   * - Shunt node 1.45 pF behind 3.6 kohm
     - 133 / 137, 148 / 121, 118 / 131
     - loop_fvf 49.1, 49.8, 40.3 deg, but the ss_cold dc cycle returns
   * - Shunt node 2.9 pF behind 2.7 kohm, PMOS kick coupling 1.25 pF
     - 126 / 144, 134 / 126, 122 / 136
     - loop_fvf 47.3, 46.1, 37.3 deg; startup at tt and ss_cold reads
       19.95 us, the enable case cycling as above
   * - vfb overflow diode (xmsink), handed over
     - 126 / 144, 134 / 127, 124 / 144
     - See Section 2

Four further changes were run and not kept. An LVT diode from vfb to z, to
hand MC's excess to z on a release, never conducted at ss_cold (vfb rose to
only 0.29 V above z). A kick coupling time constant of 60 ns instead of
110 ns gave 159 / 159, 208 / 133 and 135 / 161 mV. A lower z pull-up and
IB_LDO for the quiescent row gave overshoots of 203 mV at tt and 329 mV at
ff_hot. A PMOS kick on vout, with the shunt kick halved to pay for it, gave
a droop of 208 mV at ss_cold.

4 Cause
-------

The kicks move the pass gate within the first 20 ns of a droop at every
corner, but the buffer then returns vgp to z plus M8's VSG, so the droop
still ends when z has reached its new level, about 0.3 V away. Everything
that damps the FVF loop at 10 mA costs z current in that swing, and MC and the
fold have only 30 to 55 uA to give, least at ss, -40 C, where the bias
currents are about 70% of nominal. The 10 mA margin and the droop therefore
trade through the size of zhf and of the pair copies, and the version handed
over sits where both just pass at tt and ss_cold.

A kick of fixed strength is far too strong at no load. Whenever z leaves its
rail after a start-up overshoot, the kick drives the pass gate down by most
of a volt and the output, discharged only by IB_LDO, overshoots again; with
the outer loop this became a sustained cycle in the dc bench at ss_cold and
in the enable case of the startup bench at tt. The release kick on vout and
the vfb overflow diode stop it in every bench run here, but the margin
against it was not measured.

At ff, 125 C the light-load FVF margin stays at 37 to 39 degrees. z sits
within 0.2 V of vin there, the loop gain below 1 MHz is 30 instead of 1000,
and the crossover near 3 MHz falls in the phase dip between the integrator's
zero and the buffer's own loop. A larger zref and a faster shunt node each
moved it by 2 to 4 degrees, the second at the cost of the dc cycle.

At ss, -40 C and 1.62 V, z sits at 0.13 V at 10 mA, the cascode and IB_LDO
leave saturation, and the FVF gain at 1 MHz falls to about 1.6 (core_block),
which gives 12.1 dB of supply rejection at 1 MHz. At 1.98 V the same corner
reads 26.3 dB. z's floor was not lifted.

5 Status
--------

The candidate meets the load-step rows at every corner, the buffer and outer margins, DC rejection, function, startup,
the dc rows and the quiescent row, with 1 uA to spare. It misses the FVF
margin at ff_hot (37.2 degrees against 45) and the 1 MHz rejection at
ss_cold and 1.62 V (12.1 dB against 20). Its core-block gain at 0.1 mA is
2.1 to 2.4 at 10 ns (1.1 at ff_hot) against 4. The work that would follow
is a z floor that keeps the fold saturated at ss, -40 C, 10 mA (for the
rejection row), and a light-load FVF crossover at ff, 125 C that clears the
buffer's own loop, for example by more MC gain there. The crossings were not
run, and the core has no layout.
