Class-AB capacitive kicks into M10's gate
=========================================

This core keeps the folded FVF buffer and adds class-AB paths from vout that
act on M10's gate (the shunt node) and on vgp during a load edge. z is loaded
by 11 kohm to a lag node on 22 pF of MIM to vin, which leaves z free to sit
anywhere from 0.09 V (ss, -40 C, 10 mA) to 1.97 V (ff, 125 C, no load). The
buffer's own loop is made slow on purpose: M8 (24 units) follows z and sinks
to vss, and only two further units, M8s, feed the fold into the shunt node,
which carries 6.3 pF. Above that loop's bandwidth the z-to-vgp gain is
gm8 / (gm8 + gm9), so the FVF gain falls with load at high frequency, the
mechanism of the architecture's Section 3.5 for keeping the crossover from
following the pass device's gm. M9 is a 1:5 copy of the pass device. MC has
sixteen units and carries 34 uA. On a droop, vout is coupled through 1 pF into
the source of a common-gate NMOS whose drain pulls a 200 kohm node low, and a
PMOS then charges M10's gate. On a release, vout is coupled through 1 pF into
the gate of an NMOS that discharges M10's gate and of one that turns on m9k,
a PMOS from vin to vgp. At rest the kick devices carry 0.1 to 0.5 uA and the
PMOS devices on vin sit at 0.1 V of VSG or less.

The variants below were run in this order. Each figure comes from
``signoff sim signoff/umafvf.toml BENCH --corner CORNER`` with the bench and
corner named in its row; margins are per load point, read from the loop files
of that run with meas/loopgain.tcl.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Variant
     - Bench, corner
     - Figures
   * - Existing core, as found
     - core_block, loop_fvf, tt
     - gain_10ns 0.44 and gain_20mhz 0.38 at 0.1 mA; FVF 30.3 deg at 10 mA
   * - z on 5 kohm to a follower of a servo node, slow buffer loop, K = 10, M10 at L = 0.15, kicks into the shunt node
     - loop_fvf, loop_buffer, load_step, psrr, tt
     - FVF 12.7 deg at 10 mA (25.6 MHz); buffer 27.3 deg; droop 289 mV and overshoot 332 mV with ringing near 22 MHz; 25.1 dB at 1 MHz
   * - Same, M10 at L = 0.5
     - loop_fvf, loop_buffer, tt
     - FVF 41.5, 57.7, 37.1 and 48.4 deg at 0, 0.1, 1 and 10 mA; buffer 70.0 deg at 10 mA
   * - Servo fed by a sixteenth share of the fold cascode
     - loop_fvf, ss_cold
     - loop gain negative at 1 mHz at 0, 0.1 and 1 mA, so no margin
   * - Same
     - loop_fvf, ff_hot
     - FVF 24.1, -10.4, -32.5 and 1.6 deg; the servo node sits at vin
   * - Servo fed by a 1/8 copy of MC, 5.4 pF on the follower's output
     - loop_fvf, tt and ff_hot
     - tt 30.5, 28.6, 51.2 and 80.8 deg; ff_hot 32.2, 22.8, 54.1 and 72.9 deg
   * - Passive lag of 10 kohm and 10.8 pF, servo removed
     - loop_fvf, tt
     - 32.0, 44.2, 59.9 and 66.7 deg
   * - 16 MC units, K = 5, 9 kohm, 16 pF lag
     - loop_fvf, psrr, load_step, tt
     - 48.1, 47.2, 53.8 and 50.9 deg; 29.8 dB at 1 MHz; droop 579 mV, overshoot 427 mV
   * - Kick couplings of 1.8 pF, plus a release kick that lifts z
     - load_step, tt
     - droop 1111 mV, overshoot 1211 mV, settling 10 us (limit cycle)
   * - Kick couplings of 0.5 pF, kicks into the shunt node only
     - load_step, tt
     - droop 619 mV, overshoot 345 mV, settling 2.71 us
   * - Kick couplings of 1.8 pF, 10 um pull-up into the shunt node
     - load_step, tt
     - droop 306 mV, overshoot 345 mV; vout rings up to 1.72 V inside the rising edge
   * - Kicks acting on vgp alone, none on the shunt node
     - load_step, tt
     - droop 747 mV, overshoot 598 mV, settling 3.37 us
   * - Droop kick into and release kick out of the shunt node, m9k, 1 pF couplings
     - load_step, tt
     - droop 235 mV, overshoot 203 mV, settling 1.13 us
   * - Same at the other corners, M8's drain on vss
     - load_step, loop_fvf, psrr, startup, ss_cold and ff_hot
     - ss_cold 288 and 208 mV, FVF 36.9 deg, 11.4 dB, start-up 25.8 us; ff_hot 163 and 243 mV, FVF 42.2 deg, 215 mV while disabled
   * - Shunt pull-up of 3.5 uA, drain switch on M8, 5.4 pF on the shunt node, 16 pF lag
     - loop_fvf, loop_buffer, load_step, startup, all corners
     - tt 45.2 deg, 239 and 272 mV; ss_cold FVF 31.6 and buffer 34.9 deg, start-up 18.3 us; ff_hot FVF 42.2 deg, 166 and 299 mV
   * - Fold-driven pull-up of M10's gate added
     - load_step, tt
     - droop 1068 mV, overshoot 599 mV, settling 10 us (limit cycle)
   * - Final: 6.3 pF on the shunt node, 22 pF lag, 11 kohm
     - every bench, every corner
     - the next table

