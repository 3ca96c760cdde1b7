FVF margin at ff 125 C, rejection at ss -40 C and the FVF load error
=====================================================================

1 Design
--------

The core is the class-AB kick core of the note "Class-AB kicks on the shunt
node, z load returned to a capacitor" with one resize. The two diodes of the
PMOS pair in umafvf_zload (xpda, xpdb) are 2.5 um wide instead of 10 um, and
the two pair devices (xpea, xpeb) are 40 um in two fingers instead of 80 um in
four. No device was added or removed and no net changed, so the rules of
benches/loop.tcl are as they were.

At ff 125 C the threshold of the LVT PMOS falls to about 40 mV. The 10 um
diodes then sat at 4 to 12 mV across at light load, well out of saturation,
so their forward current was about three times the copy current, and each
pair device conducted 140 uS at 0.1 mA against 15 uS at tt. Below the corner
of zhf that conductance loads z with zhf's 4.4 pF, which lagged z just where
the no-load FVF loop crosses. The
narrow diodes stay saturated. The pair devices are 16 diode widths, twice the
old ratio, so that the pair still damps the loop at 1 mA.

The FVF margin at ff 125 C rose from 37.2 to 42.1 degrees and the ff load
step improved. The rejection row at ss -40 C and 1.62 V and the FVF load
error at ff 125 C and 1.98 V are unchanged. Sections 3 to 5 give the attempts
and the reasons, and Section 6 what would follow.

2 Figures of the version handed over
------------------------------------

Every figure in the table below comes from ``signoff sim signoff/umafvf.toml
BENCH --corner C`` on the committed cells. Phase margins are the worst of 0,
0.1, 1 and 10 mA. Where two figures are given they are for 1.62 V and 1.98 V.
The dc figures are the nominal lines of the same runs, without mismatch.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - load_step droop, overshoot (mV), settle (us)
     - 130.7, 142.7, 0.72
     - 135.1, 127.3, 0.63
     - 117.3, 134.4, 0.74
   * - loop_fvf pm (deg) at 0, 0.1, 1, 10 mA
     - 47.2, 51.5, 49.1, 51.0
     - 46.2, 51.4, 52.8, 81.6
     - 42.1, 43.6, 44.0, 43.9
   * - loop_buffer pm (deg)
     - 59.2
     - 55.1
     - 62.1
   * - loop_outer pm (deg)
     - 75.5
     - 77.2
     - 74.1
   * - psrr 1 MHz (dB)
     - 22.7, 26.7
     - 12.1, 26.4
     - 22.1, 25.3
   * - psrr DC (dB)
     - 61.4, 66.5
     - 49.1, 65.6
     - 60.1, 66.3
   * - function vout_error (mV)
     - 1.43
     - 0.98
     - 2.31
   * - dc error, no mismatch (mV)
     - 1.33, 1.57
     - 1.08, 1.16
     - 2.28, 2.55
   * - dc fvf_error (mV)
     - 5.7, 21.8
     - 20.7, 3.1
     - 51.2, 69.4
   * - startup settle (us), disabled (mV)
     - 9.5, 14.9
     - 12.4, 17.5
     - 7.4, 32.0
   * - quiescent (uA)
     - 149.0
     - not run
     - not run

The core's own figures below come from ``signoff sim signoff/umafvf.toml
core_block --corner C``, the first value at 0.1 mA and the second at 10 mA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_10ns
     - 2.13, 0.63
     - 2.42, 0.45
     - 1.21, 0.53
   * - gain_20mhz
     - 2.17, 0.40
     - 2.43, 0.32
     - 1.26, 0.30
   * - vgp_conductance_ms at 0.1 mA
     - 1.40
     - 2.08
     - 0.99
   * - slew down, up at 0.1 mA (V/us)
     - 209, 20.9
     - 97, 19.2
     - 118, 21.3
   * - slew down, up at 10 mA (V/us)
     - 23.6, 24.6
     - 31.8, 44.0
     - 18.2, 16.9

At 10 mA the supply carries 11.40 mA at tt, 11.67 mA at ss_cold and 11.21 mA
at ff_hot (raw ngspice transients of the whole regulator, read 8 us after the
load reached 10 mA), as before the change. The dc and startup benches show no
relaxation cycle at any corner (v0 at 1.2011 V at ss_cold). The crossings and
the 30-sample mismatch rows were not examined.

3 FVF margin at ff 125 C
------------------------

