Loop margins and small load steps
=================================

The core closes three nested loops. The fast FVF loop runs through the
buffer input (z), the folded FVF buffer closes its own loop through the gate
of the shunt device M10 (shunt), and the slow outer loop runs through the
control block and is broken at its output (vbuf). Each loop bench splits one
of these nets in the netlist and reads the loop gain with a two-sided probe
(Middlebrook's double injection) at 0, 0.1, 1 and 10 mA. The same run then
applies a small load step with every loop closed, 0.1 mA on top of 0 and
0.1 mA and a tenth of the load at 1 and 10 mA, each with a 10 ns edge. The
steps of the fast loops are read at the break node, the step of the outer
loop on vout.

1 Figures
---------

The loop benches print the figures below for each load point, named after
its file (loop_0p1ma.txt and step_0p1ma.txt give the suffix 0p1ma).

=================  ===================================================================
Figure             Meaning
=================  ===================================================================
pm_deg_TAG         Phase margin at the worst unity-gain crossing
ugf_mhz_TAG        Frequency of that crossing (f_c)
overshoot_pct_TAG  Swing past the end level, in percent of the change (z, shunt)
                   Rebound past the level, in percent of the droop (vout)
peak_ns_TAG        Time from the step to the top of the first swing past the end level
                   Time from the step to the bottom of the droop (vout)
rebound_ns_TAG     Time from the step to the top of the rebound (vout)
=================  ===================================================================

A loop that crosses unity gain at f_c peaks about 1/(2 f_c) after a fast
step, so the peak time names the loop that makes a swing. The size of the
swing is compared with the overshoot that a two-pole loop of the same margin
gives, listed below. The rule is a guide only, because none of these loops
is two-pole and the fast loops are read at an internal node.

============  =============
Margin (deg)  Overshoot (%)
============  =============
35            35
40            29
45            23
50            18
60            9
70            1.4
76 and over   0
============  =============

A node that never passes its end level by more than 0.1% of the change
keeps its zero overshoot and gets no peak time, which the bench says in its
log. A swing whose top lies in the last tenth of the record, where the end
level is read, is undecided and fails the step figures of the bench.

2 Margins that cannot be read
-----------------------------

The Bode margin holds only when the loop gain has no poles in the right
half-plane. A break can give it such poles even in a stable regulator,
because the loops left closed may be unstable on their own once one net is
split. A complex pole pair in the right half-plane lifts \|T\| to a peak while
the phase rises by 180 deg, whereas a pair in the left half-plane makes the
phase fall. The measurement therefore fails with a message that the margin
is undecided when \|T\| has a peak that stands above both ends of the octave
around it and the unwrapped phase rises by more than 150 deg across that
octave. A lone pair of Q above 5.3 (14 dB of peaking) gives such a rise. A
notch with a rising phase is a zero pair in the left half-plane and passes.

The rule has two limits. A pair in the right half-plane with Q under about 5
passes unseen. At 20 points a decade a pair with Q above about 20 moves the
phase by close to 180 deg between two points, and the unwrapping cannot then
tell a rise from a fall.

The guard was run on the files below, including two synthetic cases written
by tests/cases/generate.tcl.

=============================================  =====  =================================
Files                                          Count  Result
=============================================  =====  =================================
Core candidate e, three loops, three corners   36     Passes every file
First cut, three loops, three corners          36     Fails ff_hot, 0.1 mA, buffer loop
loop_rhp_poles.txt, pair at 2 MHz, Q of 10     1      Fails, peak near 2 MHz, 160 deg
loop_lhp_zeros.txt, notch at 100 kHz, Q of 10  1      Passes, 46.7 deg at 288 MHz
=============================================  =====  =================================

Core candidate e holds a real notch of this kind. In loop_10ma.txt of the
outer loop at ss_cold, \|T\| has a notch about 60 dB down near 67 MHz, across
which the phase rises 158 deg between two points. It passes, and the margin
of 84.7 deg is read at 0.55 MHz.

3 Core candidate e
------------------

The figures of this section were taken on the schematic of core candidate e
(the failure note of that name), before the core was drawn and resized, and
are kept as the record of how each margin was checked against its step.
They come from ``signoff sim signoff/umafvf.toml BENCH --corner
tt,ss_cold,ff_hot -j 2`` for each BENCH of loop_fvf, loop_buffer and
loop_outer. The column 1/(2 f_c) is worked out from the crossover. The
margins of the present core are those of the README, and were not checked
against their steps in this way.

3.1 FVF loop
~~~~~~~~~~~~

The margins of the FVF loop and its steps on z are given below.

=======  =========  ============  =========  ==============  =====  =========  ============
Corner   Load (mA)  Margin (deg)  f_c (MHz)  1/(2 f_c) (ns)  z (%)  Peak (ns)  Step follows
=======  =========  ============  =========  ==============  =====  =========  ============
tt       0          47.2          3.01       166             2.1    96         FVF, 0.1 mA
tt       0.1        51.2          5.78       86              4.4    81         FVF
tt       1          48.3          22.2       22              24.7   22         FVF
tt       10         49.7          36.3       14              30.0   16         FVF
ss_cold  0          46.0          2.59       193             2.5    97         FVF, 0.1 mA
ss_cold  0.1        50.9          5.74       87              7.5    40         buffer
ss_cold  1          52.3          19.2       26              28.9   24         FVF
ss_cold  10         81.5          33.5       15              8.9    18         FVF
ff_hot   0          37.2          2.89       173             13.5   104        FVF, 0.1 mA
ff_hot   0.1        38.9          5.03       99              12.4   82         FVF
ff_hot   1          45.5          22.7       22              23.7   21         FVF
ff_hot   10         44.1          37.4       13              27.1   15         FVF
=======  =========  ============  =========  ==============  =====  =========  ============

At 0.1, 1 and 10 mA the step peaks within 20% of the loop's own 1/(2 f_c),
except at ss_cold and 0.1 mA. There z passes its end level first with a dip
at 40 ns, near the 36 ns of the buffer loop, and again at 80 ns. The step at
0 mA peaks at 96 to 104 ns, the time scale of the loop at 0.1 mA (87 to
99 ns), because the step ends at 0.1 mA.

At 1 and 10 mA the step reads 24 to 30%, against 16 to 23% for a two-pole
loop of the same margin. Both figures describe the same loop and agree
within the accuracy of the rule. At 0 and 0.1 mA the step reads 2 to 13%,
where the margin of 37 to 51 deg predicts 18 to 32%. Here the step is wrong.
A step of 0.1 mA at least doubles the load, so it is not small, and the loop
that it excites changes during the step. At ss_cold and 10 mA the step reads
8.9% against a margin of 81.5 deg. The step is wrong there as well, because
z is still drifting with the outer loop when its end level is read, 270 to
300 ns after the step.

Both causes were checked with the deck that benches/loop.tcl writes for
loop_fvf, run by ngspice with the load, the step and the record changed in
its control block and read with ``tclsh meas/step_ringing.tcl FILE:0.2``.
The results are listed below.

=======  =========  ======  ===========  =====  =========
Corner   Load (mA)  Step    Record (us)  z (%)  Peak (ns)
=======  =========  ======  ===========  =====  =========
ff_hot   0          10 uA   2.2          22.3   151
ff_hot   0.1        10 uA   2.2          17.5   94
ff_hot   0.1        0.1 mA  2.2          9.0    82
ss_cold  10         1 mA    2.2          3.7    18
=======  =========  ======  ===========  =====  =========

With a step of 10 uA the peak moves to the loop's own 1/(2 f_c) (173 and
99 ns), and the overshoot rises towards the figure of the margin. With the
longer record the step at ss_cold and 10 mA falls to 3.7% at the same peak
time. The margins stand. The small step also shows that the FVF loop at
ff_hot rings by 17.5 to 22.3% at its own time scale, so its miss of the
45 deg row at 0 and 0.1 mA is real and not an artefact of the break.

