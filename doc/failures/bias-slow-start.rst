Bias start beyond 1 us from enable
==================================

With the injector feeding ng alone, raw ngspice runs of bias_block at ss,
1.62 V, -40 C, high res and cap gave en_start_us = 1.10 and 1.49 for two
sizings, against the 1 us allowed to the bias in the enable budget.

The injector lifts ng at once, but pg must then fall from vin by the PMOS
diode's 1.25 V, and only xn2 discharges it, with a few hundred nA. That slew
took about 0.7 us before the mirror conducted.

An NMOS (xs_pull) now pulls pg towards vss while the sense node is high. In
``signoff sim signoff/umafvf.toml bias_block`` en_start_us is 0.35 at tt,
0.53 at ss_cold and 0.20 at ff_hot.
