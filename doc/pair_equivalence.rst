Pair bench equivalence
======================

1 Design
--------

The pair bench holds the selected unit of each array and stands for the other
127 units with one lumped load (``noriq_array_load``). The load contains the
same four devices as a unit, each as one kit device with ``m=127`` for its
drain, gate and junction loads and its leakage, and ``mult=127`` so that its
single mismatch draw is the mean of 127 units. The array's estimated wire loads
are kept at their full values. The full-array bench (the pair bench with its ``--full`` option) runs the
same stimulus on both 128-unit arrays and also prints the leakage of the
deselected units.

At a fixed IA of 1.0 V and tt, one lumped array and one full array with every
unit deselected draw the same leakage (148.0 pA) and present the same
capacitance on OUT (219.4 fF) to four digits (operating point and 1 MHz AC,
schematic, 2026-12-22).

2 Results
---------

Both benches were run by ``make pair-equivalence`` without mismatch, on the
schematic with the crossing, the replica VMID and the node capacitors of
1.75 um on a side (2026-12-23, 200 ps maximum step with KLU and bypass). Each
run measures the rings straight (each array on its own ring) and crossed, in
windows of six clock periods. The table below lists the four frequencies of
each run (ring A and ring B straight, then crossed), the largest difference of
the full run from the reduced one, the off-unit leakage as a fraction of the
unit current, and the CPU time of each run.

======  ===================================  ===================================  ==========  =========  ===========  ========
Corner  Reduced (MHz)                        Full (MHz)                           Largest     Leakage    CPU reduced  CPU full
                                                                                  diff (%)    (%)
======  ===================================  ===================================  ==========  =========  ===========  ========
tt      120.21, 120.27, 120.14, 120.14       120.22, 120.13, 120.11, 120.21       0.12        0.00015    52 s         184 s
ss      81.432, 81.466, 81.447, 81.432       81.450, 81.444, 81.445, 81.449       0.03        0          53 s         201 s
ff      102.04, 102.04, 102.02, 101.98       102.04, 102.06, 101.97, 102.09      0.11        0.0071     54 s         192 s
======  ===================================  ===================================  ==========  =========  ===========  ========

The runs shared the machine with up to seven other simulations.

3 Assessment
------------

The leakage of the deselected units stays far below the 0.05% of the unit
current that the reduced bench may neglect, with the worst case at ff.

The frequencies agree within 0.03% at ss and within 0.12% at tt and ff, not
within the 0.02% that the equivalence asks. The lumped load matches the full
array in leakage and capacitance, so the difference is not a missing load. The
two identical rings of one run differ by as much (up to 0.1% without mismatch),
and a change of one junction area by 1e-16 um2 moved a one-ring-at-a-time
difference by 0.05% (design note on the noise of the pair bench). The residue
is the numerical noise of the ring trajectory under the time-step control, and
it hides any equivalence below about 0.1%. Against the 1.6 to 1.8% sigma that
the 40-die rows read, that error is small, so the reduced bench is used for the
mismatch rows, and the equivalence stays in signoff/pending.
