Control testbench figures that misread the block
================================================

Two figures of the control_block testbench were wrong before the testbench
was fixed.

The bias sink first had 0.1 V of compliance (its current rolled off as
tanh of the diode voltage over 0.1 V). At ss_cold the reference diode sits
at 0.28 V, so the sink current followed vin (about 0.6 uA/V from the slope
of the tanh), and the vin-to-vbuf gain read -39.1 dB at DC in a raw ngspice
run. With 20 mV of compliance the same sizing read -58.5 dB. The final
block gives psrr_dc_db = 63.9 at ss_cold in ``signoff sim
signoff/umafvf.toml control_block``.

The slew was first timed between the last rises of vbuf through 0.4 V and
1.0 V. At ff_hot vbuf overshoots slightly and comes back through 1.0 V, so
the figure read 1.70 V/us from the recovery. The upper point is now the
first rise through 1.0 V after the lower one. With the sizing of that
run the figure read 2.71 V/us at ff_hot.
