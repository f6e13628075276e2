Rings' own beat miscounted at a monitor node
============================================

On the seed 2 die at ff the whole-circuit run printed a count of -30 against a
beat of -35 taken from the ring waveforms, 5 LSB apart against the 2 LSB of
the function rows (CI run of 2026-12-23, schematic). The sequencer was right.
Ring B's node 2, which carries ring B's monitor and the dummy input of ring
A's, crossed VDD/2 and back within 15 to 40 ps twice in the run, at kickback
from the monitor's flip-flops, and each such pair added two steps to the
waveform count.

The waveform count now drops any pair of crossings of one node closer than
0.5 ns, as the pair bench already did, and the same run then reads a beat of
-31, 1 LSB from the count.
