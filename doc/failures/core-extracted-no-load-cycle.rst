Extracted core: no-load relaxation cycle under mismatch
======================================================

With the drawn core simulated as extracted, the accuracy rows fail at
ss, -40 C and 1.98 V. In the sign-off step of ``.ci/run`` on 2026-12-24,
6 of the 30 mismatch samples of the dc bench read output errors of 274 to
335 mV at no load and 0.1 mA, which gives 415.8 mV at 3 sigma against
36 mV. The other 24 samples read at most 4.5 mV, and the corner at 1.62 V
reads 34.1 mV at 3 sigma. The schematic of the same cells passes the same
case with 5.2 mV (``signoff sim signoff/umafvf.toml dc --corner ss_cold
--at vdd=1.98 --schematic``).

The deck of sample 2, rerun with the core's nodes saved, shows no fixed
operating point. From the end of the input ramp vout swings between 1.1 V
and the input (1.98 V) with a period of 2 to 4 us. vctrl follows it between
0.27 V and 1.2 V, and the shunt node switches M10 fully on and off, so the
pass gate jumps between 0.83 V and 1.98 V. The dc bench averages vout over
2 us, which reads as the large error.

The same cycle appears without mismatch at the crossing of ss, -40 C,
1.98 V with low res and cap (``make crossings``), which was used to look for
its cause. Each step below edits the merged extraction of that run's deck
and reruns it in ngspice; the figure is vout at no load.

.. list-table::
   :header-rows: 1

   * - Change to the extracted netlist
     - vout at no load (V)
   * - none
     - 1.453
   * - every wiring capacitor removed
     - 1.201
   * - the wiring capacitors of vout, vgp, z or kng removed, one net at a
       time
     - 1.201 each
   * - those of shunt, kpg, vfb or fold removed, one net at a time
     - 1.435 to 1.452
   * - one capacitor removed (vgp to vout, vin to vout, kng to z or kng to
       vss)
     - 1.425 to 1.450
   * - xkv at 16 or 8 um
     - 1.453 to 1.455
   * - xkn at 24 um
     - 1.423
   * - xkn at 16 um, as in core candidate e
     - 1.201

No single parasitic sets the cycle, and the wider release kick on the
shunt node (xkn at 32 um, which the release overshoot needed) tips the
crossing into it. With xkn back at 16 um in the cells and the layout, the
crossing regulated, but the ss_cold corner at 1.98 V still read 420.2 mV at
3 sigma (``signoff sim signoff/umafvf.toml dc --corner ss_cold --at
vdd=1.98``) and the overshoot rose to 155.0 mV at tt and 176.1 mV at ff_hot,
so that change was not kept.

The FVF loop's margin at light load is the likely cause, although the
runs above do not prove it. On the extraction it reads 39.0 deg at ss_cold and no load (``signoff sim signoff/umafvf.toml
loop_fvf --corner ss_cold``), against 46.2 deg on the schematic, and the
samples whose mismatch lowers it further would fall into the cycle that
core candidate e's overflow sink suppressed on the schematic. The same margin is
on the pending list, with its records. The rows stay pending until the
light-load FVF margin is restored on the extracted core.
