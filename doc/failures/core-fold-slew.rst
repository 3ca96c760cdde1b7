Buffer fold blocking the pull-down
==================================

With M8's drain folded into M10's gate through a cascode, a raw ngspice load step of
the core at the typical corner (ideal bias, ideal slow stand-in for the outer
loop) collapsed the output by more than 2 V. On a droop z fell,
M8 surged and lifted the fold node, which cut the cascode off, so M10's gate
rose only on its 4 uA pull-up and the pass gate barely moved.

M10b, a second shunt device whose gate is the fold node itself, now pulls
vgp down when M8 surges. It is off at rest because the fold node sits near
0.2 V. The droop detector (see the buffer's netlist) adds a faster path
into M10's gate.
