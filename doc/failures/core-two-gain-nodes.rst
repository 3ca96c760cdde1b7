FVF loop with two high-impedance nodes
======================================

The first core had z loaded only by current sources and the buffer's shunt
node loaded the same way. In raw ngspice loop-gain runs of the core at the typical corner, with an
ideal bias current and an ideal slow stand-in for the outer loop (loop
broken at the pass gates, 0 to 10 mA), the phase at crossover was -330 to
-385 degrees, so the loop was unstable at every load: two nodes with
megohm impedance sat in one loop whose output pole is already low.

z now carries a lag network to vin (3 kohm in series with 50 pF), which keeps
z free to sit anywhere between 0.08 V and 1.9 V at DC but limits the gain at
z above 1 MHz. The buffer's own loop got a Miller network (5 pF with
3 kohm) from vgp to M10's gate.
