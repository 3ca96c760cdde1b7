Crossed corners
===============

Before the corners count as closed, each block's shortest bench and the
whole regulator run once at the corners that the specified ranges allow
beyond the three sign-off corners. The kit ties res and cap together, so the
crossings with low and high capacitance are also those with low and high
resistance, which the second review asked for (the slow corner with low res
gives the core's IB_LDO the least current, the fast corner with high res the
least margin over the pass device's leakage). The runs are ``make
crossings`` on 2026-12-24; the configuration is ``benches/crossings.toml``.
The DC bench runs at 1.62 V and 1.98 V at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function error, 5 mA (mV)
     - DC error, 0 to 10 mA (mV)
     - FVF error (mV)
     - Bias current (uA)
     - Outer loop margin (deg)
   * - ss, -40 C, 1.98 V
     - 0.89
     - 0.90
     - 12.9
     - 2.95
     - 84.8
   * - ff, 125 C, 1.62 V
     - 1.02
     - 1.70
     - 36.4
     - 5.24
     - 82.7
   * - ss, -40 C, 1.62 V, low res and cap
     - 0.86
     - 1.06
     - 29.6
     - 3.82
     - 81.1
   * - ff, 125 C, 1.98 V, high res and cap
     - 0.84
     - 1.49
     - 43.2
     - 3.97
     - 85.5

Every crossing regulates and meets the DC rows, from no load up. The outer
loop margin is that of the control block's own bench, with its stand-in for
the core. The only miss
is at 20 mA, outside the specified load: at ss, -40 C with low res and cap and
1.62 V the output falls to 1.097 V (103 mV of error), because the pass gate
would need to go below 0.50 V. The 20 mA row is a stretch row and gates
nothing, so the case is not kept as a row of its own.
