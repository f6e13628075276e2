Pair bench equivalence
======================

1 Design
--------

The pair bench holds the selected unit of each array and stands for the other
127 units with one lumped load (``noriq_array_load``). The load contains the
same four devices as a unit, each as one kit device with ``m=127`` for its
drain, gate and junction loads and its leakage, and ``mult=127`` so that its
single mismatch draw is the mean of 127 units. The array's estimated wire loads
are kept at their full values. The full-array bench (``pair_full.sp``) runs the
same stimulus on both 128-unit arrays through the analog top and also prints
the leakage of the deselected units.

At a fixed IA of 1.0 V and tt, one lumped array and one full array with every
unit deselected draw the same leakage (148.0 pA) and present the same
capacitance on OUT (219.4 fF) to four digits (operating point and 1 MHz AC,
schematic, 2026-12-22).

2 Results
---------

Both benches were run without mismatch at a 200 ps maximum step with KLU and
bypass, on the schematic with the sampler of 2026-12-22 (SAFF kickback dummies
W 0.70 um L 0.45 um) and node capacitors of 2.4 um on a side. The table below
lists the ring frequencies of each run, the difference of the full run from
the reduced one and the off-unit leakage as a fraction of the unit current.

+--------+----------------+----------------+-----------+-----------+----------+---------+---------+
| Corner | Reduced A, B   | Full A, B      | Diff A    | Diff B    | Leakage  | CPU     | CPU     |
|        | (MHz)          | (MHz)          | (%)       | (%)       | (%)      | reduced | full    |
+========+================+================+===========+===========+==========+=========+=========+
| tt     | 101.145 101.068| 100.985 100.985| -0.16     | -0.08     | 0.00016  | 23.6 s  | 143.6 s |
+--------+----------------+----------------+-----------+-----------+----------+---------+---------+
| ss     | 79.228 79.234  | 78.990 78.990  | -0.30     | -0.31     | < 1e-6   | 21.1 s  | 138.9 s |
+--------+----------------+----------------+-----------+-----------+----------+---------+---------+
| ff     | 75.111 75.041  | 74.886 74.886  | -0.30     | -0.21     | 0.0077   | 20.2 s  | 133.0 s |
+--------+----------------+----------------+-----------+-----------+----------+---------+---------+

The CPU times were taken with two other simulations sharing the machine. An
earlier full run at tt on an idle machine took 77 s.

3 Assessment
------------

The leakage of the deselected units stays below the 0.05% of the unit current
that the reduced bench may neglect, with the worst case at ff (0.0077%).

The frequencies do not yet agree within the 0.02% that the equivalence
requires. The lumped load matches the full array in leakage and capacitance,
so the difference is not a missing load. The rings under the sampler's kickback
settle at a mean frequency that depends on small changes of the numerical
trajectory. In the full run the two identical rings give the same frequency to
six digits, while in the reduced run they differ by up to 0.09%. A run of the
reduced bench with an extra operating point before the transient moved the ff
frequency by 7% with an earlier sampler load. Until that sensitivity is removed, the
reduced bench cannot be shown equivalent to 0.02%, and its no-mismatch offset
(0.076% at tt, 0.093% at ff) also exceeds the 0.05% systematic offset row.
