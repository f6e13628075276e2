Transient numerics record
=========================

Every bench that reads a ring frequency (pair, lock, pull, the numerics check
and the whole circuit) runs on one set of transient settings, held in
``python/noriq/numerics.py``. This record shows how it was chosen and checks
it against a 20 ps reference, as architecture section 5.6 asks. All runs are
on the extracted VCO pair core at tt without mismatch; the other blocks are
schematic.

1 The chosen set
----------------

========================  ==========  ==========
Setting                   Chosen      Reference
========================  ==========  ==========
maximum step (and print)  50 ps       20 ps
trtol                     1           1
device bypass             off         off
integration               trap        trap
solver                    KLU         KLU
========================  ==========  ==========

trtol is 1 in every bench because the XSPICE devices of the whole-circuit deck
force it there, and the same value must hold in the benches whose figures are
compared with it.

2 The failing case of the review
--------------------------------

Ring A alone, sample clock held low, IREF scaled by 0.999, 1.000, 1.001 and
1.002 (review of the drawn core):

=====================  ===========================================
Numerics               Ring A (MHz)
=====================  ===========================================
200 ps, trtol 7        118.99, 119.049, 119.049, 119.051 (plateau: a period of 42 steps)
50 ps, trtol 7         119.667, 119.775, 119.883, 119.991
200 ps, trtol 1        119.004, 119.110, 119.234, 119.316 (no plateau, 0.55% low)
=====================  ===========================================

3 Search
--------

Ring A alone on the pair rig (``python/noriq/rig.py``), clock held low, one
transient of 1 us from release, window from 60 ns after release to 10 ns
before the end; each setting its own ngspice run (scratch runs of
2026-12-23, up to ten runs side by side on the machine, so the CPU times are
inflated alike). CPU includes about 18 s of netlist expansion.

==========  =====  ======  ======  ============  ================  ========
Step        trtol  bypass  method  Ring A (MHz)  From 20 ps (%)    CPU (s)
==========  =====  ======  ======  ============  ================  ========
20 ps       1      off     trap    119.7598      reference         465
50 ps       1      off     trap    119.7253      -0.029            236
70 ps       1      off     trap    119.6901      -0.058            166
100 ps      1      off     trap    119.5870      -0.136            173
200 ps      1      off     trap    119.0652      -0.581            124
200 ps      1      off     gear    119.4677      -0.244            215
50 ps       7      off     trap    119.7249      -0.029            208
100 ps      7      off     trap    119.5810      -0.141            129
50 ps       1      on      trap    120.1486      +0.324            176
70 ps       1      on      trap    119.9423      +0.152            138
100 ps      1      on      trap    119.6199      -0.118            159
200 ps      1      on      trap    118.9926      -0.643            95
50 ps       7      on      trap    120.1974      +0.364            175
==========  =====  ======  ======  ============  ================  ========

Only steps of 70 ps and below, without bypass, come within the 0.1% of the
reference that section 5.6 asks of a frequency. Device bypass moves the ring
by 0.15 to 0.36% at those steps, so it is off in every bench, the whole circuit
included. 50 ps was taken over 70 ps for its margin (0.03% against 0.06%).
trtol 7 gives the same frequency as trtol 1 at 50 ps but is not used, since
the whole-circuit deck cannot leave trtol 1.

4 Unit-current sweep
--------------------

``make numerics`` runs the check: ring A alone, IREF scaled through -0.3% to
+0.3% in 0.1% steps, each point its own run from its own operating point,
measured over 2 us from 400 ns after release, on the chosen set with the clock
held low and running, and on the reference with the clock held low. With the
clock running the rings are set 8% lower by IREF (scale 0.92, near 110 MHz),
midway between the clock's harmonics, so that the sweep sees the numerics and
not the pull (pull record). The pair phases (straight, crossed, each ring
alone, with the clock running) are run on both sets, once without mismatch
and once with array A's unit 1% wider, and read in three windows. Where a
step of the clock-running sweep is held, its two points are run again on the
reference (bench numerics_reference_running), to tell the numerics from the
clock's pull.

Run of 2026-12-23 (the three signoff sim runs of make numerics, on the pair
rig with the ring monitors as their loads, the sets side by side with three
ngspice runs each and up to twelve on the machine). Ring A alone, window from
400 ns to 2.4 us after release:

=============  ========================================================  ================  ============
Set, clock     Ring A at -0.3 .. +0.3% (MHz)                             Mean step (MHz)   Each step / mean
=============  ========================================================  ================  ============
20 ps, low     119.4881 119.5947 119.7076 119.8133 119.9215 120.0297      0.1080            0.98 to 1.05
               120.1363
50 ps, low     119.4523 119.5590 119.6677 119.7758 119.8862 119.9927      0.1082            0.98 to 1.02
               120.1012
