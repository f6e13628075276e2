VCO pair lock range
===================

1 Design
--------

The two rings share the supply and are interdigitated in the drawn core, so
they can injection-lock when their frequencies are close. Locked rings hold
their phase difference, the count stops moving and the random bit loses its
entropy. The lock bench measures the largest difference at which this
happens.

The bench holds the VCO pair core with its bias and one selected unit for each
ring, fed through the crossing held straight, and the sampler as load with its
clock running at 20 MS/s. The supply and its return each pass through 5 ohm,
the resistance of a 1 mm met4 rail 10 um wide, and one MIM capacitor of 30 um
on a side (1.8 pF) decouples the IP side. Ring A's unit is the unit's own
netlist with the W of its source device scaled by 1 + delta, so the two units
differ in nothing else.

Each point of a run consists of the three simulations listed below. Each starts
from its operating point, releases RUN at 250 ns and reads the rings from
300 ns. A short first simulation of ring A alone gives the ring frequency that
sets the alone windows.

============  ===================================  ====================================
Simulation    Rings running                        Window
============  ===================================  ====================================
alone A       ring A, ring B's switch open         1.2 beats of delta
alone B       ring B, ring A's switch open         1.2 beats of delta
together      both rings, released together        two beats of the free difference
============  ===================================  ====================================

The free difference is that of the two alone simulations. The sample clock
pulls each ring back and forth by a few phase steps over microseconds, so the
alone windows must hold more than one beat for the free difference to be
known to a tenth of itself. Together, the beat is counted in whole cycles of
the phase difference from the start of the window, because a beat that
pulling slows for part of each cycle reads wrong over part of a cycle. A
point is locked when the beat together is below half the free difference.
The window together holds two free beats, so a beat at exactly half the free
one completes one cycle in it and the count of whole cycles decides.

For each point the bench prints the frequencies of both rings alone and
together, the free difference, the difference together, their ratio, whether
the point locked, and the Adler estimate of the lock range from that point.
By Adler's law the beat of two coupled rings outside their lock range is the
square root of the free difference squared minus the lock range squared, so
one unlocked point gives the range as sqrt(free^2 - together^2); a locked
point gives its whole free difference, a lower bound. The figure
lock_range_pct is the largest estimate among the points of the run, so that
the row can fail at its 0.1%. Beside it, largest_locked_pct gives the largest
imposed delta that locked, and smallest_delta_pct the smallest delta held.
CI holds the point at 0.5%, whose beat lasts about 1.7 us at 120 MHz. The
make target lock-sweep runs 1, 0.5, 0.2, 0.1 and 0.05% at tt, to show which
points lock beside the estimates. The project row lock_range holds
lock_range_pct at 0.1% or less at tt on the extracted core. Every run is on
the shared numerics (numerics record).

2 Results
---------

2.1 On the checked numerics
~~~~~~~~~~~~~~~~~~~~~~~~~~~

All runs below are on the extracted core at tt without mismatch, on the
checked numerics (50 ps, trtol 1, no bypass; numerics record), through
signoff sim on 2026-12-23, each point its own run of the lock bench beside up
to eleven other simulations on the machine. CPU is that of the whole run,
probe included.

=========  =============  =============  ========  ========  ======  =====  ======  ======  =======
Delta (%)  A alone,       A, B together  Free (%)  Together  Ratio   Adler  Locked  Window  CPU (s)
           B alone (MHz)  (MHz)                    (%)               (%)            (us)
=========  =============  =============  ========  ========  ======  =====  ======  ======  =======
1          122.2068,      122.2458,      1.0517    1.0479    0.9963  0.090  no      1.60    523
           120.9282       120.9744
0.5        121.5877,      121.6183,      0.5271    0.5245    0.9951  0.052  no      3.15    873
           120.9485       120.9854
0.2        121.2151,      121.2381,      0.2051    0.1944    0.9477  0.065  no      8.10    2155
           120.9667       121.0077
0.1        121.0915,      121.1060,      0.0995    0.0670    0.6727  0.074  no      16.65   3978
           120.9711       121.0366
=========  =============  =============  ========  ========  ======  =====  ======  ======  =======

No point locks by the bench's test (a beat together below half the free
one). The point at 0.1% is pulled to 0.67 of its free beat, and its estimate,
0.074%, is the best conditioned of the four, since the difference together
falls 0.033% short of the free one rather than the 0.003 to 0.011% of the
larger points. The point at 0.05% was not run: its windows would hold about
70 us, some 8000 CPU seconds.

To find the coupling path the CI point was run again with the supply rails
taken out and with the sample clock held low (make lock-paths):

=====================================  ========  ============  ======  =========  =======
Run at 0.5%                            Free (%)  Together (%)  Ratio   Adler (%)  CPU (s)
=====================================  ========  ============  ======  =========  =======
as in CI (5 ohm rails, clock running)  0.5271    0.5245        0.9951  0.052      873
rails taken out (1 mohm)               0.5248    0.5191        0.9893  0.077      895
sample clock held low                  0.5196    0.5156        0.9921  0.065      894
=====================================  ========  ============  ======  =========  =======

