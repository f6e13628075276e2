Lock estimate raised by the former numerics
===========================================

The lock row's Adler estimate read 0.116% at its CI point of 0.5% on the
extracted core (the rings 0.523% apart alone and 0.510% together; CI run of
2026-12-23 on e920897), above the row's 0.1%. That run was on a 200 ps
maximum step with trtol 7, at which a free ring can lock onto the step grid
(numerics record, the review's failing case): the grid holds both rings near
whole numbers of steps, so the rings together read closer than they are.

Cause: the numerics, not the core. On the checked numerics (50 ps, trtol 1,
no bypass) the same point reads 0.527% alone and 0.525% together, an estimate
of 0.052%, and the points at 0.1, 0.2 and 1% give 0.074, 0.065 and 0.090%
(lock range record, signoff sim runs of 2026-12-23). The larger points' estimates
are near the method's floor; the point at 0.1%, pulled to 0.67 of its free
beat, tells the lock range best, about 0.07%, inside the row's 0.1%.

Fix: the lock bench runs on the shared checked numerics, like every bench
that reads a ring frequency.
