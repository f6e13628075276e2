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

4 Ring monitors as their loads
------------------------------

The pair rig (``python/noriq/rig.py``), which the pair, numerics and pull
benches share, holds each ring monitor as its load on the ring nodes
(``noriq_monitor_load``, made from the monitor cell's netlist at run time):
the input inverter on its ring node, the dummy inverter on the other ring's
node and the clock inverters behind them are the cell's own ten devices, and
the sixteen transmission-gate devices on each clock phase are lumped into one
nfet and one pfet of the same size with m = 8 and their channels on the rails,
an estimate two inverters away from the ring. The divider behind them toggles
at the ring's rate on the rig's ideal supply and reaches no ring node. The
lock bench keeps the whole monitors, because there the supply behind its rails
carries their current pulses to both rings. The pair bench's ``--monitors``
option (bench ``pair_monitors``) runs the rig with the whole monitors.

Both, without mismatch, on the checked numerics (signoff sim, 2026-12-23,
extracted core; tt with four other runs on the machine, ss and ff with eight
to eleven):

======  ======================================  ======================================  ==============  =========
Corner  Loads: straight A, B; alone A, B (MHz)  Whole monitors (MHz)                    offset_pct (%)  CPU (s)
======  ======================================  ======================================  ==============  =========
tt      120.6393, 120.6453; 120.6412, 120.6462  120.6398, 120.6455; 120.6413, 120.6459  0.0041, 0.0038  39, 55
ss      83.2158, 83.2146; 83.2058, 83.2065      83.2158, 83.2147; 83.2060, 83.2066      0.0008, 0.0008  46, 75
ff      118.8583, 118.8595; 118.8475, 118.8561  118.8584, 118.8597; 118.8479, 118.8560  0.0073, 0.0069  55, 75
======  ======================================  ======================================  ==============  =========

offset_pct and CPU are given for the loads, then the whole monitors.

Every frequency agrees within 0.0004%, the crossed frequencies likewise, the
offsets within 0.0005% of the unit current, and step_asymmetry (0.0391,
0.0129, 0.0610) and VMID (0.8972, 0.7848, 1.0086 V) are the same to the
digits printed. The loads take 25 to 40% off a pair run.

5 On the checked numerics
-------------------------

The reduced and full-array pair benches again, on the checked numerics (50 ps,
trtol 1, no bypass; numerics record), each phase from its own operating point,
both with the monitor loads of section 4, without mismatch (signoff sim pair
and pair_full, 2026-12-23, extracted core; up to twelve runs on the machine).
The largest difference is over the six frequencies of a run (straight, crossed
and alone); the crossed frequencies equal the straight ones to the digits
printed in both.

======  =======================  ===================  ========  =======  ============
Corner  Reduced: straight A, B;  Full (MHz)           Largest   Leakage  CPU reduced,
        alone A, B (MHz)                              diff (%)  (%)      full (s)
======  =======================  ===================  ========  =======  ============
tt      120.6393, 120.6453;      120.6393, 120.6453;  0.0001    0.00015  39, 220
        120.6412, 120.6462       120.6411, 120.6462
ss      83.2158, 83.2146;        83.2158, 83.2146;    0.0000    0.00000  46, 223
        83.2058, 83.2065         83.2058, 83.2065
ff      118.8583, 118.8595;      118.8583, 118.8595;  0.0001    0.00705  55, 232
        118.8475, 118.8561       118.8475, 118.8562
======  =======================  ===================  ========  =======  ============

The full arrays and the reduced ones agree within 0.0001% at every corner,
far inside the 0.02%, and the off units' leakage stays below 0.01% of the unit
current, inside the 0.05%. A full-array run costs four to five times a
reduced one.

6 Whole circuit
---------------

The whole-circuit bench holds both full arrays in its nominal run at each
corner and the reduced arrays on its mismatch dies. The nominal run on the
reduced arrays (make top-equivalence, signoff sim with NORIQ_TOP_ARRAYS set to
reduced, 2026-12-23) against the full-array nominal runs (signoff sim at tt
on 2026-12-23, and the CI run of 2026-12-24 on 00fe201):

======  ====================  =======  =================  =============================
Corner  Reduced: count, beat  CPU (s)  Full: count, beat  CPU (s)
======  ====================  =======  =================  =============================
tt      0, 0                  935      0, 0               2852 (signoff sim), 3074 (CI)
ss      0, 0                  1155     0, 0               2881 (CI)
ff      0, 0                  1188     0, 0               2492 (CI)
======  ====================  =======  =================  =============================

Each run counted 103 samples; CPU with up to twelve runs on the machine.

Since the whole-circuit run starts at the clock's first edge and ends one
sample after the count (CPU time record, attempt 3), each run counts 101
samples. The reduced nominal runs on that tree (make top-equivalence,
2026-12-24, on a749db3) gave count 0 and beat 0 at tt, ss and ff in 737, 683
and 732 CPU s. With the ring-node buffers the reduced nominal run at tt gave
count 0 and beat 0 in 957 CPU s (signoff sim, 2026-12-24), and the CI run of
2026-12-24 on 10a639c gave count 0 and beat 0 on the full arrays at tt, ss
and ff in 3107, 2866 and 3059 CPU s. The ss and ff reduced runs were not
repeated with the buffers.

The count and the rings' beat agree within 1 LSB at every corner, as the
record must show for the mismatch dies to hold the reduced arrays.

Every whole-circuit run in CI now holds the reduced arrays, the nominal runs
too: in 100 samples only pair 0 is ever selected. The full-array runs at
every corner are ``make top-equivalence`` (NORIQ_TOP_ARRAYS=full), to be run
again whenever the arrays, the crossing or the select lines change. The
runs above on 10a639c are its latest: full arrays count 0 and beat 0 at
every corner. The reduced nominal runs of the CI run on 93fcd0a counted 0 at
tt, ss and ff, with beats of -1, 0 and 0, in 1602, 1499 and 1648 CPU s.

7 Mismatch dies with the clock held low
---------------------------------------

The pair bench's mismatch dies read differences only (the units' difference
and the VCO pair's own offset), so they run straight and crossed with the
sample clock held low and each SAFF reduced to its input devices (tail, input
pair and kickback dummies, with the input pair's drains at VDD as in
precharge). The nominal run keeps the clock and the whole SAFFs for the step
widths, the ring window and the systematic offset. With the clock held low
the SAFF reduction left ring A alone at 116.2223 MHz against 116.2223 MHz
with whole SAFFs (405 ns transient at tt, 2026-12-24).

The SAFFs come last in the netlist, so the reduction changes the draw of the
devices after them (the monitor loads) and nothing of the rings, units or
bias. On the two dies of seeds 1 and 2 at tt (signoff sim, 2026-12-24) the
figures compare as listed below.

====  ======================  ======================  ======================  ======================
Seed  freq_diff_pct, clock    freq_diff_pct, held     vco_offset_pct, clock   vco_offset_pct, held
      running, four phases    low, two phases         running                 low
====  ======================  ======================  ======================  ======================
1     -0.68193                -0.68038                -0.17026                -0.20423
2     0.06492                 0.06535                 0.50813                 0.53078
====  ======================  ======================  ======================  ======================

The units' difference moves by 0.002% of frequency and the VCO pair's own
offset by 0.02 to 0.03%, against sigmas of about 1.4% and 1%. A die costs
23.6 to 25.8 CPU s against 68 to 70 s with four phases and the clock
running.

Over the 40 dies of the CI run of 2026-12-24 on 93fcd0a, the VCO pair's own
offset read as half of straight plus crossed has a sigma of 0.96%, 1.45% and
1.08% at tt, ss and ff. One ring at a time, on the same seeds and rig with the
clock running, the CI run on 10a639c read 0.98%, 1.47% and 1.11%. The units'
sigma read 1.35%, 1.54% and 1.32% in both runs.
