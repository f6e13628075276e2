Pair bench measurement window
=============================

The SAFF inputs kick the ring nodes at each clock edge. On the first-cut rings
this moved single periods by up to 3% and, near the clock's harmonics, pulled
a ring's mean frequency by about 3%. With the resized rings the kick moves
single periods by about 1%, but a 30-period window still read between 103.8
and 104.2 MHz at tt depending on where it started (pair bench, schematic,
sampler stand-in, 2026-12-22).

The pair bench therefore measures 60 periods from the first rising edge after
150 ns, which holds the spread of the window to about 0.25%, within the 20 CPU
seconds of one run. Both rings are measured from the same instant, so most of
the kick pattern is common to the two and drops out of the difference.