2.2 On the former numerics
~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted core with the resized stage, the CI point at 0.5% ran the
rings 0.523% apart alone and 0.510% together, a ratio of 0.976, so they did
not lock (lock bench, tt, extracted, 2026-12-23, 282 CPU s). A sweep on that
core was started and stopped after its 0.2% point to free the machine for
CI, so its points were not evaluated. The runs below are of the former stage
on the schematic core.

Both runs were made at tt without mismatch on 2026-12-23, with a 200 ps
maximum step, KLU and bypass. The VCO pair core was simulated as its
schematic, because its layout key was not set. CPU time is that of the
ngspice simulations, which shared the machine with up to nine others. The
table below lists the two runs.

==============================  ======  =======  ==============  ===================
Run                             Points  CPU (s)  lock_range_pct  lock_range_free_pct
==============================  ======  =======  ==============  ===================
lock bench, CI point            1       224.5    0               0
make lock-sweep                 5       3318.1   0.05            0.095
==============================  ======  =======  ==============  ===================

The CI point gave the same figures as the 0.5% point of the sweep, and so did
a run of the lock bench through signoff sim at tt on 2026-12-23, in 206 CPU
seconds with fewer runs beside it. The table
below lists each point of the sweep with the alone frequencies, the free
difference, the difference together, their ratio, the window together and
the CPU time of the point.

=========  ============  ============  ========  ========  =====  ======  ==========  =======
Delta (%)  A alone       B alone       Free (%)  Together  Ratio  Locked  Window      CPU (s)
           (MHz)         (MHz)                   (%)                      (us)
=========  ============  ============  ========  ========  =====  ======  ==========  =======
1          121.958       120.576       1.139     1.259     1.105  no      1.45        126.4
0.5        121.388       120.631       0.626     0.673     1.076  no      2.65        226.2
0.2        121.063       120.693       0.306     0.298     0.972  no      5.40        450.0
0.1        120.916       120.711       0.170     0.137     0.804  no      9.75        947.8
0.05       120.843       120.728       0.095     0.034     0.352  yes     17.40       1551.5
=========  ============  ============  ========  ========  =====  ======  ==========  =======

3 Assessment
------------

On the checked numerics the CI point gives 0.052%, and the points at 0.1%,
0.2% and 1% give 0.074%, 0.065% and 0.090%, all below the row's 0.1%, so the
row is met on the extracted core at tt; on the former numerics the same point
read 0.116%. None of these points locks. The estimates are near the method's
own floor: at a free difference f an error e in the difference together gives
an estimate of about sqrt(2 f e), so the 0.003% by which the difference
together falls short of the free one at 0.5% is all that the 0.052% rests on,
and a window's reading moves by that much as the clock pulls the rings. Taking
out the rails (0.077%) or holding the clock low (0.065%) does not lower the
estimate, so neither the shared supply nor the sample clock shows as a
coupling path above that floor; the point closest to a lock range, 0.1%, is
the one that tells most: it gives 0.074%, so the rings lock below about
0.07% of difference, inside the row's 0.1% by about a quarter.

The text below is the assessment of the former runs.

On the schematic the rings lock at 0.05% and not at 0.1%, so lock_range_pct
is 0.05 and meets the row's 0.1%. The point at 0.1% is already pulled to 80%
of its free beat. At 0.05% the phase difference wanders within about one step
for 10 us and then drifts by six steps, a third of the free beat, so the lock
is weak. A straight line through the free differences has a slope of 1.04 to
1.09 and meets delta = 0 at 0.07 to 0.10%. This is the rings' own difference
at equal units, of the size of the numerical residue of the pair bench, so
the 0.05% point runs the rings 0.095% apart. That residue came from device
bypass, which the lock and pair benches have since dropped (failure note on
the noise of the pair bench). Without bypass the CI point's free difference
is 0.537% at 0.5% imposed, and its ratio 0.973 (lock bench, tt, schematic
core, 2026-12-23, 217 CPU s). The sweep has not been run again without
bypass. Measured in free difference, the
schematic's lock range lies between 0.095 and 0.17%.

The CI point took 224.5 CPU seconds, over the 3 minutes that its budget
allows. Its four simulations cover 8.2 us, because each alone window must
hold more than one beat.

The row is specified on the extracted core, so these runs do not judge it.
A first extraction of the drawn core was run through the same bench at tt
outside signoff on 2026-12-23. Its rings ran at 49.9 MHz, below the 80 MHz
of the ring frequency row. At 0.5% the rings alone differed by 0.99% and
together by 0.178%, a ratio of 0.18, so that core locked at 0.5%, five times
the row's limit. A copy of the bench with the sample clock held low gave a
ratio of 0.14, so the lock comes from the core's own coupling and not from
the sample clock, although the rings ran at 2.5 times its frequency. The two
runs took 420 and 514 CPU seconds.
