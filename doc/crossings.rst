Crossed corners
===============

Before the corners count as closed, each block's shortest bench and the
whole regulator run once at the corners that the specified ranges allow
beyond the three sign-off corners. The kit ties res and cap together, so the
crossings with low and high capacitance are also those with low and high
resistance, which the second review asked for (the slow corner with low res
gives the core's IB_LDO the least current, the fast corner with high res the
least margin over the pass device's leakage). The runs are ``make
crossings`` on 2026-12-24, with the drawn core as extracted; the
configuration is ``benches/crossings.toml``. The DC bench runs from no load
to 10 mA at 1.62 V and 1.98 V at each crossing, without mismatch in the
figures below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function error, 5 mA (mV)
     - DC error, 0 to 10 mA, 1.62 / 1.98 V (mV)
     - FVF error, 1.62 / 1.98 V (mV)
     - Core bias current (uA)
     - Outer loop margin (deg)
   * - ss, -40 C, 1.98 V
     - 1.14
     - 1.08 / 1.14
     - 21.9 / 3.5
     - 2.95
     - 84.8
   * - ff, 125 C, 1.62 V
     - 2.11
     - 2.28 / 2.56
     - 50.5 / 69.3
     - 5.24
     - 82.7
   * - ss, -40 C, low res and cap
     - 1.11
     - 1.23 / 272.3
     - 23.5 / 260.8
     - 3.82
     - 81.1
   * - ff, 125 C, high res and cap
     - 2.05
     - 2.05 / 2.28
     - 63.8 / 84.0
     - 3.97
     - 85.5

Two cases fail. At ss, -40 C with low res and cap and 1.98 V the output sits
near 1.45 V at no load and 0.1 mA, and regulates from 1 mA up. This is the
no-load relaxation cycle of the extracted core, which the sign-off corner
ss_cold at 1.98 V shows in 6 of its 30 mismatch samples
(``failures/core-extracted-no-load-cycle.rst``, which also records the
runs made on this crossing to find its cause). It is covered by the
accuracy rows, which are pending for it, and is not kept as a row of its
own. At ff, 125 C the FVF load error reaches 84.0 mV with high res and cap
(69.3 mV at the sign-off corner), against the project's 60 mV; it is
covered by the fvf_error row, also pending. The output error there stays
at 2.3 mV, because the split pair divides the FVF error by 50. The outer
loop margin is that of the control block's own bench, with its stand-in for
the core. Every other crossing regulates and meets the DC rows from no load
up.
