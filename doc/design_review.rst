Design review
=============

The plan of umafvf was reviewed before design work by reviewers who had only
the requirements and the plan, and a second set of cases was found later by
reading the plan and the specification. The tables below keep each failing
case, its severity, what was done, and the check that covers it. "Row" names
a row of ``signoff/umafvf.toml`` (locked rows from the specification's limits,
project rows added here); "tcltest" names a test in ``tests/``. Findings whose
covering row is not yet met are on the pending list (``signoff/pending``).
Row figures are from ``signoff run signoff/umafvf.toml`` in the sign-off
step of ``.ci/run`` on 2026-12-25, with the drawn core as extracted; control
block figures are from ``signoff sim signoff/umafvf.toml control_block
--corner C`` at tt, ss_cold and ff_hot on the same day.

1 First review
--------------

The first review's findings, with the fix that went into the design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Gain taken at the pass gate caps the FVF loop near 16 mS (tt, 0.1 to
       10 mA).
     - High
     - Gain taken at z, which is held by 15 kohm to a 15 pF integrator and
       by a conductance that follows the pass current; vgp driven at low
       impedance by the folded FVF buffer and M9.
     - Rows droop (met) and phase_margin_fvf (pending at ss_cold and
       ff_hot).
   * - 2
     - The split pair divides the FVF error only by N+1; with N = 9 the
       accuracy budget overruns.
     - High
     - N = 49. The FVF's DC error is also small because z is high
       impedance at DC.
     - Rows accuracy, accuracy_high, accuracy_low, fvf_error, psrr_dc
       (met).
   * - 3
     - The buffer's own loop, loaded by the pass gate, has little margin.
     - High
     - The shunt node carries 1.5 pF behind about 5 kohm; M9 (K = 8) makes
       vgp's conductance grow with load; pass device at L = 0.18 um.
     - Row phase_margin_buffer (met).
   * - 4
     - Pass-device leakage exceeds IB_LDO at no load (ff_hot, 1.98 V).
     - High
     - L = 0.18 um; IB_LDO 60 uA. A second leak path (M8 and an LVT M10
       at 125 C) was found and fixed, see the failure note on hot
       leakage.
     - Rows accuracy and function at ff_hot (met).
   * - 5
     - PSRR at 1 MHz rests on loop gain that is absent at 10 mA.
     - High
     - z's lag network and M9 are referenced to vin, and the amplifier's
       Miller capacitor returns through a cascode source.
     - Rows psrr_dc (met) and psrr_1mhz (pending, 11.5 dB at ss_cold).
   * - 6
     - A follower from vfb cannot pull vgp low enough at ss_cold, 10 mA.
     - High
     - MC's current is folded into z, and M8, an LVT device 200 um wide
       with its well on z, follows it; the core drives vgp down to
       0.490 V, 62 mV below the 10 mA need.
     - Row regulation_slow (met); ``gate_range`` at every corner and the
       crossings (doc/pass_gate_range.rst).
   * - 7
     - The input never reaches 1.62 V at the pin, so a start time from a
       1.62 V crossing is undefined.
     - Medium
     - VIN through 0.1 ohm; bias start timed from the end of the ramp.
     - Row bias_startup (met); tcltest bias_start cases with a plateau
       exactly on the band edge.
   * - 8
     - Enable missing from two blocks; the output floats to VIN while
       disabled.
     - High
     - en and enb on every block; vbuf, vctrl, the buffer's inner nodes and
       the output clamped while disabled.
     - Rows disabled_output and startup (met).
   * - 9
     - Start-up allowances fill the 20 us window.
     - Medium
     - Bias within 1 us of the ramp's end. The amplifier slews at
       0.85 V/us at ss_cold (0.95 at tt), below the planned 1 V/us,
       since its compensation capacitor was doubled for the outer loop's
       margin at no load.
     - Rows startup (12.3 us at ss_cold) and bias_startup (met).
   * - 10
     - A railed loop can print a phase margin.
     - Medium
     - The loop measurement fails on no crossing and on an output more than
       0.1 V from 1.2 V; a phase lead past +180 degrees gives a negative margin.
     - tcltest loop cases (no crossing, railed, reversed, phase lead past 180).
   * - 11
     - A fault aimed at a mismatch row costs 180 runs.
     - Low
     - Faults are aimed at short benches: the swapped split pair at the
       function row, one run a corner.
     - Fault split_pair_swapped (caught by function); the model's fault
       is on the pending list.

2 Second review
---------------

