Crossed corners
===============

Before the corners count as closed, each block's shortest bench, the whole
regulator and the load step run once at the corners that the specified
ranges allow beyond the three sign-off corners. The kit ties res and cap
together, so the crossings with low and high capacitance are also those with
low and high resistance (the slow corner with low res gives the core's
IB_LDO the least current, the fast corner with high res the least margin
over the pass device's leakage). The runs are ``make crossings`` on
2026-12-25, with the drawn core as extracted; the configuration is
``benches/crossings.toml``. The DC bench runs from no load to 10 mA at
1.62 V and 1.98 V at each crossing, and the figures below are its nominal
samples. The crossings of input and temperature with res and cap following
the transistors are rows of sign-off (droop_crossings and the rows beside
it), and are not repeated here.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function error, 5 mA (mV)
     - DC error, 0 to 10 mA, 1.62 / 1.98 V (mV)
     - FVF error, 1.62 / 1.98 V (mV)
     - Droop, overshoot (mV)
     - Core bias current (uA)
     - Outer loop margin (deg)
   * - ss, -40 C, 1.98 V
     - 1.14
     - 1.06 / 1.14
     - 21.4 / 3.0
     - 87.0, 98.3
     - 2.95
     - 84.6
   * - ff, 125 C, 1.62 V
     - 2.12
     - 2.30 / 2.57
     - 51.8 / 70.4
     - 136.3, 162.4
     - 5.24
     - 82.5
   * - ss, -40 C, low res and cap
     - 1.11
     - 1.23 / 1.32
     - 22.7 / 3.2
     - 89.5, 103.6
     - 3.82
     - 80.9
   * - ff, 125 C, high res and cap
     - 2.06
     - 2.07 / 2.29
     - 65.3 / 85.0
     - 203.8, 370.3
     - 3.97
     - 85.4

Two cases fail. At ff, 125 C with high res and cap and 1.98 V the release
overshoots 370.3 mV, and the output then falls 203.8 mV below its level
before the release (settling 1.30 us, the step converged within 0.01 mV).
The pass gate rises only as fast as z, and with high res and cap z's
pull-up charges more capacitance at a lower current. The core before the
repair of the load step reads 395.4 and 206.0 mV at the same crossing (raw
ngspice run of the same deck), so this case is not new. It is listed in
``signoff/pending`` and not mended. At ff, 125 C the FVF load error reaches
85.0 mV with high res and cap (70.4 mV at the sign-off corner), against the
project's 60 mV; it is covered by the fvf_error row, also pending. The
output error there stays at 2.3 mV, because the split pair divides the FVF
error by 50. The no-load relaxation cycle that the earlier core showed at
ss, -40 C, low res and cap, 1.98 V is gone (1.32 mV). The outer loop margin
is that of the control block's own bench, with its stand-in for the core.
Every other crossing regulates, meets the DC rows from no load up and meets
the load-step rows.
