Fold booster and vfb release on the kick core
=============================================

1 Design
--------

This core keeps the class-AB kick core (z on 11 kohm to a 22 pF lag node,
the slow buffer loop on 6.3 pF at M10's gate, the capacitive droop and
release kicks) and adds three things. M9 is a 1:7 copy of the pass device.
The n-wells of M8 and M8s sit on z, and M8 is halved to 12 units, so that z
stays above vfb at ss, -40 C and 10 mA and z carries less capacitance. A
fold booster takes over M9's current during a droop: whatever M8s lifts
into the fold node beyond the 5 uA fold sink runs into an LVT diode, xndb,
which M10b (96 times wider) mirrors as a pull-down on vgp, and a copy of the
same excess is mirrored into the shunt node so that M10 takes the current
over within about 0.4 us. Nothing in the booster stores charge: the fold
node falls back to its cascode level as soon as M8s returns below 5 uA. On
the release, vfb climbs once MC outruns IB_LDO, and two devices that are off
at vfb's rest level act on it: xdz passes MC's excess into z, and xnrs
bleeds the shunt node. The fvf break in benches/loop.tcl moves the bulks of
M8 and M8s to the load side together with their gates.

2 Figures of the version handed over
------------------------------------

The table below gives the rows of the committed netlist, each from
``signoff sim signoff/umafvf.toml BENCH --corner C``. Phase margins are the
worst of 0, 0.1, 1 and 10 mA. Where two figures are given they are for
1.62 V and 1.98 V. The dc figures come from benches/dc.sp run by hand in
plain ngspice with mismatch off, on the same cells.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - load_step droop, overshoot (mV)
     - 182, 161
     - 291, 153
     - 150.2, 159
   * - load_step settle_us
     - 0.75
     - 0.96
     - 0.70
   * - loop_fvf pm_deg
     - 53.5
     - 50.8
     - 38.8 (1 mA, 23.6 MHz)
   * - loop_buffer pm_deg
     - 54.9
     - 46.9
     - 69.0
   * - loop_outer pm_deg
     - 75.6
     - 75.4
     - 74.5
   * - psrr psrr_1mhz_db
     - 28.2, 32.4
     - 23.6, 29.9
     - 34.0, 36.2
   * - psrr psrr_dc_db
     - 71.1, 84.9
     - 60.7, 82.6
     - 49.0, 78.7
   * - function vout_error_mv
     - 2.04
     - 1.41
     - 2.85
   * - dc error_mv, no mismatch
     - 2.07, 2.03
     - 1.43, 1.37
     - 3.16, 2.85
   * - dc fvf_error_mv
     - 0.41, 0.35
     - 1.18, 0.29
     - 12.9, 19.0
   * - dc error at 20 mA (mV, 1.62 V)
     - 2.07
     - 1.54
     - 3.17
   * - startup settle_us, disabled_mv
     - 9.9, 15
     - 17.3, 19
     - 7.8, 62
   * - quiescent iq_ua
     - 132
     - not a row
     - not a row

``signoff sim signoff/umafvf.toml core_block`` gives the core's own figures
below, the first value at 0.1 mA and the second at 10 mA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_10ns
     - 2.49, 0.21
     - 2.73, 0.11
     - 1.13, 0.20
   * - gain_20mhz
     - 2.76, 0.12
     - 3.04, 0.064
     - 1.25, 0.11
   * - gain_100ns
     - 4.51, 1.30
     - 4.76, 0.77
     - 3.22, 1.26
   * - vgp_conductance_ms at 0.1 mA
     - 0.96
     - 1.27
     - 0.63
   * - slew down, up at 0.1 mA (V/us)
     - 31.4, 20.9
     - 26.9, 20.5
     - 38.5, 21.1
   * - slew down, up at 10 mA (V/us)
     - 18.8, 11.5
     - 11.1, 11.1
     - 13.9, 12.0

At 10 mA the supply carries 11.81 mA at tt, 12.23 mA at ss_cold and
11.49 mA at ff_hot (raw ngspice operating points of the whole regulator), of
which M9 carries 1.68, 2.14 and 1.31 mA. M10b carries 28 nA, nothing and
10 uA there. The crossed corners and the whole sign-off were not run. The
mismatch samples that ``signoff sim`` runs with the dc bench were run once,
on the netlist of the xnrs 1/0.5 row of Section 3, and are not reported.

3 Variants tried
----------------

The table below records the steps in the order they were run. Unless a row
names a signoff run, the load-step figures come from a raw ngspice copy of
the load_step deck that starts from the operating point and holds 10 mA for
3 us, with the core's nodes saved, at tt. It reads within a few millivolts
of ``signoff sim`` on the same cells. Margins come from ``signoff sim
signoff/umafvf.toml loop_fvf`` (or loop_buffer) on each variant.

