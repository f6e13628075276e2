Settle time record
==================

1 Design
--------

The sequencer selects each unit pair with the rings stopped, waits a settle
time for the unit current and the load loops, and then releases both rings
with RUN on a falling clock edge. The count reads the rings from that release,
while the pair bench and the pair model read settled rings. A settle that is
too short therefore moves the count away from the model. The first settle of
each key is the slowest, because during the wake no unit is selected and
every crossing switch is open, so IA and IB sit at VDD and the load loops must
slew down to their operating point once STR rises.

The settle bench (``benches/settle.py``) follows that sequence on the pair
rig (``python/noriq/rig.py``): bias, both arrays reduced to the selected unit
with the other 127 as their lumped load, the crossing, the extracted VCO pair
core, and the sampler with the ring monitors as their loads, with the sample
clock running. Each phase is its own transient in one ngspice run, on the
checked numerics (numerics record). The phases are listed below.

==============  ==========================================  ================================
Phase           Operating point                             Transient
==============  ==========================================  ================================
settled         pair 0 selected, STR high, RUN low          RUN rises at 50 ns
settle time T   no unit selected, STR low, RUN low          SEL0 and STR at 50 ns, RUN rises
                (IA and IB at VDD)                          at 50 ns + T
==============  ==========================================  ================================

Every edge is 1 ns long and comes through the rig's 1 kOhm logic drivers. The
select and the release both fall on falling clock edges, as in the sequencer,
so every release sees the same clock phase.

Each ring is read over six whole clock periods (300 ns) from the first sample
after release, 25 ns after RUN rises, which are the first six samples that
the count takes. The error of a phase is its mean frequency in that window
against the settled phase's in the same window. Array A's unit is 1% wider
than array B's (the numerics check's skew), so ring A runs about 1% faster,
and the error of the difference 200 (fA - fB) / (fA + fB) is given in percent
of the settled difference, which is what the count reads. The settled phase
stands for an infinitely long settle; the sweep's 2000 ns point agrees with
it within 0.02% of the difference at every corner, which is the resolution of
the comparison.

The count takes 128 samples, over which the load loops' residue after
release decays, so the window's error bounds the count's own error. The bench
does not run the whole 128 samples.

2 Commands
----------

``signoff sim signoff/noriq.toml settle`` runs the sequencer's own settle
time, read from ``SettleSamples`` in ``rtl/noriq_seq.sv``, against the
settled phase; the row of section 4 reads it. ``make settle-sweep`` runs the
bench with the settle times 200, 400, 500, 600, 800, 1000, 1500 and 2000 ns
beside the sequencer's own at tt, ss and ff (bench settle_sweep, outside the
rows).

3 Errors over settle time
-------------------------

Runs of ``signoff sim signoff/noriq.toml settle_sweep`` of 2026-12-24 at tt,
ss and ff (build/settle_sweep_tt, _ss and _ff), extracted core, every other
block schematic, on the tree of this record with SettleSamples at 8; tt and
ss side by side, ff alone, each beside a whole-circuit run on the machine. The
settled phase gives the following.

======  ===============  ===============  ===============  =================  =======
Corner  Ring A (MHz)     Ring B (MHz)     Difference (%)   IA, IB (V)         CPU (s)
======  ===============  ===============  ===============  =================  =======
tt      117.4982         116.3496         0.98234          1.4660, 1.4675     598.2
ss      82.6121          81.7635          1.03262          1.1839, 1.1853     604.8
ff      114.1066         112.9748         0.99686          1.7399, 1.7414     532.3
======  ===============  ===============  ===============  =================  =======

The table below gives the error of each ring's frequency in percent of its
settled frequency, and the error of the difference in percent of the settled
difference, at each settle time T from STR low.

========  ==================  ==================  ==================  ==================  ==================  ==================
T (ns)    tt rings (%)        tt difference (%)   ss rings (%)        ss difference (%)   ff rings (%)        ff difference (%)
========  ==================  ==================  ==================  ==================  ==================  ==================
200       +1.046, +0.930      +11.697             -7.338, -7.769      +45.135             +1.861, +1.808      +5.245
400       +0.185, +0.195      -1.077              +0.699, +0.697      +0.164              -0.007, -0.002      -0.541
500       -0.055, -0.049      -0.589              +0.066, +0.069      -0.318              -0.025, -0.025      +0.087
600       -0.016, -0.015      -0.069              -0.020, -0.019      -0.096              +0.008, +0.008      +0.046
800       +0.006, +0.005      +0.069              +0.002, +0.002      +0.031              +0.006, +0.006      -0.009
1000      +0.001, +0.001      +0.014              +0.001, +0.001      +0.014              +0.002, +0.002      -0.005
1500      +0.000, +0.000      +0.006              +0.000, -0.000      +0.020              +0.000, +0.000      +0.004
2000      +0.000, -0.000      +0.008              +0.000, -0.000      +0.020              -0.000, -0.000      +0.007
========  ==================  ==================  ==================  ==================  ==================  ==================

