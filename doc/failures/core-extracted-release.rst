Extracted core: release overshoot and loop margins
==================================================

The drawn core (layout/umafvf_core.tcl), in its first extraction with core
candidate e's sizes (``signoff run signoff/umafvf_core.toml --only
drc,lvs,pex``), carried 5.7 pF of wiring capacitance, of which 966 fF sat on
vgp (786 fF inside the pass-device array), 282 fF on z, 203 fF on vfb and
97 fF on the shunt node, read from the extracted netlist. The first
extraction met DRC and LVS but lost rows that the schematic had met. With
the schematic's sizes of core candidate e, ``signoff sim signoff/umafvf.toml
load_step --corner C`` on the merged extraction read the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop (mV)
     - Overshoot (mV)
     - FVF margin (deg)
   * - tt
     - 137.9
     - 156.5
     - 41.2
   * - ss_cold
     - 135.0
     - 135.7
     - not run
   * - ff_hot
     - 144.4
     - 182.2
     - 32.7

The FVF margin is the worst of ``loop_fvf`` over its four loads, at 0 and
0.1 mA. Hand runs of the load-step deck with the extracted capacitors
added to the schematic, one node's left out at a time, showed that the shunt node and the fold and vfb nodes each cost
about 10 mV of droop, and z and vgp about 2.5 deg each.

The release is the harder edge. At ff_hot the load falls from 10 to 0.1 mA
in 100 ns, and vgp must rise from 1.34 V to 1.70 V. M10 lets go once the
shunt node is discharged, but the pull-up then comes from M9, whose current
falls with the pass current, so vgp slows to about 5 V/us over its last
0.1 V while the pass device still carries milliamps into 100 pF. The fix
tried was more release kick, since xkn discharges the shunt node and xkv
pulls vout down while z rises. The steps were run in this order on the
extraction, each with ``make extracted`` and ``signoff sim
signoff/umafvf.toml load_step --corner C``.

.. list-table::
   :header-rows: 1

   * - Step
     - tt droop, overshoot (mV)
     - ff_hot droop, overshoot (mV)
     - Kept
   * - xkv 16 to 32 um
     - 136.3, 151.8
     - 145.5, 175.4
     - yes
   * - xkn 16 to 32 um
     - 140.4, 138.2
     - 146.7, 162.6
     - yes
   * - xkn 32 to 48 um
     - 146.1, 130.3
     - 148.3, 162.0
     - no, droop rises and ff_hot does not move
   * - PMOS pair diodes narrowed (core-margins.rst)
     - 144.3, 139.2
     - 135.8, 159.4
     - yes
   * - xkv 32 to 64 um
     - 141.6, 134.2
     - 136.0, 150.6
     - no, quiescent 154.4 uA
   * - Kick bias cut fourfold (xknb L = 8 um), xkv 64 um
     - 139.4, 170.8
     - 138.3, 200.3
     - no, the kicks start from deeper weak inversion
   * - xkv 24 um
     - 145.0, 141.5
     - 136.6, 162.7
     - yes, quiescent 149.9 uA
   * - Shunt resistor 2.7 to 2.1 kohm
     - 141.9, 142.4
     - 138.7, 163.5
     - yes, for the buffer margin

Every xkv unit rests at the kick bias, and its current is drawn from vout,
so it counts in the quiescent row. At xkv 32 um the quiescent current read
150.8 uA (``signoff sim signoff/umafvf.toml quiescent --corner tt``), so the
release kick is held at 24 um. The overshoot at ff_hot therefore stays
13.5 mV over its limit. A pull-up of vgp that acts only while z rises,
rather than a larger standing current, is the change left to make.

The buffer's own loop lost about 10 deg at 10 mA on the extraction
(44.2 deg at tt and 41.3 deg at ss_cold, crossing near 110 MHz, in
``signoff sim signoff/umafvf.toml loop_buffer --corner C``), because the
wiring adds poles above 100 MHz. The shunt resistor sets the flat loop gain
above 20 MHz, and at 2.1 kohm the crossing falls to about 100 MHz with
49.4, 46.8 and 51.2 deg at tt, ss_cold and ff_hot.

The FVF margin at light load stays below 45 deg on the extraction (39.5,
39.0 and 35.9 deg). The record of the schematic attempts (core-margins.rst)
traces about 25 deg of it to the outer loop, which makes vctrl follow vout
near the no-load crossover, and about 9 deg to the zref integrator's zero.
Both lie outside what a resize of the core can change without losing the
load-step rows.
