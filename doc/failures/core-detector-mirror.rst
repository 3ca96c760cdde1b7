Droop detector mirror at 125 C
==============================

The first droop detector mirrored its 0.25 uA rest current into M10's gate
through a PMOS mirror of L = 0.15 um. At ff, 125 C that mirror, in weak
inversion with 1.2 V across its output, multiplied the rest current by 35
instead of 10. The 10.8 uA into M10's gate held vgp at 1.07 V, and the
function row read 91 mV at that corner in a full ``signoff run
signoff/umafvf.toml``; ``signoff sim signoff/umafvf.toml core_block
--corner ff_hot`` now gives vgp_reached_high = 1.81 V. The mirror now has L = 0.5 um. It is
slower, and the droop in ``signoff sim signoff/umafvf.toml load_step
--corner tt`` rose from 321 mV to 550 mV.