Three commands made the figures of this section. ``signoff sim`` is
``signoff sim signoff/umafvf.toml BENCH --corner C``. A hand loop run is
benches/loop.sp run in ngspice on the netlist that benches/loop.tcl writes,
with the variant edited into it, measured with ``tclsh meas/loop.tcl``. It
reads exactly the signoff figures on unchanged cells. A raw load step is
benches/load_step.sp run in plain ngspice with the corner's model header and
the cells with their include lines removed, measured with ``tclsh
meas/load_step.tcl``. It reads within 0.1 mV of ``signoff sim``.

Margins are given at 0, 0.1, 1 and 10 mA, and load steps as droop and
overshoot at tt, ss_cold and ff_hot. The core as found reads 37.2, 38.9, 45.5
and 44.1 degrees at ff_hot, and 125.5 / 143.0, 133.9 / 126.6 and
123.0 / 142.8 mV.

3.1 Where the phase goes
~~~~~~~~~~~~~~~~~~~~~~~~

The fvf break at z also opens the outer loop, which reaches MC's gate through
vctrl. In hand loop runs with vctrl held by 1 F the ss_cold margin at no load
reads 68.7 degrees instead of 46.0. From 1 to 10 MHz vctrl follows vout with a
flat ratio of about 0.43 through the control block's input and Miller
capacitors, at +57 degrees at 3 MHz. MC then sees 0.77 - 0.36j of the output
error, which costs about 25 degrees at the no-load crossover near 3 MHz. The
same path adds phase lead at 10 to 20 MHz, where the 1 mA loop crosses. With zref
replaced by 1 nF in a hand loop run, the ff_hot margins read 45.8, 43.7, 45.9
and 44.2 degrees, so the zref zero costs about 9 degrees at no load.

3.2 Capacitor on vctrl
~~~~~~~~~~~~~~~~~~~~~~

A capacitor from vctrl to vss filters the control block's feedthrough. With
5 pF (hand loop, ff_hot) the margins read 57.7, 60.1, 37.2 and 41.9 degrees,
because the phase lead at 1 and 10 mA goes with the lag. With 2 pF the raw psrr
deck read 10.7 dB at ss_cold and 1.62 V (12.1 before), and 20.9 dB at tt and
ff_hot at 1.62 V. Dropped, as it moves both rows the wrong way at 1 and
10 mA.

