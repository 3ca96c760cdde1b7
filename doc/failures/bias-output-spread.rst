Bias output current above 6 uA at ff_hot
========================================

The first sizing of umafvf_bias used a unit diode of W=8 L=2, sinks of four
units at L=2 and a 60 um res_high_po_0p35. The run
``signoff sim signoff/umafvf.toml bias_block --corner ff_hot`` gave
i_core_ua = 7.15 against the 6 uA ceiling, with 4.95 at tt and 3.49 at
ss_cold.

The beta multiplier sets a current close to PTAT over R, so its spread from
ss_cold to ff_hot is about 2 and cannot be trimmed. It was centred on 5 uA
instead of the geometric mean of 2.5 and 6 uA (3.9 uA). The short sinks and
mirror added 11% of line sensitivity at ss cold (3.49 uA at 1.62 V, 3.89 uA at
1.98 V in a raw ngspice run with the ss_cold header and vdd changed).

The outputs were cut to three units each and every matched device went to
L=4, with a unit of W=8. The same bench now gives 2.78 uA at ss_cold, 3.82 uA
at tt and 5.43 uA at ff_hot, and the crossings stay inside 2.95 to 5.24 uA.
