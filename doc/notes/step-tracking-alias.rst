Count locked onto the alias of its step
=======================================

In the CI run of 2026-12-23 on 6a8dbef (whole circuit, ss, die 2, reduced
arrays) the sequencer counted -216 against a beat of the rings of +63, an
error of 279 LSB against the 2 of the function rows. The count followed the
beat to within 2 LSB for 74 samples; from 4.55 us it fell by about 9.4 a
sample while the rings' difference rose by 0.6, the alias of the true step ten
phase steps away. A replay of the sequencer's decode in Python on the saved
ring nodes, each compared with the nominal VMID at the clock's rising edge,
counts 64 on the same die, so the SAFF outputs of that run read at least one
phase code wrong. A rerun of the die with the SAFF outputs saved (signoff sim,
ss, dies 1 and 2, 2026-12-23) shows it: at 4526 ns ring B's SAFF gave the code
10111, which no clean ring shows, and the decode took it two steps from the
code that an ideal comparison with VMID at the clock's edge gives. Besides
that, the SAFF codes lead the ideal comparison by one step in 121 of the 210
counted samples and by two in 12 (the SAFF decides later than the clock's
edge at ss, alike for the two rings), so single-step differences between the
rings' readings are common.

Cause: the step tracking took each step as the next sample's prediction. A
misread code moves the difference by d in one sample and by -d in the next,
and the second is unwrapped about a prediction that already holds the first,
so from about two steps of misreading, or one beside a bubble, the unwrap
takes the alias, and the prediction keeps it for the rest of the run. In a
model of the sequencer fed a beat with one misread sample in eleven, the
former tracking lost the count for every misreading of one step or more.

Fix: the prediction is the mean of the run's steps, with three fractional
bits, moved all the way by the first step, by a half, a quarter and a quarter
by the next three and by an eighth after that. A beat of up to 4.4 steps a
sample of either sign is still taken up, and a single misread of up to two
steps moves the count for that sample only. The sequencer's bench now
misreads ring A by two steps in one sample in eleven on beats within 3.2
steps a sample (nearer the edge of the unwrap range a misread and the
quantisation of the step pass it), and keeps a misread and a bubble out of
adjacent samples, which together reach the edge; the former tracking fails
that case and the new one passes it. The whole-circuit bench now saves the
SAFF outputs. With the new tracking the same die counts 64 against a beat of
63, and die 1 at ss -4 against -3, as before (the rerun above).
