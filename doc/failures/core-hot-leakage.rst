Leakage at 125 C holding the pass device on
===========================================

At ff, 125 C with no load the output rose to 1.5 V in a raw ngspice
operating point of the core (ideal bias and outer-loop stand-in). M8 (LVT, 200 um) leaks
4 uA even with its gate above its source, which cancelled most of the fold
sink, so M10's gate floated at 0.21 V. As an LVT device M10 then sank 22 uA
from vgp, and the pass device could not turn off.

The fold sink was raised to 16 uA against a 4 uA pull-up, and M10 and M10b
are regular-threshold devices. The fold keeps their gates far enough above
vgp at the slow corner.