3.2 Buffer loop
~~~~~~~~~~~~~~~

The margins of the buffer loop and its steps on shunt are given below.

=======  =========  ============  =========  ==============  =========  =========  ============
Corner   Load (mA)  Margin (deg)  f_c (MHz)  1/(2 f_c) (ns)  shunt (%)  Peak (ns)  Step follows
=======  =========  ============  =========  ==============  =========  =========  ============
tt       0          77.6          4.95       101             33.9       79         FVF, 0.1 mA
tt       0.1        80.4          13.3       38              24.5       74         FVF
tt       1          69.2          47.3       11              20.0       22         FVF
tt       10         61.1          138        4               11.4       17         FVF
ss_cold  0          72.6          3.38       148             20.6       88         FVF, 0.1 mA
ss_cold  0.1        78.1          14         36              16.3       80         FVF
ss_cold  1          77.8          46.1       11              16.4       27         FVF
ss_cold  10         55.5          139        4               0.5        75         none
ff_hot   0          88.5          4.92       102             61.9       85         FVF, 0.1 mA
ff_hot   0.1        87.0          10.1       49              48.4       71         FVF
ff_hot   1          63.6          39.6       13              35.9       19         FVF
ff_hot   10         65.2          132        4               16.6       15         FVF
=======  =========  ============  =========  ==============  =========  =========  ============