50 ps,         111.8730 111.9984 112.0168 112.1233 112.2365 112.3492      0.0955            0.19 to 1.31
running        112.4458
=============  ========================================================  ================  ============

With the clock held low the chosen set follows the unit current: every step is
0.98 to 1.02 of the mean step, the mean step is 0.2% above the reference's,
and the nominal point reads 0.031% below the reference. The review's plateau
(three points within 0.002 MHz at 200 ps and trtol 7) is gone.

With the clock running (IREF scaled by 0.92) one step, from -0.2 to -0.1%,
moved the ring by 0.018 MHz, 0.19 of the mean: the ring sat near 112.00 MHz,
5.6 times the 20 MHz clock, where the clock's kick every 50 ns meets the ring
at the same five phases over and over. The check of every step within 0.5 to
1.5 of the mean is missed there, and so the mean step (0.0955 MHz) is 11.6%
below the reference's clock-low mean. The two points of that step were run
again on the 20 ps reference (bench numerics_reference_running, same day):
111.9985 and 112.0277 MHz against 111.9984 and 112.0168 on the chosen set, a
step of 0.029 MHz, so the reference holds the ring there too. The held step is
the sample clock's pull, not the numerics: a free ring is held near a ratio of
small numbers to the clock (here 28/5) as well as near the harmonics (pull
record; the ring-node buffers have since cut it, section 6).

The pair phases, clock running, reduced arrays (CPU time record), read in three
windows after release. Frequencies are chosen against reference; differences
are in percent of the mean frequency:

==========================  ==================  ==================  ==================
Figure                      50 to 150 ns        50 to 350 ns        300 to 600 ns
==========================  ==================  ==================  ==================
pair, six frequencies       -0.028 to -0.029%   -0.024 to -0.027%   -0.028 to -0.036%
pair, straight_pct          -0.00494,           -0.00466,           -0.00175,
                            -0.00490            -0.00260            -0.00715
pair, alone_pct             -0.00409,           -0.00622,           -0.00463,
                            -0.00275            -0.00384            -0.00908
skew 1%, six frequencies    -0.026 to -0.033%   -0.022 to -0.038%   -0.017 to -0.042%
skew 1%, straight_pct       +1.05148,           +1.01613,           +1.09405,
                            +1.04801 (+0.3%)    +1.03170 (-1.5%)    +1.06929 (+2.3%)
skew 1%, crossed_pct        -1.06284,           -1.02909,           -1.10338,
                            -1.05892 (-0.4%)    -1.04286 (+1.3%)    -1.08207 (-2.0%)
skew 1%, alone_pct          -0.00365,           -0.00640,           -0.00259,
                            -0.00258            -0.00580            -0.00363
==========================  ==================  ==================  ==================

Every frequency agrees with the reference within 0.042%, inside the 0.1%.
In the pair bench's window (50 to 150 ns) the unit difference, straight and
crossed, agrees within 0.4% of itself, inside the 2%. In the later window of
300 to 600 ns it agrees within 2.3% and 2.0%, so the straight difference there
misses the 2% by 0.3%. The alone differences, the VCO pair's own offset
without mismatch, are 0.003 to 0.009% of the frequency; the two sets differ
there by 0.001 to 0.004% of the frequency, which is 10 to 49% of so small a
figure and is listed as missed by the compare step. They are below the
resolution of the windows: the same ring read in the three windows moves by
0.1 to 0.2%, because the load loop is still settling after release and the
clock pulls the rings (pair window settling, pending). The pair bench's own
window thus reads the unit difference 3.7 to 3.9% (relative) below the settled
window of 300 to 600 ns; this is the bench's settling and not its numerics,
and it stays on the pending list.

CPU seconds of these runs (with up to twelve runs on the machine): 150 to 167
a point of 2.4 us on the chosen set, 354 to 379 on the reference; the pair
runs of four phases of 620 ns, 164 and 189 on the chosen set, 392 and 394 on
the reference.

``make numerics`` prints this comparison and ends with the checks missed:
the clock-running step at 0.19 of the mean, the clock-running mean step, the
straight difference at 300 to 600 ns, and the alone differences.

5 Coarser sets tried for the CPU budget
---------------------------------------

The CPU time record needs the ring-frequency benches cheaper; a set coarser
than the chosen one may be taken only where it passes the same check. Two
kinds of set were tried on 2026-12-24.

Device bypass with a tighter reltol, so that its test (a terminal move below
reltol times the voltage plus vntol) skips only devices that truly sit still,
such as the off units and the latched SAFF. The pair bench's own run at tt
without mismatch (four phases of 170 ns, reduced arrays, monitor loads),
copied from its signoff sim folder and run with the options changed, eight
runs side by side, ring A straight in the bench's window:

