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

.. image:: vcopair_layout.png

2 Sign-off of the drawn core
----------------------------

The core has its own configuration of kind analog
(``signoff/noriq_core.toml``), with one row on the core alone: the phase
margin of both load loops, on the extracted core fed by two unit-sized kit
sources (``benches/core_loop.sp``). The table below lists its results
(``signoff run``, 2026-12-23).

===================================  ===========================================
Check                                Result
===================================  ===========================================
DRC (KLayout deck and Magic rules)   no violation
LVS                                  72 devices and 18 ports match
Area                                 207.7 um x 119.6 um, 24855 um2
core_stability, extracted            65.1 deg at tt, 65.1 to 68.6 deg over tt, ss and ff
===================================  ===========================================

3 Extracted core in the pair bench
----------------------------------

The sign-off configuration does not yet carry the core's layout key, so every
other bench still simulates the schematic. The pair bench was run once on the
extracted core (capacitance only) through a trial copy of that configuration
with the key set, without mismatch. The table below compares it with the
schematic on the same day.

====================  =============  =============  =============  =============  =============  =============
Figure                tt schematic   tt extracted   ss schematic   ss extracted   ff schematic   ff extracted
====================  =============  =============  =============  =============  =============  =============
ring_mhz_min (MHz)    120.1          109.5          81.4           61.0           102.0          284.0
offset_pct (%)        0.096          0.086          0.042          0.029          0.057          0.165
step_asymmetry        0.025          0.099          0.005          0.073          0.053          0.314
====================  =============  =============  =============  =============  =============  =============

The extracted rings miss the 80 to 125 MHz window at ss and ff, and their
steps miss the 0.1 row at ff, so the layout key stays unset and the core is
listed in signoff/pending. An earlier version of the layout ran wires for
every stage node across the whole core (14 to 20 fF each) and gave 50 MHz and
0.28% offset at tt; the present one has 3.6 to 4.8 fF of wiring on each stage
node, equal in both rings to 0.01 fF, and under 0.04 fF between the rings'
like nodes. Its starving devices' drain nodes carry 4 to 9 fF of wiring,
twice the schematic's junctions, and the failure note on charge-dominated
stages gives why that moves the fast corner to 284 MHz.
