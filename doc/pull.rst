Sample-clock pull record
========================

1 Design
--------

Each SAFF input adds and removes its channel charge on a ring node at every
edge of the 20 MHz sample clock, so a ring running near a harmonic of the
clock is kicked at nearly the same phase of its cycle every 50 ns and can be
pulled onto the harmonic. A ring so held no longer follows its unit current,
and the count between two such rings no longer follows their difference.
Sections 2 and 3 record the pull with the SAFF inputs on the ring nodes and
the attempts on the SAFF's own sizes; section 4 records it with the inverter
that now stands between each ring node and its SAFF (design notes, section
on the ring-node buffers).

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

2 Results with the SAFF inputs on the ring nodes
------------------------------------------------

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
pair's channel draws from the ring node on the same edge. In the SAFF the
dummy is W 0.70 L 0.45 and the pair W 0.84 L 0.30.

=====================================  ======  ============  ========  =====  ============
SAFF or rig                            Corner  Probes (MHz)  Harmonic  Held   Pulled width
                                                             (MHz)     steps  (%)
=====================================  ======  ============  ========  =====  ============
SAFF inputs on the nodes (section 2)   tt      118.7, 123.1  120       2      0.10
1: pair and dummy at half their area   tt      128.3, 133.1  140       2      0.10
   (pair W 0.42, dummy W 0.42 L 0.36)
2: SAFF reference on an ideal 0.897 V  tt      118.7, 123.1  120       2      0.10
   source, not on the bias's VMID
3: no dummies                          tt      129.1, 133.8  140       0      0
4: dummies as plain gate loads,        tt      121.3, 125.7  120       6      0.30
   source and drain on VSS, W 0.42     ss      83.3, 86.4    80        3      0.15
   L 0.36                              ff      119.2, 124.2  120       4      0.20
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

4 Results with the ring-node buffers
------------------------------------

Each ring node now drives one inverter (nfet W 0.42, pfet W 1.10, L 0.15)
with a like pair beside it as a plain gate load, and the SAFF compares the
inverter's output with VMID (design notes, section on the ring-node buffers).
The SAFF's kick lands on the inverter's output and reaches the ring node only
through the inverter's gate-drain overlap. Before this one, three buffers
were run on the same bench at tt in scratch copies: one inverter with pfet
W 0.84 and no load (ring 7% faster, near 130 MHz, swept through 120 MHz at
IREF scale 0.93), one inverter of twice that width, and two in parallel with
pfet W 1.10, this last at all three corners; none held a step.

``make pull`` at the three corners on the sampler as built (signoff sim pull,
runs of 2026-12-24, extracted core, pair rig with the ring monitors as their
loads, two runs at a time a corner and up to ten on the machine):

======  ==================  ========  =======  =========  =====  ============  =======
Corner  Probes 0.98, 1.02   Harmonic  Scale    Line step  Held   Pulled width  CPU (s)
        (MHz)               (MHz)              (MHz)      steps  (%)
======  ==================  ========  =======  =========  =====  ============  =======
tt      114.2781, 118.4499  120       1.03486  0.05397    0      0.00          1901
ss      80.2973, 83.2225    80        0.97593  0.03568    0      0.00          1736
ff      110.7061, 115.3059  120       1.06082  0.06100    0      0.00          1827
======  ==================  ========  =======  =========  =====  ============  =======

Ring A at each point, -0.30 to +0.30% in 0.05% steps about the scale (MHz),
and each step as a fraction of the line's step:

tt
  119.6772 119.7303 119.7839 119.8396 119.8891 119.9404 119.9976 120.0515
  120.1044 120.1562 120.2126 120.2625 120.3130;
  steps 0.98 0.99 1.03 0.92 0.95 1.06 1.00 0.98 0.96 1.04 0.92 0.94

ss
  79.7865 79.8250 79.8581 79.8903 79.9265 79.9637 80.0064 80.0396
  80.0748 80.1119 80.1471 80.1817 80.2158;
  steps 1.08 0.93 0.90 1.01 1.04 1.20 0.93 0.99 1.04 0.99 0.97 0.96

ff
  119.6743 119.7391 119.8002 119.8606 119.9178 119.9759 120.0427 120.0987
  120.1614 120.2234 120.2818 120.3486 120.4115;
  steps 1.06 1.00 0.99 0.94 0.95 1.09 0.92 1.03 1.02 0.96 1.09 1.03

At every corner the ring now passes through the harmonic in steps of 0.90 to
1.20 times the line's, where on the bare SAFF inputs it jumped onto it and
crept over 0.10 to 0.20% of current (section 2). No step is held, so the
pulled width is 0 at tt, ss and ff, below the 0.05% at which the architecture
asks the kickback to be cut.

5 Assessment
------------

The kickback into the ring nodes is cut in the circuit: with the ring-node
buffers the pulled width is 0 at the three corners (section 4), against
0.10% at tt and ff and 0.20% at ss with the SAFF inputs on the nodes
(section 2), where no size of the SAFF itself brought it below 0.10% with the
ring in its window (section 3). The buffers cost the whole circuit 26.5 uW at
tt (analog power 382.4 against 355.9 uW, extracted core, reduced arrays,
signoff sim top, 2026-12-24), the ring about 4% of its frequency (pair
bench at tt, 116.2 against 120.6 MHz), and the SAFF threshold's tie to VMID: the SAFF now
decides at the inverter's trip point, up to 10 mV below VMID at ff, and the
step asymmetry that this costs is measured by the pair bench on the SAFF
inputs (design notes). The numerics record's clock-running sweep, which found
a ring held near 28/5 of the clock on the bare SAFF inputs, is run again on
the buffered sampler there.