==========  =====  ======  ======  ============  ===============  ========
Step        trtol  reltol  bypass  Ring A (MHz)  From 20 ps (%)   CPU (s)
==========  =====  ======  ======  ============  ===============  ========
20 ps       1      1e-3    off     120.6740      reference        108.9
50 ps       1      1e-3    off     120.6393      -0.029           52.5
70 ps       1      1e-3    off     120.6060      -0.056           38.0
50 ps       1      1e-4    on      121.6015      +0.77            58.0
50 ps       10     1e-4    on      121.6961      +0.85            43.1
50 ps       3      3e-4    on      122.2937      +1.34            46.8
100 ps      10     1e-4    on      120.4400      -0.19            31.2
==========  =====  ======  ======  ============  ===============  ========

With bypass on, the ring reads 0.8 to 1.3% fast even at a tenfold tighter
reltol, and at 100 ps one phase's table came back with time not increasing.
Bypass stays off.

The chosen set at 70 and 80 ps, everything else unchanged: the whole check of
section 4 (signoff sim numerics_chosen in a scratch copy of the tree with only
the step changed, compared with the same reference runs; two sweeps side by
side, four ngspice runs each):

==============================  ==================  ==================  ==================
Figure                          50 ps (section 4)   70 ps               80 ps
==============================  ==================  ==================  ==================
clock low, each step / mean     0.98 to 1.02        0.97 to 1.03        0.98 to 1.03
clock low, nominal from 20 ps   -0.031%             -0.061%             -0.080%
pair frequencies, all windows   within 0.042%       within 0.078%       within 0.099%
skew 1%, straight, 50 to 150    +0.3%               +0.5%               +0.7%
skew 1%, straight, 50 to 350    -1.5%               -2.5%               -2.7%
skew 1%, crossed, 50 to 350     +1.3%               +2.6%               +2.8%
skew 1%, straight, 300 to 600   +2.3%               +2.8%               +2.1%
skew 1%, crossed, 300 to 600    -2.0%               -2.6%               -2.0%
checks missed                   6                   8                   8
CPU of a 2.4 us point (s)       150 to 167          102 to 136          93 to 122
==============================  ==================  ==================  ==================

At 70 ps every frequency is still within 0.1% and the pair bench's own window
reads the unit difference within 0.5%, but the differences in the two longer
windows miss the 2% at four points where 50 ps misses at one; at 80 ps the
frequencies come within 0.001% of the 0.1% and the differences miss as at
70 ps. Neither set passes the check as well as 50 ps, so 50 ps stays the
chosen step, and the 28% that 70 ps would take off every ring-frequency bench
is not taken (CPU time record).

6 The check again with the ring-node buffers
--------------------------------------------

Sections 4 and 5 ran with the SAFF inputs on the ring nodes. With each ring
node reaching its SAFF through an inverter (pull record, section 4) the
whole check of section 4 was run again: ``make numerics`` with JOBS=4, runs
of 2026-12-24, extracted core, pair rig with the ring monitors as their
loads, up to ten ngspice runs on the machine. Ring A alone, window from
400 ns to 2.4 us after release:

=============  ========================================================  ================  ============
Set, clock     Ring A at -0.3 .. +0.3% (MHz)                             Mean step (MHz)   Each step / mean
=============  ========================================================  ================  ============
20 ps, low     116.1015 116.2037 116.3097 116.4115 116.5175 116.6205      0.1042            0.98 to 1.02
               116.7269
50 ps, low     116.0687 116.1728 116.2768 116.3811 116.4842 116.5890      0.1042            0.99 to 1.01
               116.6938
50 ps,         107.7051 107.8031 107.8989 107.9953 108.0905 108.1877      0.0966            0.99 to 1.01
running        108.2845
=============  ========================================================  ================  ============

With the clock running every step is now 0.99 to 1.01 of the mean, where on
the bare SAFF inputs one step was held at 0.19 near 28/5 of the clock
(section 4): the ring now passes 108 MHz as evenly as the held-low ring. The
running mean step is 7.3% below the clock-low mean of the reference, inside
the 10%, because the ring runs there at IREF scale 0.92 and so about 7% slower
and with a smaller step in MHz. The clock-low nominal point reads 0.026%
below the reference. The two clock-running points run again on the reference
(-0.2 and -0.1%) agree within 0.027%.

The pair phases agree with the reference within 0.031% in frequency in every
window, and the unit difference of the 1% skew within 0.0% (50 to 150 ns),
0.1% (50 to 350 ns) and 0.4% (300 to 600 ns) of itself, inside the 2%. The
one check missed is the alone difference of the skewed pair in the late
window, 0.00456 against 0.00531% of the frequency (14% of so small a figure,
0.0007% of the frequency apart). The pair bench's own window reads the 1%
difference 4.6% (straight, 0.97871 against 1.02624%) and 4.5% (crossed)
below the settled window of 300 to 600 ns, the load loop's settling, which
stays pending (pair window settling).

CPU seconds of these runs: 171 to 244 a point of 2.4 us on the chosen set,
381 to 456 on the reference (record printed by ``make numerics``).
