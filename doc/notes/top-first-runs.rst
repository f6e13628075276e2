Whole-circuit bench, first runs
===============================

The whole-circuit bench was first run at tt on a scratch copy of the
repository in which the sequencer's wake was shortened to 8 samples, so that
each run simulated 6.1 us (schematic, 200 ps maximum step, KLU and bypass,
2026-12-22). The product's own wake of 64 samples is used in every signoff
run. The table below lists those scratch runs.

======================  =======  ======  =======  ===============  =======
Die                     count    beat    samples  analog power     CPU
======================  =======  ======  =======  ===============  =======
no mismatch             0        0       103      302.7 uW         1003 s
seed 1                  0        0       103      300.8 uW          959 s
seed 2                  -102     -102    103      318.2 uW         1002 s
======================  =======  ======  =======  ===============  =======

On the seed 2 die the rings ran at 103.43 and 105.41 MHz, a difference of
1.9%, and the count followed the rings' own phase difference exactly. On the
seed 1 die both rings ran at 97.116 MHz over the whole 5 us, and their phase
difference stayed within one step. Such a die either has a difference below
about 0.02% or holds the rings injection-locked. The reduced pair bench
showed no locking with a difference of 0.2% imposed by ring B's node
capacitors (0.23% measured), so the lock range there is below that figure.
Which of the two holds for seed 1 was not determined, because ngspice draws
mismatch in netlist order and the pair bench cannot hold the same die. The
lock range of the rings stays open until the lock bench exists.

Cost
----

With the rings stopped, the full netlist cost about 84 CPU seconds per
simulated microsecond, 68% of it in loading the matrix. With both rings
running it cost about 180 CPU seconds per microsecond, because the ring edges
shorten the step below 200 ps and need about six iterations a point. A run
with the 256-sample wake would therefore have taken about 34 CPU minutes, and
the 64-sample wake brings it to about 21.
