CPU time record
===============

Architecture section 5.6 now budgets the whole .ci/run at 250 CPU minutes as
printed on the developer's machine and 100 minutes of wall time on eight
cores, so that a machine three times slower per run still ends within CI's
120 minutes; the former mark of 180 minutes for a two-core machine is out of
reach on the specification's rows after three recorded attempts (section 4).
.ci/run prints the CPU minutes of each ``signoff run`` and of the whole run
from its own rusage, and the whole run's wall time. This record gives what
the benches cost on the checked numerics (numerics record), where the time
goes, and what the cuts took off.

1 Cuts taken
------------

- Pair rig: the two ring monitors are held as their loads on the ring nodes
  (their inverters, the cell's own devices, with the divider's clock-phase
  gates lumped), since the divider toggles on the rig's ideal supply and
  reaches no ring node. The frequencies agree with the whole monitors within
  0.0004% at every corner (pair equivalence record), and a pair run costs 25
  to 40% less. The lock bench keeps the whole monitors, whose current pulses
  its supply rails carry.
- Pair bench: each phase (straight, crossed, A alone, B alone) is its own
  transient from its own operating point, with RUN low at the operating point,
  so the load loops start settled and no phase waits for them. The former
  bench simulated 4212 ns, of which 1200 ns were measured; each phase now runs
  170 ns (release at 5 ns, window from 55 to 155 ns). The netlist is read once.
- Whole-circuit bench: the co-simulated sequencer waits four samples for the
  bias instead of the product's 64, because the run starts from an operating
  point at which the bias has settled; the startup bench judges the bias's own
  settling from a supply ramp (1.02 to 1.34 us at the three corners, CI run of
  2026-12-23 on e920897). This takes 3.0 us off each run of about 9 us.
- Whole-circuit mismatch dies: the six runs with mismatch hold the selected
  unit of each array with the other 127 as their lumped load; the three
  nominal runs keep both full arrays (pair equivalence record, whole-circuit
  part).
- Whole-circuit reduced runs: the sequencer's select lines pass a transistor
  inverter each only where they reach a unit. With the reduced arrays only
  SELN0 (the selected unit) and SELN1 (the lumped 127) reach one, so the 126
  inverters on lines that reach no device, a quarter of that run's
  transistors, are left out; the full-array runs keep all 128. The inverters
  are powered from the bench's supply, not the IP's, so the power figure does
  not move.
- Whole-circuit timeline: EN rises 5 ns after the clock's first rising edge
  (30 ns, where it rose at 130 ns), and the run ends one sample after the
  last counted one instead of three; 101 samples are still counted. This
  takes 200 ns off each run of about 6 us.
- Pair bench: each phase ends 6 ns after its window instead of 15 ns, the
  margin that the frequency's last phase step needs (5 ns); 5% of each run.

2 What a run costs
------------------

CPU seconds of single runs on the checked numerics (50 ps, trtol 1, no
bypass), without mismatch, from the signoff sim runs of 2026-12-23 named in
the pair equivalence and numerics records. The machine has eight cores; the
number of other simulations beside each run is given, because shared caches
inflate a run's CPU time.

==================================================  ============  ==========
Run                                                 CPU (s)       Beside it
==================================================  ============  ==========
pair, tt (monitor loads)                            39            4
pair, ss and ff (monitor loads)                     46, 55        8 to 11
pair with whole monitors, tt, ss, ff                55, 75, 75    4 to 11
pair with full arrays, tt, ss, ff                   220 to 232    9 to 11
whole circuit, tt, reduced arrays                   935           1 to 10
whole circuit, tt, full arrays                      2852          1 to 12
lock, point at 1% (probe and three simulations)     523           6 to 12
==================================================  ============  ==========

Runs of 2026-12-24 after the cuts of that day (select-line inverters, the
timeline, both above), signoff sim, without mismatch: the whole circuit on
reduced arrays took 737, 683 and 732 CPU s at tt, ss and ff (make
top-equivalence, three side by side and up to nine on the machine), and on
full arrays at tt 3210 CPU s (with six to nine others beside it), where the
same run took 2852 s on 2026-12-23 with fewer beside it. On the machine of
these runs the CPU time of one run grows with the number beside it, by up to
about 1.7 times at eight.

From the runs of 2026-12-23, before the first CI run, one CI run on the checked numerics was
estimated at about 380 CPU minutes: the three nominal whole-circuit runs about 140, the six on reduced
arrays about 100, the 123 pair runs and the three of the layout fault about
115, the lock point about 15 and the rest a few. The whole-circuit bench alone
is above the 140-minute mark. The CI run's own figures are in section 5.

