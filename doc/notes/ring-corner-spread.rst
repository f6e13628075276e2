Ring frequency spread over corners
==================================

The first-cut rings starved each stage at 6 uA, used inner devices of W 1 um
(PMOS) and W 0.5 um (NMOS) and put 8 fF of MIM capacitance on each node. With
a sampler stand-in of ten SAFF inputs and the monitor input with its dummy,
they ran at 94, 67 and 82 MHz at tt, ss and ff (pair bench, schematic). The
slow corner was far below the others because a starved stage with equal pull-up
and pull-down currents moves its output only once the opposite inner device
lets go, and the narrow inner devices at -40 C needed more than 80% of the
swing to do so.

The stages now run at 12 uA (starving devices equal to the load and the diode),
and the inner devices are 3 um and 1.5 um wide. With about 15 fF on each node
the same stand-in gave 104, 79 and 79 MHz. Wider inner devices were the change
that moved the slow corner, while the node capacitor sets the typical
frequency. With the sampler cell in place of the stand-in the capacitor is
2.4 um on a side (about 13 fF), and the pair bench gives 101, 79 and 75 MHz
(schematic, 2026-12-22), so the fast corner is still below the 80 MHz goal.
