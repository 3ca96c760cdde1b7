Bias start-up stalls at 1.62 V cold
===================================

A start-up variant injected current from pg, the PMOS diode node, straight
into ng. Raw ngspice runs of bias_block with the signoff header and the
corner changed ended with i_core_ua = 0.048 at ss, 1.62 V, -40 C, high res
and cap, 0.046 with low res and cap, and 0.10 at ff, 1.62 V, -40 C, high res
and cap. The other corners and crossings started normally.

The injector puts the two diodes (xp2 and xn1) in series across vin. At 1.62 V
and -40 C their source-gate voltages add up to more than vin, so the loop
settled at tens of nA with the sense node high and the injector still on.

The injector now runs from vin into ng, and a separate NMOS pulls pg to vss,
both driven from the sense node. The block starts at every corner and
crossing (en_start_us at most 0.53 in ``signoff sim signoff/umafvf.toml
bias_block --corner ss_cold``).
