Pass device
===========

1 Choice
--------

The pass device MPASS is a thin-oxide PMOS at L = 0.18 um, made of five
units of W = 1000 um in 200 fingers each, 5 mm in all. Its width is set at
the corner where it is hardest to drive and where supply rejection is
weakest: ss, -40 C, with 1.62 V at the input and 10 mA of load. There it
must give enough loop gain for the supply rejection at 1 MHz (gm·ro of at
least 0.5·K, which is 4 for K = 8) while its gate stays within the range
that the buffer reaches.

The figures below come from ``signoff sim signoff/umafvf.toml pass_device
--corner C`` (``benches/pass_device.sp``), which holds the drain at 1.2 V,
finds the gate voltage that gives 10 mA for three, four and five units, and
reads the operating point there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Width (mm)
     - Gate for 10 mA (V)
     - gm (mS)
     - gm·ro
     - Cgg (pF)
     - Vdsat (V)
   * - ss, 1.62 V, -40 C
     - 3
     - 0.518
     - 131
     - 19.1
     - 3.17
     - 0.132
   * - ss, 1.62 V, -40 C
     - 4
     - 0.539
     - 145
     - 19.8
     - 4.16
     - 0.117
   * - ss, 1.62 V, -40 C
     - 5
     - 0.554
     - 155
     - 20.2
     - 5.13
     - 0.107
   * - tt, 1.8 V, 27 C
     - 5
     - 0.909
     - 131
     - 19.7
     - 4.89
     - 0.121
   * - ff, 1.98 V, 125 C
     - 5
     - 1.329
     - 106
     - 19.1
     - 4.67
     - 0.144

2 Reasons
---------

Every width meets the gm·ro condition four times over, because with 0.42 V
across it and a Vdsat near 0.11 V the device stays saturated at the slow
corner. Width therefore buys gate margin and transconductance, not gain.
The core drives the pass gate no lower than 0.490 V at ss, -40 C, 1.62 V
(``signoff sim signoff/umafvf.toml gate_range --corner ss_cold`` on
2026-12-25, on the extracted core), so the 5 mm device keeps 62 mV of
margin at 10 mA, where 3 mm would keep about 28 mV. The larger gm also lowers the gate swing that a load step asks for.
The price is the gate capacitance, 5.1 pF at 10 mA, which M9 (K = 8) and
the buffer's current pay for, and the array's area.

Note that the supply rejection still missed at ss, -40 C, 1.62 V is not set
by this device. There z sits at 0.13 V and the fold cascode leaves
saturation, so the FVF gain at 1 MHz is low (see the record of core
candidate e in the failure notes).