.. list-table::
   :header-rows: 1
   :widths: 36 24 40

   * - Variant
     - Droop / overshoot (mV)
     - Outcome
   * - Kick core as found
     - 389 / 287
     - At the end of the edge vgp is 20 mV above its 10 mA level, but M8
       carries 0.7 mA of M9's current and z sits 0.36 V below its lag node,
       so MC is cut off
   * - M9 at 1:10 alone
     - 392 / 252
     - No change to the droop
   * - Release from vfb, xnrs 4/0.5 into the shunt node and xdz into z
     - 392 / 189
     - The shunt node is emptied, and vout rings and then undershoots to
       1.15 V
   * - Shunt node at 1.8 pF
     - 264 / 237
     - FVF margin at 10 mA 10.2 deg (26.5 MHz)
   * - Copy of M9 (1:250) mirrored into a second shunt device, 100 kohm
       filter
     - 375 / 233
     - Takeover too slow. Unfiltered, the copy ratio rose above 1 at 1 mA
       (the copy's VSD is twice M9's), M10 was cut off and the FVF loop read
       -8.7 deg at 1 mA. With a 20 kohm filter it read 16.5 deg there
   * - Droop kick into a fixed device on vgp (50 kohm, 0.3 pF hold)
     - 403 / 237
     - Its gate reached only 0.55 to 0.73 V at tt
   * - Behavioural takeover of 0.9 of M9's current, raw ngspice only
     - about 160 over the edge
     - The limit with a perfect takeover. The output then oscillates at
       10 mA, since vgp loses M9's conductance at high frequency
   * - Fold node on the gate of M10b (20/0.15, M9 at 1:5)
     - 330 / 157
     - The fold excess is the right signal, but M10b saturates
   * - Same, LVT 40/0.15, M9 at 1:10, 1.8 pF on the fold node
     - 292 / 163 tt, 278 / 160 ss_cold, 212 / 163 ff_hot (signoff)
     - Stable but late, and the buffer margin is 27.6 deg at tt. Less
       capacitance, or
       a resistor from the fold node, gave limit cycles or lost the buffer's
       operating point
   * - Diode-mirrored M10b (LVT 48/0.15) with xnrs
     - 285 / 303
     - Good edge (vout above 1.01 V), then a limit cycle after 0.6 us
       in which xnrs drains the shunt node at every overshoot
   * - Same with injection of the excess into the shunt node, xnrs 1/1
     - 176 / 162 tt, 281 / 160 ss_cold
     - Smooth handover. Without the droop kick ss_cold collapsed (2034 mV)
   * - Wells of M8 and M8s on z
     - 152 / 161, 283 / 152, 162 / 166 (signoff)
     - psrr_1mhz at ss_cold, 1.62 V rises from 14.7 to 26.9 dB, but FVF
       margins fall to 34.5 deg at tt and 18.0 deg at ff_hot (1 mA), and
       the buffer loop has no crossing at no load at ss_cold and ff_hot
       (M10b leaks 16 uA at ff_hot)
   * - M8 halved, booster on regular devices (96/0.25)
     - 194 / 162, 286 / 152, 155 / 164 (signoff)
     - FVF 44.3, 52.7 and 31.3 deg, buffer 64.5, 55.1 and 73.5 deg
   * - M9 at 1:7, LVT booster 48/0.5
     - 270 / 161, 294 / 153, 145 / 159 (signoff)
     - FVF 53.8, 51.0 and 41.6 deg, but M10b is too weak at tt
   * - M10b LVT 192/0.25 (handed over)
     - 182 / 161, 291 / 153, 150 / 159 (signoff)
     - See Section 2
   * - xnrs 2/0.5
     - 183 / 152 tt, 153 / 215 ff_hot
     - Ringing release at ff_hot
   * - xnrs 1/0.5
     - 182 / 153, 291 / 149, 150 / 154 (signoff)
     - startup at ff_hot fails: after the 1 us enable toggle at 10 mA a
       limit cycle near 1 MHz (0.92 to 1.49 V) holds M10b on and the shunt
       node low, and vout ends at 1.38 V. With xnrs 1/1 the same run settles
       6 us after enable
   * - z resistor 9 kohm
     - 248 / 152 tt, 214 / 152 ff_hot (signoff)
     - loop_fvf 51.4 deg at tt and 47.8 deg at ff_hot (ss_cold not run),
       but the droop grows by 60 mV

4 Cause
-------

The droop is set by who carries M9's current while vgp falls. In the core as
found M8 carries it, so vgp needs 0.4 V more below z than at rest, and z has
only MC's 34 uA of rest current to swing through its 11 kohm. The fold
booster hands that current to M10b within a few nanoseconds, and at tt and
ff_hot what is left is the first 30 ns of the edge, where the FVF loop at
0.1 mA crosses near 6 MHz (gain_10ns 2.5 against 4). z and vgp both have
their poles near 30 to 50 MHz at light load (11 kohm with about 0.3 pF, and
0.96 mS with 4 pF), and raising either needs more current in MC or M8 than
the quiescent row leaves (132 uA of 150).

At ss, -40 C the booster does nothing. The fold node cannot rise above vgp,
0.55 V there, and an LVT NMOS at 0.6 V carries 74 nA per micrometre at
-40 C, so the droop there is carried by the capacitive kick into the 6.3 pF
shunt node, as in the core as found, and z sits at its 0.1 V floor through
the edge. The droop there is 291 mV.

The overshoot is set by M10 shedding 1.3 to 2.1 mA. Its gate is the slow
node of the buffer loop, and every faster discharge tried (xnrs above 1/1,
release kicks) either rang at ff_hot or set up a limit cycle with the
booster, because once M10 is off M10b must carry M9's current and vgp then
loses the high-frequency conductance that keeps the FVF loop stable at load.
The same trade holds the FVF margin at ff_hot and 1 mA at 38.8 deg: M9 at
1:7 and the z resistor set both the gain that the droop needs and the
crossover at 1 mA, and the 9 kohm variant shows that a 45 deg margin costs
about 60 mV of droop.

5 Status
--------

The candidate meets psrr, the buffer and outer margins, function, dc,
startup and quiescent at every corner, and misses droop at all three
corners (182, 291 and 150.2 mV), overshoot at tt and ff_hot (161 and
159 mV) and the FVF margin at ff_hot (38.8 deg). Work that would follow is
a takeover path with the headroom of the shunt node at ss, -40 C (the fold
excess sensed by a low-voltage current mirror whose output is referenced to
vin), and a release of M10's gate that stops at its light-load level rather
than at zero.
