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

Both benches were run without mismatch on the schematic with the crossing,
the replica VMID and the node capacitors of 1.75 um on a side (signoff sim,
2026-12-23, 200 ps maximum step with KLU and without device bypass). Each run
measures the rings straight (each array on its own ring) and crossed, in
windows of six clock periods. The table below lists the four frequencies of
each run (ring A and ring B straight, then crossed), the largest difference of
the full run from the reduced one, the off-unit leakage as a fraction of the
unit current, and the CPU time of each run.

======  ======================================  ======================================  ==========  =========  ===========  ========
Corner  Reduced (MHz)                           Full (MHz)                              Largest     Leakage    CPU reduced  CPU full
                                                                                        diff (%)    (%)
======  ======================================  ======================================  ==========  =========  ===========  ========
tt      120.6083, 120.6081, 120.6038, 120.6040  120.5990, 120.5990, 120.5870, 120.5870  0.014       0.00015    79 s         279 s
ss      81.1266, 81.1266, 81.1206, 81.1206      81.1255, 81.1255, 81.1290, 81.1290      0.010       0          77 s         380 s
ff      102.3354, 102.3354, 102.3115, 102.3115  102.3192, 102.3192, 102.3290, 102.3290  0.017       0.0071     71 s         363 s
======  ======================================  ======================================  ==========  =========  ===========  ========

The runs shared the machine with up to seven other simulations.

3 Assessment
------------

The leakage of the deselected units stays far below the 0.05% of the unit
current that the reduced bench may neglect, with the worst case at ff.

The frequencies agree within 0.02% at every corner, so the reduced bench
stands for the full arrays in the mismatch rows. An earlier run of both
benches with device bypass on agreed only within 0.03% at ss and 0.12% at tt
and ff, because bypass let two identical rings drift apart by up to 0.1%
(design note on the noise of the pair bench).