The margin of 55.5 to 88.5 deg predicts at most 13% of overshoot, yet the
step reads up to 62%. The peak times and the records show that the step
follows the FVF loop at every load, never the buffer loop. At 1 and 10 mA
the step peaks at 15 to 27 ns, the 1/(2 f_c) of the FVF loop, where the
buffer loop would peak at 4 to 13 ns. The 10 ns edge is longer than that, so
the step cannot ring the buffer loop at all. At ff_hot and 0 mA the step
pulls vout down 33 mV, with the bottom 58 ns after the step. Meanwhile shunt
rises from 298 mV to 369 mV at 85 ns and settles near 342 mV. That hump is
the recovery of the FVF loop seen through the buffer, and not ringing of the
buffer loop. The step is therefore wrong as a check of this margin, and the
margin stands. At ss_cold and 10 mA the swing of 0.5% at 75 ns is too small
to name a loop.

3.3 Outer loop
~~~~~~~~~~~~~~

The margins of the outer loop and its steps on vout are given below.

=======  =========  ============  =========  ==============  ========  =========  ========  ============
Corner   Load (mA)  Margin (deg)  f_c (MHz)  1/(2 f_c) (ns)  vout (%)  Peak (ns)  Top (ns)  Step follows
=======  =========  ============  =========  ==============  ========  =========  ========  ============
tt       0          75.5          0.724      690             14.8      52         514       outer
tt       0.1        81.2          0.683      732             12.3      33         444       outer
tt       1          83.0          0.665      752             13.0      18         100       fast loops
tt       10         83.2          0.662      755             6.7       11         69        fast loops
ss_cold  0          77.2          0.615      814             12.1      54         638       outer
ss_cold  0.1        83.2          0.575      869             9.8       33         508       outer
ss_cold  1          84.6          0.562      890             9.0       19         101       fast loops
ss_cold  10         84.7          0.549      911             0.2       13         1135      none
ff_hot   0          74.1          0.812      616             20.7      58         174       fast loops
ff_hot   0.1        79.7          0.778      643             23.7      39         141       fast loops
ff_hot   1          81.5          0.754      663             20.9      17         93        fast loops
ff_hot   10         81.4          0.756      661             19.1      11         54        fast loops
=======  =========  ============  =========  ==============  ========  =========  ========  ============

