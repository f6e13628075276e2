Bias settling and the wake time
===============================

The 64-sample wake (3.2 us) needs VBN, VBNC, IA and IB within 1% of their
final values 2 us after the end of the supply ramp at every corner. The bias
misses that, so the sequencer keeps the 256-sample wake (12.8 us). The settling
times are listed below (startup bench, 1 us ramp, pair 0 selected, rings
stopped, schematic, 2026-12-22).

======  ==========  ==================
Corner  settle_us   Last node to settle
======  ==========  ==================
tt      3.04        VBNC
ss      3.67        VBNC
ff      2.63        VBNC
======  ==========  ==================

The start-up leg is gated by the filtered VBN, which charges through the
50 kohm filter into the gates of both arrays, so the cascode loop takes over
only 0.5 to 1 us after the ramp. VBN has by then risen to about 1.5 V (tt),
and it returns to 0.90 V with the time constant of the filter and that gate
load, about 0.5 us. VBNC follows the copy branch that VBN drives and lags it.

One trial run with the start-up gate moved to the unfiltered IREF node gave
2.16 us at tt (load-only stand-in for the sampler), so the filter sets most of
the rest. Reaching 2 us would also need a smaller filter resistor, which
trades against the reference noise, and the bias was left unchanged.