3 Where the time goes
---------------------

Ring A alone on the pair rig with whole monitors, clock held low, 400 ns,
50 ps (scratch runs of 2026-12-23, three side by side), CPU seconds with the
netlist expansion:

========================================  ===========
Rig                                       CPU (s)
========================================  ===========
whole rig                                 100.4
without the two ring monitors             74.8
without the sampler (SAFF and monitors)   29.6
========================================  ===========

Without device bypass each transistor is evaluated at every Newton iteration
(5 to 6 an accepted point at trtol 1), so a run's cost follows its device
count and its simulated time; bypass is not open, since it moves the ring
frequency by 0.15 to 0.36% (numerics record). Of the pair rig's devices the
ten SAFF are now over half. The whole-circuit run holds the sequencer in
co-simulation, both full arrays in its nominal runs, the whole monitors and
about 6 us of simulated time for its 100 counted samples.

4 Assessment
------------

The 140 CPU minutes of architecture section 5.6 are not met, and cannot be
with the specification's rows as they stand on the checked numerics. The
specification has the whole circuit run its 100 samples at every corner, with
two mismatch dies and the nominal die at each, and the nominal die keeps both
full arrays: nine runs of about 5.8 us of simulated time. At the 50 ps step
that the numerics record allows, the full-array run takes about 120,000
accepted points (the step bounds it), 3.4 Newton iterations each, and 72% of
its time goes to loading its 10,713 equations' devices (full-array run at tt,
ngspice rusage), of which the 254 off units and their 254 select inverters,
which sit still through the run, are over half. The three nominal runs alone
cost 2492 to 3210 CPU s each, about 140 CPU minutes together, the whole mark.

Three attempts, each recorded:

1. Simulated time and devices (2026-12-23, section 1): own operating points
   for the pair phases, the ring monitors as their loads in the pair rig, the
   wake from the startup bench, the mismatch dies on reduced arrays. The CI
   run of 00fe201 cost 441.2 CPU minutes (section 5.2).
2. Coarser numerics (2026-12-24, numerics record section 5): device bypass
   with a tenfold tighter reltol, which would skip the still devices, moves
   the ring 0.8 to 1.3%; a 70 ps step would take 28% off every ring-frequency
   bench but misses the check's 2% on the differences at four points where
   50 ps misses at one, and 80 ps brings the frequency error to 0.099%.
   Neither is taken.
3. Still devices and the timeline (2026-12-24, section 1): the 126 select
   inverters that reach no device on the reduced runs, 200 ns of each
   whole-circuit run and 9 ns of each pair phase. The CI run of 10a639c,
   which also carries the ring-node buffers, cost 372.6 CPU minutes
   (section 5.1).

The levers left would change the product's rows or its circuit: fewer
full-array runs, fewer counted samples, or a circuit with fewer still devices
in the arrays. ci_cpu_budget stays on the pending list with the CI run's
figure.

5 The CI runs
-------------

5.1 CI run of 2026-12-24 on 10a639c
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The CI run of 2026-12-24 on 10a639c, with the cuts of attempt 3 and the
ring-node buffers of the sampler, in a fresh clone with an empty HOME on this
eight-core machine. A run of the numerics check (two to four ngspice runs)
shared the machine with it for its first 14 minutes. .ci/run printed:

.. code-block:: text

   ci: signoff/noriq.toml took 372.1 CPU min
   ci: signoff/noriq_core.toml took 0.3 CPU min
   ci: sign-off took 4937 s of wall time
   ci: whole run took 372.6 CPU min
   real 82m26.4s, user 370m29.9s, sys 2m4.4s (time of the whole .ci/run)

CPU seconds of each bench at each corner from that run's own figures
(tools/cpu_table.py on its sign-off folder):

=========  ======  ====  ===========  =========  ========
Bench      Corner  Runs  Longest (s)  Total (s)  Read as
=========  ======  ====  ===========  =========  ========
lock       tt         1         1065       1065  cpu_s
pair       ff        41           57       2034  cpu_s
pair       ss        41           60       2185  cpu_s
pair       tt        41           62       2211  cpu_s
top        ff         3         3059       4773  cpu_s
top        ss         3         2866       4387  cpu_s
top        tt         3         3107       4778  cpu_s
=========  ======  ====  ===========  =========  ========

All runs read: 21433 s (357.2 min); the deck benches (headroom, loop,
startup) print no CPU figure and are listed as unread, each a run of seconds.

