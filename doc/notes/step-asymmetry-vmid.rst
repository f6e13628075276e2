Unequal phase steps with a mid-supply threshold
===============================================

With the node capacitors reduced to bring the rings to about 100 MHz, the
alternate phase steps of ring A measured against a fixed threshold became far
more unequal than on the first cut. Swept on a scratch bench with two ideal
12 uA sources (schematic, 2026-12-23), equal steps needed a threshold of 0.51,
0.57 and 0.62 VDD at ss, tt and ff, and each 10 mV away from that point moved
m by about 0.03. A mid-supply divider would give m of 0.4 at tt and 0.6 at ff.
The stored charge behind the inner PMOS sets each rising edge once the falling
input turns that device on, so the stage's effective trip point follows the
inner PMOS threshold, which falls by more than 0.3 V from ss to ff.

VMID is now taken from a diode-connected replica of the inner PMOS at about
2 uA. Half of its output with a quarter of VDD, as first planned, left the
slow corner 70 mV low (m = 0.19 at ss), so the resistor weights were fitted to
the three corners: VMID = 0.33 VRT + 0.37 VDD. The pair bench gives m = 0.025,
0.005 and 0.053 at tt, ss and ff (schematic, 2026-12-23). The fit has three
points and no margin for other process points, which the corner-crossing runs
check.
