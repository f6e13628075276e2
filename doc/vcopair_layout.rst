VCO pair core layout
====================

1 Design
--------

The VCO pair core (noriq_vcopair) is drawn by one Magic script of the kit's
device cells, ``layout/noriq_vcopair.tcl``, with no router, and ``make
layout`` writes its GDS into the build folder. Ring A is drawn once as a
subcell and ring B is the same subcell mirrored about the centre line, so
every net that belongs to one ring has its mirror in the other. The starving
devices of both rings sit stage by stage in shared rows, ring A's beside ring
B's across the centre line. The loads, copies, NMOS diodes, followers and
follower tails are split into fingers in ABBA order, and every row ends in
dummies tied to their rail. The RUN buffer sits on the centre line and drives
both NAND stages by equal paths. The node, loop and dominant-pole capacitors
are kit MIM devices; the 54 um dominant-pole capacitor is four 27 um units in
parallel, because the kit's generator and rule deck stop near 30 um a side.
The script holds the sizes in one table at its top, which must follow the
schematic.

The picture below is drawn from the GDS by ``tools/layout_png.py`` (``make
layout-png``).

.. image:: vcopair_layout.png

2 Sign-off of the drawn core
----------------------------

The core has its own configuration of kind analog
(``signoff/noriq_core.toml``), with one row on the core alone: the phase
margin of both load loops, on the extracted core fed by two unit-sized kit
sources (``benches/core_loop.sp``). The table below lists its results
(``signoff run``, 2026-12-23, starving devices W 8 um L 1 um and W 5 um
L 1 um, node capacitors of 1.95 um).

===================================  ===========================================
Check                                Result
===================================  ===========================================
DRC (KLayout deck and Magic rules)   no violation
LVS                                  72 devices and 18 ports match
Area                                 207.7 um x 111.1 um, 23079 um2
core_stability, extracted            68.5 deg at tt, 68.5 to 71.8 deg over tt, ss and ff (2.3 um node capacitors)
===================================  ===========================================

3 Extracted core in the benches
-------------------------------

The main sign-off configuration carries the core's layout key, so every bench
that holds the core simulates its extraction (capacitance only). Each stage
node carries 4.0 to 5.1 fF of wiring, the starving drains 5.3 to 7.6 fF, and
ring B's nets equal ring A's to 0.01 fF. The wiring slows the rings most at
ss, where the passives are high, so the node capacitors were sized on the
extracted core. The table below gives the pair bench without mismatch on the
extracted core for three node capacitor sizes (signoff sim, 2026-12-23).

=================  ======================  ======================  ======================
Node capacitor     tt (MHz, m)             ss (MHz, m)             ff (MHz, m)
=================  ======================  ======================  ======================
2.3 um             101.9, 0.038            70.6, 0.002             102.6, 0.050
2.0 um             117.2, 0.039            81.4, 0.011             116.0, 0.058
1.95 um (chosen)   120.04, 0.040           83.40, 0.013            118.28, 0.059
1.9 um             122.9, 0.040            85.4, 0.015             120.8, 0.062
=================  ======================  ======================  ======================

The one-ring-at-a-time offset without mismatch of the chosen core reads
0.001%, 0.003% and 0.004% at tt, ss and ff. The slow corner sets the lower
bound and the typical corner the upper one, so the window leaves about 4% on
each side. The pair bench reads the ring frequency about 2.5% below a 20 ps
step (design notes, simulation cost), which takes most of the upper margin.

The former stage (starving devices W 16 um L 2 um and W 4 um L 2 um) ran at
109.5, 61.0 and 284 MHz extracted with m up to 0.31, because the charge stored
on its starving drains switched the stages (ring stage record).