The whole run cost 372.6 CPU minutes, 68.6 fewer than the run of 00fe201
(section 5.2) and still 2.7 times the 140. The reduced mismatch runs of the
whole circuit fell from 1530 to 1690 CPU s to 748 to 866 s (attempt 3: the
still select inverters left out, 200 ns less simulated time, and fewer runs
sharing the machine while they ran); the three nominal full-array runs cost
2866 to 3107 s, about 150 CPU minutes together, as before. The ring-node
buffers cost a whole-circuit run about 18% (reduced arrays at tt, 957 against
810 CPU s for the tree without them, the two run side by side, signoff sim of
2026-12-24). On a two-core machine the run would take about 186 minutes.
Each bench's time-out stays over five times its longest run: the whole
circuit's 600 minutes against 3107 s, the pair bench's 30 against 62 s and
the lock bench's 480 against 1065 s.

5.2 CI run of 2026-12-24 on 00fe201
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The CI run of 2026-12-24 on 00fe201, in a fresh clone with an empty HOME on
this eight-core machine; a run of the previous commit shared the machine with
it for its first 20 minutes. .ci/run printed:

.. code-block:: text

   ci: signoff/noriq.toml took 440.7 CPU min
   ci: signoff/noriq_core.toml took 0.3 CPU min
   ci: sign-off took 5283 s of wall time
   ci: whole run took 441.2 CPU min
   real 88m12.7s, user 438m52.9s, sys 2m19.7s (time of the whole .ci/run)

CPU seconds of each bench at each corner from that run's own figures
(tools/cpu_table.py on its sign-off folder; the command benches print their
ngspice runs' CPU from rusage; the deck benches print no CPU figure and are
listed as unread, each a run of seconds):

=========  ======  ====  ===========  =========  ========
Bench      Corner  Runs  Longest (s)  Total (s)  Read as
=========  ======  ====  ===========  =========  ========
lock       tt         1          798        798  cpu_s
pair       ff        41           72       2316  cpu_s
pair       ss        41           62       1921  cpu_s
pair       tt        41           67       1978  cpu_s
top        ff         3         2492       5781  cpu_s
top        ss         3         2881       5987  cpu_s
top        tt         3         3074       6357  cpu_s
=========  ======  ====  ===========  =========  ========

All runs read: 25138 s (419.0 min)
unread: headroom/ss
unread: loop/ff
unread: loop/ss
unread: loop/tt
unread: startup/ff
unread: startup/ss
unread: startup/tt

The whole-circuit bench takes about 300 CPU minutes, two thirds of the
sign-off, its three nominal full-array runs alone about 141, and the pair bench's 123 runs
about 104. The whole run is 441 CPU minutes, three times the 140, and on a
two-core machine it would take about 220 minutes. Each bench's time-out stays over five times its longest run: the
whole circuit's 600 minutes against 3074 s, the pair bench's 30 against
72 s and the lock bench's 480 against 798 s.

6 The CI of the pair model
--------------------------

The locked rows now start the whole-circuit runs first. The cuts of this
round, each with its figures:

- Every whole-circuit run holds the reduced arrays, the three nominal runs
  too (pair bench equivalence record, section 6). A nominal run on the full
  arrays cost 2866 to 3107 CPU s in the CI run on 10a639c; on the reduced
  arrays the three nominal runs cost 1499 to 1648 s in the run below, with
  eight runs beside each.
- The pair bench's mismatch dies run straight and crossed only, with the
  sample clock held low and each SAFF as its input load (pair bench
  equivalence record, section 7): 53 to 60 s for the nominal runs with four
  phases and the clock, and about 17 to 20 s a die, so the 123 runs cost
  40 CPU minutes against about 107.
- The model bench characterises with two short ngspice runs on the rig with
  the clock held low and the SAFF loads, 135 to 142 CPU s a run (pair model
  record, section 6).

The CI run of 2026-12-24 on 93fcd0a ran in a fresh clone with an empty HOME
on this eight-core machine, with two agreement runs of 2 to 3 CPU minutes
each beside it for its first 4 minutes. .ci/run printed:

.. code-block:: text

   ci: signoff/noriq.toml took 335.2 CPU min
   ci: signoff/noriq_core.toml took 0.2 CPU min
   ci: sign-off took 3510 s of wall time
   ci: whole run took 335.7 CPU min
   ci: whole run took 58.8 min of wall time

CPU seconds of each bench at each corner from that run's own figures
(tools/cpu_table.py on its sign-off folder). The whole-circuit figures are
the whole-circuit ngspice run alone; the model's part of each mismatch die
cost 80 to 85 CPU s beside it.

