VCO pair offset sizing record
=============================

1 Design
--------

The VCO pair's own random offset is the difference of the two rings when both
are fed by the same unit, one ring running at a time. It is common to all key
bits of a die and cancels in each bit through the crossing, but every half
still sees it, so a project row holds its 40-die sigma at 1.2% at every corner
to keep halves inside the unwrap range. The load, the PMOS copy and the NMOS
diode set most of it, and the starving devices cannot grow much, because their
stored charge then starts the ring with several edges (failure note on rings
starting with several edges).

2 Attempts
----------

The table below lists each sizing that was simulated, with the 40-die sigma
of the one-ring-at-a-time offset from the pair bench (schematic, 2026-12-23,
unless stated otherwise).

=======  ==========================================  ======================================  =====================================
Attempt  Load and copy, NMOS diode, loop              Offset sigma (tt, ss, ff)               Other rows
=======  ==========================================  ======================================  =====================================
0        W 16 L 2 each, diode W 4 L 2, 6 uA tail     3.4% (24 dies, tt, both rings on        rings at 69 MHz at tt
                                                     equal ideal currents, first cut)
1        W 48 L 6 in four fingers, diode W 12 L 6,   1.16, 1.21, 1.23%                       all other pair and loop rows met
         12 uA tail, 5.8 pF from IA to VDD
2        W 64 L 8, diode W 16 L 8, 18 uA tail,       not run on 40 dies                      rings 116, 78, 111 MHz with node
         7.7 pF from IA to VDD                                                               capacitors of 1.75 um and 125, 83,
                                                                                             120 MHz with 1.65 um; m = 0.088 to
                                                                                             0.108 at ff
=======  ==========================================  ======================================  =====================================

Attempt 2 was set back to attempt 1 before its 40-die runs, because its ring
frequencies spread wider than the 80 to 125 MHz window at any node capacitor
and its step asymmetry at ff reached the 0.1 row. The longer mirror devices
change the PMOS and NMOS mirror ratios differently over the corners, which
moves the slow corner down against the typical one. Attempt 1 is the release
sizing. It misses the 1.2% row at ss and ff by 0.01 and 0.03 points, and the
row stays in signoff/pending with that figure. The drawn core adds about
15 fF of wiring to each stage node, so the node capacitors, the VMID weights
and the mirrors are sized again on the extracted core, which will be the third
attempt.

Attempt 3 is the resized stage of the ring stage record (starving devices
W 8 um L 1 um and W 5 um L 1 um, node capacitors of 1.95 um) on the extracted
core, with attempt 1's mirrors. Its 40-die sigma is 0.97%, 1.51% and 1.08% at
tt, ss and ff (CI run of 2026-12-23 on e920897), so it meets the row at tt and
ff and misses it at ss, where the smaller starving devices add their mismatch.
The row stays in signoff/pending with that figure.
