SAFF kickback offset
====================

When CLK rises, the channels of the SAFF input pair form and the tail and
drain nodes fall, which pulls charge from both gates. VMID carries about
1 pF and hardly moves, but a ring node carries only a few fF, so the ring
side drops by 15 to 20 mV at the typical corner while the latch decides. The
threshold then sat more than 12 mV above VMID, and inputs 5 mV above VMID
read as zero (standalone SAFF testbench, schematic, tt, 2026-12-22).

Each input now carries an NMOS dummy (W 0.7 L 0.45) with its source and
drain on CLK. Its channel vanishes on the rising edge and returns charge to
the gate. The dummy only works with a sharp clock, because on a 1 ns edge it
acts well before the tail falls, so the SAFF is driven from the buffered CLKS.
With a 10 kohm ring node, 5 mV either side of VMID resolves correctly at tt,
ss and ff (sampler bench, schematic, 2026-12-22).

The cancellation depends on the source resistance of the ring node, because
the dummy's charge arrives before the pair's and a stiff node recovers in
between. A dummy that leaves under 5 mV of offset with 10 kohm overcorrects
by more than 5 mV with 100 kohm, and no single size met 5 mV with both
(standalone SAFF testbench, schematic, tt and ff, 2026-12-22). A ring node
near VMID is driven by a starving current source and is closer to the second
case, so the threshold shift must be measured with the real VCO pair as the
source and taken into the VMID target or the step widths.
