Sample-clock pull record
========================

1 Design
--------

Each SAFF input adds and removes its channel charge on a ring node at every
edge of the 20 MHz sample clock, so a ring running near a harmonic of the
clock is kicked at nearly the same phase of its cycle every 50 ns and can be
pulled onto the harmonic. A ring so held no longer follows its unit current,
and the count between two such rings no longer follows their difference.

The pull bench (``benches/pull.py``, ``make pull``) runs ring A alone on the
pair rig with the clock running, on the checked numerics (numerics record),
each point its own ngspice run from its own operating point, read over 1 us
from 300 ns after release. Two probe points with IREF scaled by 0.98 and 1.02
give the running ring's frequency against its current; from them the bench
finds the scale that puts the ring on the nearest harmonic of the clock and
sweeps the unit current through it from -0.30 to +0.30% in 0.05% steps. A
ring that follows its current moves by the probes' slope times 0.05% at every
step; a held step moves it by less than half of that. The pulled width is the
number of held steps times 0.05%, in percent of the current and so about of
the frequency. The architecture asks the kickback to be cut where the width
exceeds 0.05% at any corner.

2 Results
---------

``make pull`` at the three corners (signoff sim pull, 2026-12-23, extracted
core, pair rig with the ring monitors as their loads, two runs at a time a
corner and up to twelve on the machine). The probes give the line, the
harmonic and the scale that puts the ring on it; the sweep then runs 13
points about that scale:

======  ==================  ========  =======  =========  =====  ============  =======
Corner  Probes 0.98, 1.02   Harmonic  Scale    Line step  Held   Pulled width  CPU (s)
        (MHz)               (MHz)              (MHz)      steps  (%)
======  ==================  ========  =======  =========  =====  ============  =======
tt      118.7272, 123.1007  120       0.99164  0.05421    2      0.10          1506
ss      81.8509, 84.8535    80        0.95534  0.03586    4      0.20          1482
ff      116.6681, 121.5354  120       1.00738  0.06129    2      0.10          1524
======  ==================  ========  =======  =========  =====  ============  =======

Ring A at each point, -0.30 to +0.30% in 0.05% steps about the scale (MHz),
and each step as a fraction of the line's step:

tt
  119.6890 119.7359 119.8053 119.8389 119.8804 120.0188 120.0232 120.0510
  120.0764 120.1107 120.2019 120.2433 120.2982;
  steps 0.86 1.28 0.62 0.77 2.55 0.08 0.51 0.47 0.63 1.68 0.76 1.01

ss
  79.7724 79.8180 79.8344 79.8641 80.0039 80.0066 80.0186 80.0344
  80.0582 80.0777 80.1050 80.1552 80.1974;
  steps 1.27 0.46 0.83 3.90 0.08 0.33 0.44 0.66 0.55 0.76 1.40 1.18

ff
  119.6340 119.6990 119.7569 119.8234 119.8663 119.9648 120.0259 120.0527
  120.0810 120.1710 120.2294 120.2881 120.3669;
  steps 1.06 0.94 1.09 0.70 1.61 1.00 0.44 0.46 1.47 0.95 0.96 1.28