The second review's cases, each run on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - M10 cannot turn on at the gate voltage that 10 mA needs at ss_cold.
       Shown in simulation: without a fold vgp stopped at 0.64 V from
       5 mA up.
     - High
     - M8's current is folded through a cascode into M10's gate, with its
       load referenced to vin.
     - Row regulation_slow (met); doc/pass_gate_range.rst.
   * - 2
     - The Miller amplifier passes 1 MHz supply ripple to vbuf.
     - High
     - The Miller capacitor returns through the reference-side cascode
       source; vin to vbuf is -33 to -39 dB at 1 MHz in the control block
       bench.
     - Row psrr_1mhz (pending at ss_cold; the remaining path is the
       core's).
   * - 3
     - The split pair does not divide a 150 mV FVF error in weak
       inversion.
     - High
     - Input units of W/L 0.5/16 in moderate inversion: a 60 mV error
       moves vout by 1.3 mV.
     - Project row fvf_error (pending, 70.4 mV at ff_hot and 1.98 V); the
       output error rows stay met.
   * - 4
     - A 3-sigma row on the error magnitude can pass a spread that misses
       36 mV.
     - Medium
     - Highest and lowest signed errors printed and held at +36 and
       -36 mV at 3 sigma.
     - Project rows accuracy_high and accuracy_low (met).
   * - 5
     - Resistor corners are never crossed with the transistors.
     - Medium
     - Crossings of ff hot with high res and cap and ss cold with low res
       and cap added, with the whole regulator from 0 mA.
     - ``make crossings`` (doc/crossings.rst).

3 Review of the first whole regulator
-------------------------------------

The first whole regulator was read as netlists and as waveforms, and its
findings changed the core. Each is covered by the check named below, with
the figure of the CI run named at the head of this document.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The FVF loop's dominant pole sat inside the core (z slewed into a
       25 pF lag capacitor); at tt the output fell 550 mV in a 0.1 to
       10 mA step and the outer loop recovered it.
     - High
     - The lag network is gone. z is held by 15 kohm to an integrating
       node and by a conductance that follows the pass current, and
       class-AB kicks drive the shunt node from z within the edge.
     - Rows droop, overshoot and settling (met, at most 142.5 mV,
       144.3 mV and 0.75 us); ``core_block``'s gain and slew figures;
       ``load_step``'s vctrl_excursion_mv (58 to 141 mV, against 370 mV in
       the first cut).
   * - 13
     - The release held the output at VIN for up to 1.2 us, with M10's
       gate held by a 5 pF Miller capacitor.
     - High
     - The Miller network is gone; xkn discharges the shunt node and xkv
       pulls vout down on a rise of z.
     - Row overshoot at every corner (met, 144.3 mV at worst); row
       overshoot_crossings (pending, 178.5 mV at 125 C).
   * - 14
     - A margin read that the transient does not show (buffer loop,
       ff_hot, 0.1 mA, -89.9 deg).
     - Medium
     - Each loop bench runs a small load step at every load and prints its
       overshoot; the loop gain of that case had a pair of right-half-plane
       poles, so no Bode margin applied, and the measurement now refuses
       such a loop gain (doc/loop_crosscheck.rst).
     - overshoot_pct and peak_ns figures of loop_fvf, loop_buffer and
       loop_outer; tcltest loop and ringing cases.
   * - 15
     - Supply rejection at 1 MHz at ss_cold, 1.62 V, 10 mA was 7.4 dB.
     - High
     - Faster FVF loop without the lag network; pass device sized at that
       corner (doc/pass_device.rst).
     - Row psrr_1mhz at 1.62 and 1.98 V (21.6 to 25.1 dB at tt and ff_hot,
       11.5 dB at ss_cold and 1.62 V, pending).
   * - 16
     - Capacitor area that no budget counted (25 pF lag network, 14.5 pF
       in the amplifier).
     - Medium
     - The lag network is gone; the core's MIM is 15 pF at zref, 4.4 pF at
       zhf, 1.5 pF on the shunt node and 2.5 pF of coupling. The drawn
       core's area is reported by sign-off.
     - The area figure of ``signoff run signoff/umafvf_core.toml``
       (32,045 um2); the datasheet's area table is still to be written.
   * - 17
     - Without the lag network z keeps either its DC level or its pole.
     - High
     - z's resistance ends on zref, a 15 pF integrator, so z is free at DC
       and MC returns to its rest current.
     - Rows regulation_slow and function at ss_cold (met, 1.1 mV);
       ``make crossings`` (doc/crossings.rst).
   * - 18
     - The buffer's own loop had no compensation left once the shunt node
       was bare.
     - High
     - vgp held at 1.2 mS at light load by M9 (K = 8) and the vgp
       mirror; the shunt node gets 1.5 pF behind about 5 kohm.
     - Rows phase_margin_buffer (met, 52.6 deg at worst) and quiescent
       (148.4 uA, met).
   * - 19
     - At 10 mA nothing lowered the FVF gain, so M9's pole fell below the
       crossover.
     - High
     - The load-following conductance on z lowers the gain with the pass
       current.
     - Row phase_margin_fvf at 10 mA (met at 10 mA; the row is pending at
       0 mA at ss_cold and ff_hot); row fvf_gain_10ma of ``signoff/umafvf_core.toml``
       (``core_block``'s gain_20mhz_10ma at most 1, met).
   * - 20
     - The droop estimate was optimistic.
     - Medium
     - Targets set from the refitted estimate; the circuit is judged by
       its own load step.
     - Rows droop and overshoot at ff_hot (met).
   * - 21
     - Supply rejection at 1 MHz had no window against the margins.
     - High
     - Pass device sized at ss_cold, 1.62 V for gm·ro of at least 0.5·K
       (20 for 5 mm, doc/pass_device.rst); outer loop crossing near
       0.8 MHz.
     - Rows psrr_1mhz at 1.62 V (pending, 11.5 dB at ss_cold) and
       phase_margin_outer at 0 mA (met, 74.6 deg at worst).

4 Load step at the crossings
----------------------------

The load step was rerun at a 0.25 ns step, after either edge and at the
crossings of input and temperature.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 22
     - ss, 125 C, 1.98 V: kicks overdrive the pass gate, droop 502 mV.
     - High
     - M10 40 um, droop kick degenerated, M9 1:8, vref filtered.
     - Rows droop_crossings, overshoot_crossings, step_convergence.

5 FVF margin at 1 mA
--------------------

The FVF loop was run at each load point at the crossings and on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - 1 mA, 1.98 V, -40 C: FVF margin 37.2 deg; schematic ff_hot 40.2 deg.
     - Medium
     - None kept: damping z costs the droop (doc/failures/core-fvf-margin-1ma.rst).
     - Rows phase_margin_fvf_1ma_crossings, umafvf_schematic (pending).
