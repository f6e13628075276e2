SAFF input pair too slow at the slow corner
===========================================

The first SAFF had its input pair, cross-coupled pair and SR latch inputs at
W 0.84 L 0.15. At ss, 1.62 V and -40 C the pair sits near VMID, about 0.81 V,
and the kit's short nfet has its highest threshold at L 0.15 (0.87 V at
W 0.84, against 0.77 V at L 0.3). With 2 mV of input the latch had not
resolved 20 ns after the clock edge (standalone SAFF testbench, schematic,
ss, 2026-12-22).

The pair was moved to L 0.3, which carries about 1.6 times the current at the
same gate voltage, and the cross-coupled pair (W 0.6), the precharge devices
and the SR latch inputs (W 0.42) were made smaller to lighten the latch nodes.
Narrower pairs are no cure, because at W 0.42 the narrow-width effect cuts the
current by a further factor of four. The sampler bench now gives 2.4 ns from
CLK to Q for 5 mV at ss (sampler bench, schematic, ss, 2026-12-22).