The final version gave the figures below, all from
``signoff sim signoff/umafvf.toml BENCH --corner CORNER`` on the schematic.

=================================================  ===============  ===============  ===============
Figure                                             tt               ss_cold          ff_hot
=================================================  ===============  ===============  ===============
load_step droop / overshoot, mV                    364 / 288        299 / 254        178 / 318
load_step settling, us                             1.16             1.19             1.77
core_block gain_10ns, 0.1 / 10 mA                  1.98 / 0.14      2.09 / 0.03      0.73 / 0.12
core_block gain_20mhz, 0.1 / 10 mA                 2.39 / 0.089     2.38 / 0.021     0.78 / 0.079
core_block vgp conductance at 0.1 mA, mS           0.91             1.31             0.61
core_block slew down / up at 0.1 mA, V/us          30.8 / 20.3      21.7 / 18.5      46.1 / 20.3
loop_fvf, worst over 0 to 10 mA, deg               49.7             38.1 (1 mA)      44.1 (0.1 mA)
loop_buffer, worst, deg                            56.0             44.7 (1 mA)      63.7
loop_outer, worst, deg                             75.3             74.6             73.7
psrr_1mhz at 1.62 / 1.98 V, dB                     25.2 / 29.9      12.2 / 27.1      31.1 / 33.6
psrr_dc at 1.62 / 1.98 V, dB                       71.1 / 84.9      44.6 / 82.3      49.0 / 78.6
quiescent, uA                                      134              not a row        not a row
function vout_error_mv                             2.04             1.45             2.85
dc error_mv at 1.62 / 1.98 V, no mismatch          2.07 / 2.03      1.58 / 1.38      3.16 / 2.85
dc fvf_error_mv, worst supply                      0.42             6.9              29.1
startup settle_us / disabled_mv                    10.3 / 15        19.4 / 19        7.9 / 32
=================================================  ===============  ===============  ===============

The load step is still set by how fast M10 can take over M9's current. In the
typical-corner edge z has fallen 0.39 V within 50 ns, more than the 0.28 V
that vgp needs, but vgp has fallen only 0.21 V: M9 sources up to 2 mA into vgp
as it falls, and M10's gate rises only as fast as the kick and 2.8 uA of
pull-up charge 6.3 pF. The kick responds to the rate of fall of vout, so it
is weakest at the start of the edge, where the FVF loop, crossing near 5 MHz at
0.1 mA, is also slowest. The charge that the kick leaves on the shunt node is
corrected only by the slow buffer loop, so after the edge vout overshoots to
1.32 V. On the release M10's gate takes about 200 ns to discharge, and vout
stays near 1.48 V until it has. Every attempt to make the kicks stronger set
up a limit cycle near 30 MHz between the droop and release paths: the same
charge on the shunt node moves vgp far more at 10 mA than at 0.1 mA, because
M10's current, and with it its transconductance, grows from a few uA to
2.4 mA.

The margins trade against the load step. A larger shunt capacitor separates
the buffer loop from the FVF loop at ss, -40 C and 1 mA, where both cross near
5 MHz, and a larger lag capacitor keeps the lag zero below the 2 MHz crossover
at no load; both slow the large-signal response. At ss, -40 C and 1 to 10 mA z
sits within 0.1 V of vfb, the fold cascode leaves saturation and the FVF gain
collapses, which is why the slow-corner margin at 1 mA and the 1 MHz supply
rejection at 1.62 V both miss. A servo that returns MC to its rest current
avoided the lag capacitor, but its follower needs its gate above vin at
ff, 125 C and light load, and a servo fed from a share of the fold cascode
turned the cascodes' channel-length modulation into positive feedback at DC.

Rows still missed with this version: droop and overshoot at every corner,
phase_margin_fvf at ss_cold and ff_hot, phase_margin_buffer at ss_cold (by 0.3
deg), and psrr_1mhz at ss_cold and 1.62 V. reference_low_output is missed as
before (457, 669 and 1117 mV); it has no lockout and was not worked on. The
crossings were not run. The dc bench under signoff sim also printed the
accuracy rows over 30 mismatch samples, 5.7, 5.1 and 6.9 mV at 3 sigma at tt,
ss_cold and ff_hot. The core has no layout, so every figure is from the
schematic with estimated wire loads.