At each corner the ring jumps onto the harmonic from below (a step of 1.6 to
3.9 times the line's) and then creeps: it reads 120.02 to 120.08 MHz at tt
and 80.00 to 80.06 MHz at ss over 0.15 to 0.25% of current, where a free ring
would move by three to five times as much. In a window of 1 us a ring held
within 0.02 MHz of the harmonic cannot be told from a locked one. The
numerics record found the same at a ratio of small numbers, 28/5 of the
clock (112.0 MHz), on the 20 ps reference as on the chosen set.

3 Attempts at the kickback
--------------------------

Each attempt changes the SAFF (or, for the diagnosis, the rig) in a scratch
copy of the tree and runs the pull bench (signoff sim pull, runs of
2026-12-24, extracted core, four to six ngspice runs a bench and up to twelve
on the machine). The SAFF carries on each input a kickback dummy, an nfet with
its gate on the input and its source and drain on the clock, whose channel
vanishes on the clock's rising edge and returns the charge that the input
pair's channel draws from the ring node on the same edge. In the product as
it stands the dummy is W 0.70 L 0.45 and the pair W 0.84 L 0.30.

=====================================  ======  ============  ========  =====  ============
SAFF or rig                            Corner  Probes (MHz)  Harmonic  Held   Pulled width
                                                             (MHz)     steps  (%)
=====================================  ======  ============  ========  =====  ============
as built (section 2)                   tt      118.7, 123.1  120       2      0.10
1: pair and dummy at half their area   tt      128.3, 133.1  140       2      0.10
   (pair W 0.42, dummy W 0.42 L 0.36)
2: SAFF reference on an ideal 0.897 V  tt      118.7, 123.1  120       2      0.10
   source, not on the bias's VMID
3: no dummies                          tt      129.1, 133.8  140       0      0
4: dummies as plain gate loads, source tt      121.3, 125.7  120       6      0.30
   and drain on VSS, W 0.42 L 0.36     ss      83.3, 86.4    80        3      0.15
                                       ff      119.2, 124.2  120       4      0.20
5: dummies 1.3 times as wide (W 0.91)  tt      115.9, 120.1  120       6      0.30
   dummies 1.6 times as wide (W 1.12)  tt      113.2, 117.4  120       7      0.35
6: dummies W 0.60                      tt      120.1, 124.6  120       3      0.15
   dummies W 0.80                      tt      117.4, 121.7  120       5      0.25
=====================================  ======  ============  ========  =====  ============

What they show. The SAFF's reference side is not the path: on an ideal
reference (2) the ring is held exactly as on VMID, so the pull enters at each
ring node through its own SAFF input. The dummy is not the cause either: where
it is kept as a gate load but no longer clocked (4), so that only the input
pair's channel charge kicks the node, the pulled width triples at tt and grows
at ss and ff, and where it is made wider (5) the over-cancelled kick pulls as
much. Between W 0.60 and 0.80 (6) the width is least at the present 0.70. Without dummies (3), or with the pair and dummy halved (1), the ring
runs about 8% faster, near 131 MHz, above the ring window's 125 MHz, and so
meets the clock's seventh harmonic instead of its sixth; there the width is 0
and 0.10%, a weaker subharmonic and not a like-for-like figure. The dummy at
its present size is thus near the best that cancellation gives, and it leaves
0.10% at tt: the kick that remains is the part of the input pair's charge that
follows the ring node's voltage at the decision and the regeneration after it,
which a charge of fixed shape cannot cancel.

The sampler bench of attempt 4 shows the cost of losing the cancellation: the
SAFF's kick on a 10 kohm node rose from -1.4 to 12.2 mV at ss, and at tt and
ff the decision on inputs 5 mV either side of VMID found no high reading
(signoff sim sampler, same day). A cut that keeps the threshold therefore
needs the SAFF inputs off the ring nodes: a buffer or preamplifier between
each ring node and its SAFF, whose threshold must then be VMID's (for
instance a matched buffer on the reference side) and whose power counts
against the power target of the next round.

4 Assessment
------------

The pulled width is 0.10% at tt and ff and 0.20% at ss, above the 0.05% at
which the architecture asks the kickback into the ring nodes to be cut, at
every corner. The kickback is not cut yet, so this stays open
(sample_clock_pull on the pending list). What it means for the product: two
rings whose free frequencies fall within about 0.1% of a harmonic are both
held near it, so a unit pair whose difference is below about 0.1 to 0.2% can
read a count nearer zero than its difference, and the model fitted on pair
runs must carry the pull or avoid ring frequencies near the harmonics.

The ways open, each a change of the sampler or the ring with its own cost
(section 3 tried the SAFF's own sizes, none of which cuts the width): a buffer between each ring node and its SAFF (ten buffers on
slow ring edges draw crowbar current, and the buffer's trip point, not VMID,
then sets the phase steps); a smaller SAFF input pair (less channel charge,
more offset, with the SAFF offset at ff already pending); a larger node
capacitance at a higher stage current (more power, against the power target
of the next round); or a sample clock kept off the ring's harmonics.
