Zero count record
=================

1 Design
--------

Without mismatch the two rings are identical, so the whole-circuit bench must
count within 1 LSB of zero after its 100 counted samples at every corner. The
count follows the rings' own beat, so a miss means that the simulated rings
drift apart. The runs below are whole-circuit runs without mismatch.

2 Attempts
----------

The table below lists each attempt with the count at tt, ss and ff, and the
CPU time of the run at ss where it was taken.

=======  ===============================================  ==============  =================
Attempt  Change                                           Count           CPU at ss (s)
=======  ===============================================  ==============  =================
1        former stage, schematic core, device bypass on   0, -3, 4        1483
2        resized stage, extracted core, bypass on         -1, -1, -1      1608
3        as 2, device bypass off (ss only)                0 at ss         2343
=======  ===============================================  ==============  =================

Attempt 1 is the CI run of 2026-12-23 on the pair bench's present timing,
attempt 2 the later CI run of that day on the resized stage, and attempt 3 a
``signoff sim`` run at ss on 2026-12-23 from a copy of the whole-circuit bench
with device bypass off, beside eight other whole-circuit runs.

3 Assessment
------------

The pair bench traced a drift of this size between identical rings to device
bypass (failure note on the noise of the pair bench), and attempt 3 confirms
it in the whole circuit: with bypass off the count at ss is 0. Attempt 2
already meets the row at every corner with bypass on, at 1 LSB, so bypass
stays on in the whole-circuit bench, which is the longest part of CI.
