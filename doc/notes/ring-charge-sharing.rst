Stages switched by stored charge
================================

Each stage puts its starving device between the rail and the inner device,
so while the output rests, the node between them charges to the rail. When
the input turns the inner device on, that node's charge flows onto the output
at once, and only the rest of the swing is set by the starving current. The
frequency then depends on the ratio of that node's capacitance to the
output's, not on the unit current alone. On the schematic this shows as a
ring frequency that falls by 30% for 60% more node capacitor area, by 22%
between low and high passives at ff, and a doubling from 102 to 214 MHz when
the supply falls from 1.98 V to 1.62 V at fast and hot (corner-crossing
record). On the extracted core, whose starving-device drains carry twice the
schematic's capacitance, the rings ran at 284 MHz at ff and 61 MHz at ss (pair
bench, extracted, 2026-12-23).

The remedy is in the stage, not in the sizes. With the inner device at the
rail and the starving device next to the output, the starving device's drain
is the output itself and the node that stores charge lies between two small
devices, so the starving current sets the edge from its start. The drawn core
and the benches are not yet changed over, and the ring rows at the crossings
and the layout key stay in signoff/pending until they are.
