Model sensitivity read over the nominal skew
============================================

The model's sensitivity s, the ring's d ln f / d ln I to its unit current,
was read from a rig run with ring A's unit 4% wider than ring B's, as the log
ratio of the rings over ln 1.04. On the whole-circuit die of ss seed 2,
whose units differ by 3.2% of current, the model counted 188 against 168
(signoff sim, 2026-12-24): its unit part was 3.41% of frequency, where the
die's own straight and crossed runs read 3.0%.

The kit's threshold carries a factor that depends on W, applied to the
corner's threshold shift, so a wider unit also has a lower threshold at ss. A
unit 4% wider carried 4.59% more current at ss and 4.27% at tt (operating
points of two devices, nominal ss and tt models), so s read 14% high at ss
and 6% high at tt.

s is now taken over the log ratio of the two units' drain currents at the
operating point of the same run.
