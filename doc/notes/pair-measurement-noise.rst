Noise of the pair bench's frequency figures
===========================================

SAFF kickback moves single ring periods by up to about 5% in a pattern set by
the ring's phase against the sample clock. A frequency taken over a whole
number of ring periods in a 300 ns window therefore moved by up to 0.1% from
one run to the next, and without mismatch the two identical rings read up to
0.13% apart (pair bench, schematic, 2026-12-23). A kickback pulse could also
take a node back across the threshold for about 100 ps, which broke the order
of the crossings.

The bench now reads each ring's phase, interpolated between crossings, at both
ends of a window of six clock periods, and drops any pair of crossings of one
node closer than 0.5 ns. Without mismatch the two rings still differ by 0.01
to 0.08% depending on the corner. A change of one junction area by 1e-16 um2
moved the one-ring-at-a-time difference from 0.080% to 0.034% at tt, so this
residue is numerical, from the time-step control, and it is as large as the
0.05% limit of the systematic offset. That row is judged on the extracted core
once it is drawn. On the schematic its figure is printed but cannot tell a
real offset below about 0.1%.

The residue came from device bypass, which skips a device's evaluation when
its terminal voltages have barely moved. The decision to skip differs between
two identical devices whose voltages differ by rounding, so the two rings of a
die without mismatch drifted apart. With bypass off, the straight and crossed
differences read below 0.0002% at tt, ss and ff, at about 10% more CPU time
(pair bench, schematic, 2026-12-23). The one-ring-at-a-time difference then
still read 0.059% at tt, because ring B's alone phase started from no current
after a longer wait than ring A's, with the idle ring unfed for a different
time. With both alone phases waiting 980 ns after the switches move, it reads
0.023%, 0.0002% and 0.012% at tt, ss and ff. The pair and lock benches now run
without bypass. The whole-circuit bench keeps it, because its 256 static units
are what bypass saves most on.
