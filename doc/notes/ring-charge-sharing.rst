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

The remedy is in the stage, not in the sizes. A first trial put the inner
device at the rail and the starving device next to the output, with the sizes
unchanged. The rings then ran at 15.8, 13.5 and 18.6 MHz at tt, ss and ff
(pair bench, schematic, 2026-12-23). The spread over the corners was small, as
for a current-set edge, but the node between the two PMOS devices now
discharges through the starving device's large gate-source capacitance into
the output on every falling edge, against the NMOS pull-down. With starving
devices of W 4 um and L 0.5 um the rings ran at 31.8, 20.3 and 42.7 MHz, and
in the original order at 47.5, 28.5 and 69.7 MHz, each with alternate steps
unequal by m = 0.25 to 0.48. A starving device large enough for the offset
budget stores more charge per edge than the output node needs, wherever it
sits in the stack.

The fix kept the order and shrank the starving devices to W 8 um L 1 um
(PMOS) and W 5 um L 1 um (NMOS), a quarter of the PMOS channel area, with
larger node capacitors. The slow trials above had also been starved by the
short NMOS, which copies the diode weakly, not only by their order. The ring
frequency then follows the starving current with a sensitivity of 0.96
against 0.73, and the extracted core runs at 120.0, 83.4 and 118.3 MHz at tt,
ss and ff where the former one ran at 109.5, 61.0 and 284 MHz (ring stage
record, VCO pair core layout record). Charge on the starving drains still
moves the frequency (6% for 5 fF on every PMOS starving drain at tt), so the
node capacitors are sized on the extracted core.
