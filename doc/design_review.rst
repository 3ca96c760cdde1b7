Design review
=============

The plan of umafvf was reviewed before design work by reviewers who had only
the requirements and the plan, and a second set of cases was found later by
reading the plan and the specification. The tables below keep each failing
case, its severity, what was done, and the check that covers it. "Row" names
a row of ``signoff/umafvf.toml`` (locked rows from the specification's limits,
project rows added here); "tcltest" names a test in ``tests/``. Findings whose
covering row is not yet met are on the pending list (``signoff/pending``).
Row figures are from ``signoff run signoff/umafvf.toml`` on 2026-12-24 (the
sign-off step of ``.ci/run``); control block figures are from ``signoff sim
signoff/umafvf.toml control_block --corner C`` at tt, ss_cold and ff_hot on
the same day.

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
     - Gain taken at z with a lag network (3 kohm, 50 pF) that bounds it
       above 1 MHz; vgp driven at low impedance by the folded FVF buffer
       and M9.
     - Rows droop and phase_margin_fvf (both pending).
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
     - Miller network (5 pF, 3 kohm) from vgp to M10's gate; M9 (K = 20)
       makes vgp's conductance grow with load; pass device at L = 0.18 um.
     - Row phase_margin_buffer (pending: a resonance at ff_hot, 0.1 mA).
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
     - Rows psrr_dc (met) and psrr_1mhz (pending, 7.4 to 19.4 dB).
   * - 6
     - A follower from vfb cannot pull vgp low enough at ss_cold, 10 mA.
     - High
     - MC's current is folded into z, which reaches 0.08 V; M8 is 200 um
       wide at 12 uA.
     - Row regulation_slow (met); ``make core_block`` at every corner and
       the crossings (doc/pass_gate_range.rst).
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
       margin at no load; start-up still settles in 16.4 us.
     - Rows startup (16.4 us at ss_cold) and bias_startup (met).
   * - 10
     - A railed loop can print a phase margin.
     - Medium
     - The loop measurement fails on no crossing and on an output more than
       0.1 V from 1.2 V; a lead past +180 degrees gives a negative margin.
     - tcltest loop cases (no crossing, railed, reversed, lead past 180).
   * - 11
     - A fault aimed at a mismatch row costs 180 runs.
     - Low
     - Faults are to be aimed at short benches.
     - Not built yet (faults are on the pending list).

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
     - Row psrr_1mhz (pending; the remaining path is the core's).
   * - 3
     - The split pair does not divide a 150 mV FVF error in weak
       inversion.
     - High
     - Input units of W/L 0.5/16 in moderate inversion: a 60 mV error
       moves vout by 1.3 mV. The FVF's DC error is at most 36 mV.
     - Project row fvf_error (met, at most 60 mV).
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