3.3 PMOS pair diodes saturated (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The version of Section 1. ``signoff sim`` reads 42.1, 43.6, 44.0 and 43.9
degrees at ff_hot, 47.2 and 46.2 degrees at tt and ss_cold, and load steps of
130.7 / 142.7, 135.1 / 127.3 and 117.3 / 134.4 mV. Hand loop runs of other
pair sizes at ff_hot, with zhf as found, gave the margins in the table below.

.. list-table::
   :header-rows: 1

   * - Diodes, pair devices (um)
     - Margins at ff_hot (deg)
   * - 10, 80 (as found)
     - 37.2, 38.9, 45.5, 44.1
   * - 5, 80
     - 36.5, 37.0, 51.2, 41.6
   * - 5, 60
     - 39.6, 40.9, 46.3, 43.7
   * - 2.5, 40 (kept)
     - 42.1, 43.6, 44.1, 43.9
   * - 2.5, 30
     - 43.1, 45.4, 38.0, 45.0
   * - 2.5, 20
     - 43.1, 46.8, 30.1, 45.0

With fewer pair widths the pair's conductance and capacitance on z fall,
the 1 mA loop crosses near 29 MHz, and the phase falls fast there once the
control block's phase lead is gone.

3.4 Larger zhf
~~~~~~~~~~~~~~

zhf at three units of 30 x 30 um (5.4 pF) instead of 27 x 27 um. ``signoff
sim`` read 39.2, 40.9, 46.8 and 48.6 degrees at ff_hot, and load steps of
133.8 / 157.7, 154.9 / 132.4 and 123.7 / 164.0 mV. With the pair of
Section 3.3 it read 43.4, 44.8, 45.1 and 48.6 degrees and 140.2 / 156.2,
156.2 / 133.4 and 124.6 / 153.6 mV. Dropped. In the tt release of the core as
found z rose at only 1.6 V/us, pulled up by the 20 uA of xpsrc against zhf
and zref, and a larger zhf slows it further.

3.5 IB_LDO of 40 uA
~~~~~~~~~~~~~~~~~~~

IB_LDO at 20 fingers instead of 28, with the pair of Section 3.3 and zhf of
5.4 pF. MC rests at 20 uA, the pass device carries less at no load, and the
no-load loop crosses at 1.6 MHz below the feedthrough. ``signoff sim`` read
49.3, 46.5, 58.0 and 50.7 degrees at ff_hot (46.7 at tt, 46.1 at ss_cold), and
load steps of 402 / 172, 559 / 159 and 199 / 165 mV. Dropped, since z's swing
and MC's gain fall with the current.

3.6 zref doubled
~~~~~~~~~~~~~~~~

Eight more 30 x 30 um units on zref (30 pF), with the pair of Section 3.3.
``signoff sim`` read 46.7, 46.2, 44.2 and 43.9 degrees at ff_hot (49.3 at tt,
51.7 at ss_cold) and load steps of 136.4 / 151.8, 146.4 / 130.4 and
121.7 / 155.9 mV. Raw load steps of the larger zref alone read 131.4 / 152.8
mV at tt and 123.6 / 166.2 mV at ff_hot. Dropped. While z swings, rz pulls it
back towards zref, and a larger zref stays behind for longer.

3.7 Release kicks doubled
~~~~~~~~~~~~~~~~~~~~~~~~~

xkn, xkv and their diode xknd at twice the width, on the version of
Section 3.6, so that the rest currents stay the same. ``signoff sim`` read
overshoots of 153.6 mV at tt and 159.9 mV at ff_hot, and 43.2 degrees at
ff_hot. Dropped.

3.8 Single resizes on the kept version
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each resize in the table below was run alone on the version of Section 3.3.
Margins at ff_hot come from hand loop runs and load steps from raw load
steps. The xcff and M9 margins were run on the core as found and the rz
margins on the core with zhf of 5.4 pF, so these three are given as changes.

.. list-table::
   :header-rows: 1
   :widths: 28 34 38

   * - Resize
     - Margins at ff_hot (deg)
     - Load steps (mV)
   * - M8 400 um
     - 46.4, 43.2, 40.4, 41.9
     - 151.6 / 142.8, 133.9 / 126.1, 157.7 / 131.7
   * - xcff 30 x 30 um (1.8 pF)
     - +1.4, +3.5, -3.6, -0.5
     - 135.2 / 150.4, 127.9 / 134.0, 127.4 / 138.8
   * - rz 12 kohm
     - -0.7, -0.3, +4.1, +1.0
     - 144.5 / 162.8, 157.0 / 136.4, 126.4 / 173.8
   * - M9 1:7
     - +0.2, +0.4, +2.1, -0.1
     - 129.3 / 136.1, 136.9 / 151.4, 114.0 / 125.0
   * - cascode xncas 80 um
     - 40.5, 40.7, 46.5, 50.9
     - 123.4 / 142.1, 125.9 / 118.6, 121.8 / 142.2
   * - xnbc L = 6 um (vbc higher)
     - not run alone
     - 130.6 / 136.6, 143.2 / 115.4, 125.4 / 165.4
   * - xnbc 1 um wide (vbc lower)
     - 41.5, 37.8, 49.1, 59.1
     - not run alone

M9 at 1:7 also settled in 2.27 us at ss_cold. Every resize that lifts the
no-load or 0.1 mA margin lowers the 1 mA margin or worsens a load step.

3.9 Combined resizes
~~~~~~~~~~~~~~~~~~~~

M8 400 um, xcff 1.8 pF, rz 12 kohm, M9 1:7 and xncas 80 um on the version of
Section 3.3. Hand loop runs read 45.6, 43.7, 47.3 and 50.1 degrees at ff_hot,
at least 46.5 degrees at tt and 46.1 at ss_cold. Raw load steps read
overshoots of 163.0, 209.8 and 174.6 mV. Dropped.

4 Rejection at 1 MHz, ss -40 C and 1.62 V
-----------------------------------------

At 10 mA z sits at 0.131 V and vfb at 0.116 V (core_block operating point).
The cascode xncas is in triode with 2.9 mS, so z and vfb form one node. Its
load to vin (rz through zref, and zhf) and its load to ground (IB_LDO at
0.12 V, MC and xcff) are about equal at 1 MHz, and an ac run of the
core_block deck with vout held and 1 V on the supply reads vgp following vin
by only 0.51 (0.83 at 1.98 V). The rejection is then close to the ratio of
MC's transconductance to the ground load of that node. In raw psrr runs a
vctrl held by 1 F read 9.6 dB, so the control block's own ripple on vctrl
helps here. The figures below are ss_cold at 1.62 V, from the psrr deck run
by hand in plain ngspice unless a row says otherwise. The core as found reads
12.1 dB.

4.1 M8 wider
~~~~~~~~~~~~

M8 at 400 um lowers its VSG by 28 mV at ss -40 C and lifts z to 0.160 V.
15.1 dB. At 800 um with the vbc diode 1 um wide, z reaches 0.198 V, vgp
follows vin by 0.83, and the row reads 17.3 dB, but at ff_hot with no load z
rises to 1.926 V and xpsrc is left with 54 mV and 12 uA. Dropped.

4.2 Lower cascode gate
~~~~~~~~~~~~~~~~~~~~~~

The vbc diode 1 um wide: 14.6 dB. With M8 at 400 um as well: 16.4 dB, and
``signoff sim`` on the version of Section 3.3 read 16.4 and 23.8 dB at
ss_cold, FVF margins of 43.6 degrees at tt and 40.3 at ss_cold, and a droop
of 149.9 mV at ff_hot. Dropped. A wider vbc diode (2 um) lost the fold node's
operating point.

4.3 Narrower cascode
~~~~~~~~~~~~~~~~~~~~

xncas at 20 and 10 um, for a lower vfb at the same vbc. The ac run of the
core_block deck read vgp following vin by 0.53 and 0.54, because vfb only
moved from 0.116 to 0.104 and 0.082 V with IB_LDO at the edge of
saturation. Dropped. Lowering the cascode gate alone by 70 mV (an ideal
source in series, test only) moved vfb by 14 mV.

4.4 Sinks of longer channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~

xsd and xsk at L = 1 um: 12.9 dB. With IB_LDO and its reference at L = 2 um
as well: 10.4 dB, since the larger IB_LDO couples vfb into its gate. Dropped.

4.5 Stiffer pass gate reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M9 at 1:7 and 1:5: 12.08 and 12.06 dB. Dropped.

The stack of IB_LDO and the cascode needs z at 0.2 V or more at ss -40 C,
while z sits one VSG of M8 below the 0.552 V pass gate. M8's VSG at equal
current spans 0.48 V from ss -40 C to ff 125 C at every width, and at ff
125 C with no load z already sits within 0.15 V of vin, where xpsrc leaves
saturation. No size of M8 gives both, and the row stays missed.

5 FVF load error at ff 125 C and 1.98 V
---------------------------------------

At ff 125 C and 10 mA, z sits at 1.38 V and the copies that feed the NMOS
pair's diodes have 29 mV across them, so the diodes carry 2.6 and 3.0 uA,
while xsk sinks 2.5 matched copies (40 uA) at vfb. MC's current rises from 38
to 63 uA between 0 and 10 mA and its VSG by 84 mV (core_block operating
points). The table below gives fvf_error from benches/dc.sp run by hand in
plain ngspice on the core as found, at 1.62 and 1.98 V, for xsk at fewer
copies.

.. list-table::
   :header-rows: 1

   * - xsk
     - tt (mV)
     - ss_cold (mV)
     - ff_hot (mV)
   * - 2.5 copies, as found
     - 5.8, 21.9
     - 20.7, 3.0
     - 51.2, 69.4
   * - 2.0 copies (20 um)
     - 18.0, 1.6
     - 45.9, 15.3
     - 27.6, 47.7
   * - 2.1 copies (21 um)
     - 12.3, 6.4
     - 38.7, 10.2
     - 32.3, 52.0
   * - 2.2 copies (22 um)
     - 6.8, 11.0
     - 31.9, 5.2
     - 37.0, 56.3

At 2.0 copies ``signoff sim`` read load steps of 135.3 / 161.0, 152.3 / 148.8
and 123.2 / 159.6 mV. MC then carries less current at 10 mA, where the
release begins. Dropped. The load steps at 2.1 and 2.2 copies were not run.

6 Status
--------

The version handed over meets every row that the core met before, and moves
the FVF margin at ff 125 C from 37.2 to 42.1 degrees, still short of 45 at
all four loads. The rejection at ss -40 C and 1.62 V (12.1 dB) and the FVF
load error at ff 125 C and 1.98 V (69.4 mV) are unchanged.

The no-load margin is held by the outer loop's feedthrough onto vctrl between
1 and 10 MHz (Section 3.1), which lies in the control block. The same path
gives the 1 mA loop its phase lead, so a control block with less feedthrough would
also need a lower 1 mA crossover in the core. Neither was tried. The rejection row needs a fold that keeps its cascode
saturated with z at 0.13 V, or a z that tracks vin without the cascode, so
it needs a change of topology. A class-AB pull-up of z on the release would
let zref, zhf and the sink ratio be set for the margins and the load error
rather than for the overshoot.