=========  ======  ====  ===========  =========  ========
Bench      Corner  Runs  Longest (s)  Total (s)  Read as
=========  ======  ====  ===========  =========  ========
lock       tt         1         1054       1054  cpu_s
model      ff         2          140        275  cpu_s
model      ss         2          140        271  cpu_s
model      tt         2          142        282  cpu_s
pair       ff        41           60        865  cpu_s
pair       ss        41           53        736  cpu_s
pair       tt        41           58        777  cpu_s
settle     ff         1           96         96  cpu_s
settle     ss         1          107        107  cpu_s
settle     tt         1          109        109  cpu_s
top        ff         3         1685       4400  cpu_s
top        ss         3         1604       4699  cpu_s
top        tt         3         1639       4850  cpu_s
=========  ======  ====  ===========  =========  ========

All runs read: 18520 s (308.7 min); the deck benches print no CPU figure.

The run ended in 58.8 minutes of wall time, within the 100 of architecture
section 5.6, and cost 335.7 CPU minutes, above the 250. The nine
whole-circuit runs alone cost 232 CPU minutes: each reduced run took 1499 to
1685 CPU s with eight runs on the machine, against 748 to 866 s in the run on
10a639c, where fewer shared it. The model rows, the pair dies and the lock
point together cost about 72 CPU minutes. What remains is the whole circuit's
simulated time on the checked numerics, about 0.27 CPU s a simulated
nanosecond with the full monitors and the co-simulation, which the rows'
100 samples at three corners and six dies fix. ci_cpu_budget stays pending
with this figure. The time-outs stay over five times the longest runs: the
whole circuit's 600 minutes against 1685 s, the model bench's 30 against
142 s, the pair bench's 30 against 60 s and the lock bench's 480 against
1054 s.

A second CI run, of 2026-12-24 on 56be85f (the same circuit, benches and
rows; the subcircuit parsing moved into one helper), ran alone on the machine
in a fresh clone with an empty HOME. It ended SIGNOFF OPEN with every failure
pending, printed 280.9 CPU minutes and 56.8 minutes of wall time, and gave
the same row figures. Its whole-circuit runs cost 914 to 1301 CPU s each
(152 minutes for the nine), the pair bench 48 minutes, the model bench 152 to
160 CPU s a run, the lock point 1478 s, and the model's part of each mismatch
die 101 to 139 CPU s. The same tree thus cost 55 CPU minutes less than on
93fcd0a, which shows how far the machine's load moves the figure; both runs
are above the 250.

A CI run of 2026-12-25 on 3e42ac5, with the finished sequencer, the logic
bench, the flow bench and the logic fault, ran alone on the machine in a
fresh clone with an empty HOME and printed:

.. code-block:: text

   ci: signoff/noriq.toml took 305.3 CPU min
   ci: signoff/noriq_core.toml took 0.2 CPU min
   ci: sign-off took 3152 s of wall time
   ci: whole run took 305.7 CPU min
   ci: whole run took 52.8 min of wall time

Its whole-circuit runs cost 1307 to 1435 CPU s at most at each corner (199
minutes for the nine), the pair bench 39 minutes, the lock point 1031 s, the
model bench 122 to 140 CPU s a run, the flow bench 269 s and the logic bench
38 s (tools/cpu_table.py on its sign-off folder, 278.3 minutes read in all).
The logic and flow benches together cost about 5 CPU minutes, within the 10
of architecture section 5.6. The whole run stays above the 250 CPU minutes.

A CI run of 2026-12-25 on e5be1cc, whose changes since 3e42ac5 were to the
documents and to the reasons of signoff/pending alone, ran alone on the
machine in a fresh clone with an empty HOME and printed:

.. code-block:: text

   ci: signoff/noriq.toml took 273.0 CPU min
   ci: signoff/noriq_core.toml took 0.3 CPU min
   ci: sign-off took 3161 s of wall time
   ci: whole run took 273.6 CPU min
   ci: whole run took 53.0 min of wall time

Its whole-circuit runs cost 1042 to 1175 CPU s at most at each corner (160
minutes for the nine), the pair bench 39 minutes, the lock point 1272 s, the
model bench 140 to 150 CPU s a run, the flow bench 317 s and the logic bench
46 s (tools/cpu_table.py on its sign-off folder, 244.9 minutes read in all).
The same rows as on 3e42ac5 thus cost 32 CPU minutes less, again from the
whole-circuit runs. The whole run stays above the 250 CPU minutes.
