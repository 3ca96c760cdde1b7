Replica load on z
=================

The lag network on z was replaced by a load that follows the pass current, so
that the FVF gain falls with load and z sits where vgp needs it at every
corner. In the netlist now in ``cells/umafvf_buffer.spice``, a follower copy
of M8 (xm8r, 4 uA at M8's current density) makes a node q one M8 gate-source
voltage above z, and a 1:20 copy of the pass device (xmrep, 1 kohm of source
degeneration) with its gate on q feeds z. A 1:10 copy of that replica is
mirrored into vfb through a 300 kohm filter as the fold sink, a 30 kohm and
5 pF lag holds a floor of 33 uS on z above 1 MHz, M8 carries 36 uA in 900 um,
M9 is a 1:10 copy, and M10's gate carries 10 pF. IB_LDO is 52 uA. The core
regulates at DC at tt and ff_hot, but the load step collapses at every
corner, and at ss_cold the core no longer regulates at 10 mA.

The table below gives the sign-off benches of the committed netlist, each from
``signoff sim signoff/umafvf.toml BENCH --corner CORNER``. Phase margins are the
worst of 0, 0.1, 1 and 10 mA. Where two figures are given they are for
1.62 V and 1.98 V. The load_step, psrr and loop figures at ss_cold come from
an output that is out of regulation at 10 mA (0.295 V in the dc bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - load_step droop, overshoot (mV)
     - 2003, 348
     - 2407, 1323
     - 1507, 291
   * - load_step settle_us
     - 9.98
     - 5.15
     - 1.36
   * - loop_fvf pm_deg
     - 46.9
     - no figure, 10 mA out of regulation
     - 16.2
   * - loop_buffer pm_deg
     - 44.0
     - no figure, 10 mA out of regulation
     - 17.6
   * - loop_outer pm_deg
     - 79.0
     - no figure, 10 mA out of regulation
     - 78.6
   * - psrr psrr_dc_db
     - 46.4, 54.6
     - no figure, 37.0
     - 53.0, 61.2
   * - psrr psrr_1mhz_db
     - 6.5, 13.5
     - no figure, -1.4
     - 14.6, 18.4
   * - dc fvf_error_mv
     - 154.8, 114.8
     - 1365.7, 195.6
     - 107.1, 88.3
   * - dc error_mv (no mismatch)
     - 1.67, 1.38
     - 904.8, 3.15
     - 1.73, 1.84
   * - function vout_error_mv
     - 0.14
     - 4.54
     - 0.86
   * - startup settle_us, disabled_mv
     - 10.5, 15.0
     - fails, 0.835 V at the end of the 10 mA ramp
     - 8.0, 34.8
   * - quiescent iq_ua
     - 139
     - not run
     - not run

``signoff sim signoff/umafvf.toml core_block`` gives the core's own figures
below (first value at 0.1 mA, second at 10 mA). At ss_cold the 10 mA point of
this bench is out of regulation as well (vout 1.094 V), so its 10 mA figures
are not given. The slew upwards at 10 mA was printed only at ff_hot
(12.3 V/us).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain_10ns
     - 1.03, 0.077
     - 0.86, no figure
     - 0.88, 0.097
   * - gain_20mhz
     - 3.20, 0.090
     - 1.51, no figure
     - 2.91, 0.117
   * - gain_100ns
     - 2.75, 0.36
     - 2.03, no figure
     - 3.07, 0.43
   * - vgp_conductance_ms at 0.1 mA
     - 0.59
     - 1.03
     - 0.31
   * - slew down, up at 0.1 mA (V/us)
     - 96, 21
     - 19, 19
     - 129, 21

In a raw ngspice operating point of the whole regulator at 10 mA (tt), the
supply carries 1.42 mA more than the load: 1.21 mA in M9, 105 uA in the
replica and 10 uA in its copy. At ff_hot it is 1.18 mA. At ss_cold that
operating point did not converge.

Several forms were tried before this one. Unless noted they are raw ngspice
runs of ``benches/core_block.sp`` or of the raw load step deck (the
load_step deck saving the core's nodes) on a trial netlist at tt, and loop
figures come from ``benches/loop.tcl`` run on the trial netlist.

- The stack of the plan (a 1:20 diode copy of the pass device, then a diode
  copy of M8, from vin into z) with a fold sink copied from vgp at the same
  ratio latched. The core_block servo ran to its rail and vgp stayed at
  0.73 V at both loads. Sinks at 1:40, 1:80 and 1:200 latched the same way
  (vgp 0.74 to 0.81 V). A copy from vgp grows as exp(VSG/67 mV), the stack
  only as exp(VSG/110 mV), so above some current the sink outgrows the
  replica and a second operating point appears.
- The same stack with 4 kohm of degeneration and a filtered sink copied from
  the stack itself read gain_1mhz 16.4 and 5.1, gain_20mhz 1.19 and 0.58,
  gain_10ns 0.99 and 0.64, and rise_ns 73 and 80 (0.1 and 10 mA), with the
  first cut's buffer still limiting the speed.
- With the undegenerated stack and a revised buffer, the stack carried
  0.26 uA at ff_hot and 0.1 mA instead of about 9 uA. M8 runs there at a VSG
  of -0.18 V (z 1.891 V above vgp 1.715 V), and the diode copy of M8 is then
  reverse-biased, so the gain from vout to z at 1 MHz rose to 12.8. This is
  why the committed netlist uses a follower copy of M8. At ss_cold and 10 mA
  the same netlist cut MC off.
- A pass-device copy with its gate on vgp itself regulated at all three
  corners, but loop_fvf read -52, -72, -91 and -102 degrees (0 to 10 mA),
  since the copy closes a second loop through the buffer and the loop bench
  breaks it at the same net.
- With the follower copy and 1.5 pF on M10's gate, loop_fvf read -42, -29,
  11 and 29 degrees. With 10 pF, 43, 46, 50 and 76 degrees, and the buffer's
  own loop 84, 59, 33 and 46 degrees, but the raw load step drooped 2015 mV.
- A faster fold sink (30 kohm filter) moved z to its 10 mA level within
  200 ns, lowered loop_fvf to 40, 33, 27 and 48 degrees, and still drooped
  1645 mV. A fivefold droop booster (M10b) gave 1407 mV.
- With 4.7 kohm of degeneration the raw load step drooped 616 mV and
  overshot 318 mV, but loop_fvf read -75 degrees at 1 mA and -92 degrees at
  10 mA, and the output oscillated at 10 mA.

The cause is the swing that the replica's conductance costs. In a droop z
must fall about 0.3 V, and every conductance on z is a current that the fold
must carry before the sink catches up. MC can give up only its own rest
current (about 50 uA), while a load that lowers the gain from about 4 at
0.1 mA to about 1 at 10 mA carries about 100 uA more at 10 mA (105 uA in the
committed replica). A fast sink would carry that current, but it also cancels
the replica's conductance, which is what sets the gain; a slow one leaves z
clamped for its time constant, and in that time the 100 pF output falls by
volts. Two further limits showed up. The fold sink carries 0.61 to 0.97 of
the replica current over the corners and loads (0.8 nominal), because the
copy's drain voltage does not follow z's, so MC's current moves with load and
the FVF's own load error reaches 88 to 1366 mV. The buffer reaches only 0.31 to
1.03 mS at vgp at light load, because M8's VSG at ss_cold caps its current per
width, and its own loop then needs 10 pF on M10's gate.

The candidate was dropped at this point. A replica load alone cannot give the
gain that falls with load without a path other than MC that pulls z (or M10's
gate) by some hundred microamperes during a fast droop and releases it on the
recovery. Such a path, or an MC biased well above 50 uA, would be the next
step.
