Ring offset of the agreement die read too early
===============================================

The agreement reads each whole-circuit die's own ring offset as half of the
straight and crossed log ratios, from short transients of the die's deck. A
first window from 60 to 105 ns after release read the offset of die 1 at tt
as -0.603%, while the die's count over 101 samples needs about -0.637% once
the units' part from the operating points is taken off (-44 counted, the
unit part -0.093%). The model counted -40 against the transistors' -44, an
agreement of 1.82 against 1.0 (signoff sim, 2026-12-24).

The cause is the load loop, which still settles after release, so the early
window reads a difference about 5% low, as the pair bench's window does
(numerics record, section 6). The nominal pair read the unit skew 2.2% low
in the same window, so a fixed correction from the nominal runs would not
hold either.

Reading later, from 100 to 160 ns, was tried on the six dies of tt, ss and
ff (signoff sim, 2026-12-24). The die of ff seed 1 still counted -60 against
-64, and its windows of time read the straight difference between -0.92 and
-1.18%. The ring monitors divide by eight, and their state moves each
period's length in a pattern of eight periods, so a window of time that holds
no whole number of those cycles reads up to 0.15% off. Read over eight
periods, the die's straight difference is steady within 0.03% from 15 ns
after release.

Running each ring alone from array A's unit, so that the rings cannot pull,
was tried on the die of tt seed 1: over eight periods from 100 ns the offset
read -0.567%, which with the units' part would count about -46 against -44.

The die's offset is now read over eight periods from 30 ns after release,
straight and then crossed in one transient (the crossed operating point did
not converge on two dies). Against the transistors' counts this reads the
dies as listed below (whole-circuit runs of signoff sim, 2026-12-24, with the
model's part of commit 93fcd0a run on their decks).

======  ==================  ============  ==========
Die     Model, transistors  Ring offset   Agreement
======  ==================  ============  ==========
tt 1    -43, -44            -0.528%       0.45
tt 2    171, 170            0.360%        0.12
ss 1    0, 2                0.253%        1.00
ss 2    167, 168            1.154%        0.12
ff 1    -60, -64            -0.872%       1.25
======  ==================  ============  ==========

On the die of ff seed 1 the whole-circuit run's straight difference starts
at -1.05% and swings between -1.04 and -1.21% over each 0.8 us beat, about a
mean of -1.12%, while the short run reads only its start: the rings start in
phase and pull each other. That die misses the agreement, and
model_agreement stays pending. The three attempts are the early window, the
later window of time, and the read over eight periods; running each ring
alone was tried on one die beside them.
