Copy of the pass device on z
============================

A small copy of the pass device with its gate on vgp, feeding z, gives z a
conductance in proportion to the load and so a loop crossover that barely
moves with load. In raw ngspice load steps of the core at the typical corner (ideal bias and
outer-loop stand-in) it also clamped z's swing:
the copy's current grows exponentially as vgp falls, so z could not move
far enough and the output collapsed. It was removed; the lag network sets
z's high-frequency impedance instead.
