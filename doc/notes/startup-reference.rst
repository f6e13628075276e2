Reference source in the startup bench
=====================================

The first startup bench fed IREF from the shared ideal 10 uA source beside its
1 Mohm. While the supply ramps from zero nothing in the bias can sink that
current, because the reference cascode stays off until VBNC rises, so the
source drove IREF and VBN to about 10 V within 0.2 us. The gates of both
arrays then had to discharge from there through the 50 kohm filter, and the
bench read 3.55 us (startup bench, tt, schematic, load-only stand-in for the
sampler, 2026-12-22). A real reference is a PMOS mirror output and cannot rise
above VDD, so that figure and the 10 V on 1.8 V gates said nothing about the
product.

The startup bench now zeroes the shared source and feeds IREF from one that
saturates as its drain nears VDD, 10 uA times tanh of its voltage over 0.1 V,
beside the same 1 Mohm. IREF then stays below VDD through the ramp, and the
same corner gives 3.04 us with the real sampler. The other benches start at
full supply, where both sources give 10 uA.