IA slews down from VDD once the unit is selected, undershoots its operating
point and then settles. The table below gives IA after the select in the
2000 ns phase.

======  ==========  ==========  ===================  ======================  ======================
Corner  Start (V)   Final (V)   Lowest (V), at (ns)  Last beyond 10 mV (ns)  Last beyond 1 mV (ns)
======  ==========  ==========  ===================  ======================  ======================
tt      1.8000      1.4660      1.4563, 281          197                     430
ss      1.6200      1.1839      1.1778, 357          270                     493
ff      1.9800      1.7399      1.7304, 227          144                     373
======  ==========  ==========  ===================  ======================  ======================

The errors therefore change sign before they die out, and a single settle
time can read small by chance: at ss the difference reads +0.16% at 400 ns
while each ring is still 0.70% fast, and -0.32% at 500 ns. The choice below
rests on the envelope of the errors, not on one point. The 400 ns of the
first-cut sequencer leave 1.08% at tt.

4 Settle time and row
---------------------

The model's agreement with the whole-circuit count is allowed 5% of the count
(model_agreement), and that allowance must also hold the model's own errors
and the release transient that every window shares. The settle's share is
held to a fifth of it: the row settle_error allows at most 1% error of the
difference at the sequencer's settle time, at tt, ss and ff.

From 500 ns on, every corner stays within that 1% (0.59% at tt at 500 ns),
and from 600 ns on within 0.1%. SettleSamples is set to 12 samples (600 ns),
two samples beyond the first settle of the sweep that meets the row at every
corner. This puts the worst error a tenth of the way to the limit and keeps at
least 100 ns beyond the point where tt crosses it, between 400 and 500 ns. The
table below gives the key time of the two-half sequence, 128 x 2 x (settle +
128) samples at 50 ns.

===============  ===========
SettleSamples    Key time
===============  ===========
8 (first cut)    1.741 ms
12               1.792 ms
===============  ===========

The whole-circuit run follows SettleSamples and simulates 200 ns more, about
3% of its 6 us.

The settle bench at the chosen 600 ns (runs of ``signoff sim
signoff/noriq.toml settle`` of 2026-12-24, build/settle_tt, _ss and _ff,
extracted core) gives the following.

======  ======================  ======================  =======
Corner  Rings, worse (%)        Difference (%)          CPU (s)
======  ======================  ======================  =======
tt      0.0156                  0.069                   89.6
ss      0.0197                  0.096                   87.6
ff      0.0081                  0.046                   80.8
======  ======================  ======================  =======

These equal the sweep's 600 ns points, since both runs hold the same phases.
The row is met at every corner. A run costs 81 to 90 CPU s (tt and ss side by
side, ff alone), about three times the 30 s share of a run that architecture
section 5.6 gives the loop, headroom, startup and settle benches. About half
of it goes to the 700 ns in which the rings stand stopped, because at the
50 ps step the step, not the circuit's activity, sets the number of points.
The sweep costs 532 to 605 CPU s a corner and stays outside the rows.

5 Settle time with the resized mirror chain
-------------------------------------------

A sizing for lower power (copy into each NMOS diode at about 4 uA, follower
tail at about 6 uA; power record, section 3) slowed the load loops. At
600 ns the settle bench read the difference 0.54% off at tt and 2.6% off at
ss, and the ff sweep read 2.9% at 600 ns, 0.33% at 800 ns and 0.074% at
1000 ns (signoff sim, 2026-12-24, extracted core). At 1000 ns the settle
bench read 0.278, 0.040 and 0.074% at tt, ss and ff. The sweeps at tt and ss
stopped at their 200 ns phase, where the released rings are still too far
from their operating point for the bench to read an edge order. That sizing
is not in the design, and SettleSamples stays at 12 for the present sizes.

6 Open items
------------

Only the first settle of a key, from STR low, was run. The settles between
pairs start from loops that held the previous unit, and the crossed half,
when the sequencer holds it, starts from the other array's unit with a short
gap between STR and CRS; both are smaller steps than the wake's. The load
loops will change with the lower mirror-chain and follower currents of the
power work; section 5 gives what the sizing tried for it needed.