The droop reaches its bottom 11 to 58 ns after the step, which is the time
scale of the fast loops. At ff_hot, and at tt and ss_cold from 1 mA up, the
rebound tops out 54 to 174 ns after the step, 3.5 to 12 times sooner than
the 1/(2 f_c) of the outer loop. That rebound belongs to the fast loops and
says nothing of the outer margin. At tt and ss_cold at 0 and 0.1 mA the
rebound tops out at 444 to 638 ns, on the time scale of the outer loop, at
9.8 to 14.8% of the droop. In these four records vout then returns to its
level without passing it again. A loop of 75 to 83 deg has no overshoot of
its own. The single hump is the outer loop handing back the correction that
it integrated during the droop, so its size follows the droop of the fast
loops and not the margin. At ss_cold and 10 mA the rebound of 0.2% is too
small to name a loop. The rebound is wrong as a check of this margin, and
the margin stands.

3.4 Summary
~~~~~~~~~~~

The disagreements found at core candidate e are listed below.

===================  ============  ==========  =============================================
Loop and loads       Margin        Step        Wrong figure and cause
===================  ============  ==========  =============================================
Buffer, every load   55 to 89 deg  0.5 to 62%  Step, which follows the FVF loop
Outer, every load    74 to 85 deg  0.2 to 24%  Step, which reads the droop of the fast loops
FVF, 0 and 0.1 mA    37 to 51 deg  2 to 13%    Step, which at least doubles the load
FVF, ss_cold, 10 mA  81.5 deg      8.9%        Step, whose end level is read too early
===================  ============  ==========  =============================================

4 First cut of the core
-----------------------

The first cut (the cells of commit 3431bb7) read a buffer margin of
-89.9 deg at 12.6 MHz at ff_hot and 0.1 mA. Its step read 94.0% on shunt,
as one smooth hump that peaks 88 ns after the step and settles within the
record, with no ringing near 12.6 MHz. These figures come from ``signoff sim
signoff/umafvf.toml loop_buffer --corner ff_hot`` in a worktree of commit
0c32954 with ``git checkout 3431bb7 -- cells/``.

The loop gain in loop_0p1ma.txt of that run has the shape given below.

===============  ==========  ===========
Frequency (MHz)  \|T\| (dB)  Phase (deg)
===============  ==========  ===========
0.009            21.8        -0.2
0.74             20.7        -13.8
1.86             28.0        2.5
2.09             38.1        9.6
2.35             31.8        186.9
2.96             16.6        202.0
7.44             2.9         270.5
12.6             0.0         269.9
===============  ==========  ===========

\|T\| is flat to 1 MHz and peaks 16 dB above that level at 2.09 MHz. The
phase rises by 177 deg between 2.09 and 2.35 MHz and by 206 deg over the
octave around the peak. This is the mark of a pole pair in the right
half-plane. With M10's gate split, the FVF and outer loops left closed are
unstable on their own, so the loop gain has two poles in the right
half-plane. The Bode margin does not apply, and stability would have to be
read from the Nyquist plot with two open-loop poles in the right half-plane.
The closed loop is stable, as its step shows. The bench printed a margin
where it should have reported that none could be read at this break.

Two changes followed. The measurement now refuses such a margin. The same
run with the present measurement fails loop_buffer at ff_hot with
``|T| peaks near 2.09 MHz while its phase rises 206 deg over the octave
around it, the mark of right-half-plane poles, so the phase margin is
undecided``, and the row phase_margin_buffer is reported as not measured at
that corner. The circuit was replaced by core candidate e, whose buffer loop
reads 87.0 deg at 10.1 MHz at ff_hot and 0.1 mA and passes the guard.

5 Runs
------

The runs behind this note are listed below. They use the schematic netlist,
because umafvf_core is not drawn yet.

===================================================================  =========================================
Run                                                                  Used in
===================================================================  =========================================
Candidate e, loop_fvf, loop_buffer and loop_outer at three corners   Sections 2 and 3
First cut, loop_fvf, loop_buffer and loop_outer at three corners     Sections 2 and 4
FVF deck with its load, step and record changed                      Section 3.1
``tclsh tests/all.tcl``                                              175 tests run, 175 passed, no listed miss
===================================================================  =========================================

The following were not run: the load-step bench, a full sign-off run, the
crossed corners, and a step with an edge short enough to ring the buffer
loop at 1 and 10 mA.
