Bias settling and the wake time
===============================

The 64-sample wake (3.2 us) needs VBN, VBNC, IA and IB within 1% of their
final values 2 us after the end of the supply ramp at every corner. The bias
now settles within 1.34 us at every corner, so the 64-sample wake holds with
0.66 us of margin. The settling times are listed below (startup bench, 1 us
ramp from zero, pair 0 selected, rings stopped, schematic, 2026-12-22), with
the figures of the previous bias beside them.

======  =========  ===================  ==================
Corner  settle_us  Last node to settle  Previous settle_us
======  =========  ===================  ==================
tt      1.16       VBNC                 3.04
ss      1.33       VBNC                 3.67
ff      1.01       VBNC                 2.63
======  =========  ===================  ==================

The previous bias gated its start-up leg (XMS) with the filtered VBN. VBN
charges through the filter into the gates of both arrays (about 9 pF), so the
start-up leg lifted VBNC late, the cascode loop took over only 0.5 to 1 us
after the ramp, and by then VBN had risen to about 1.5 V. VBN then fell back
to 0.90 V (tt) with the time constant of the filter and the reference diode
against that gate load, about 0.5 us. VBNC follows VBN through the copy branch
with a gain of about 3, so it was the last node to settle.

Two changes were made in the bias, and the operating point is unchanged by
both. The start-up gate moved to the unfiltered IREF node, which equals VBN at
DC, and the leg was widened from W 0.42 L 1 to W 2 L 0.5 so that VBNC climbs
with IREF during the ramp. The filter resistor XRF was cut from L 50 (about
57 kohm) to L 10 (about 12 kohm), which is near the reference diode's own
1/gm, so the filter and the diode now set the time constant together, about
0.2 us. The VBN pole on reference noise moves from about 0.3 MHz to about
1.4 MHz. That noise is common to the two selected units, because both arrays
share VBN, so it largely cancels in the beat of the rings. The jitter estimate
from .noise must be taken with the new filter.

With L 10 alone and the gate on IREF, the bench gave 1.26, 1.48 and 1.10 us at
tt, ss and ff, and the wider start-up leg brought these to the figures above.
At ss the loop still takes over about 0.3 us after the ramp, because the
start-up leg is a source follower and stops a threshold below IREF. A filter
of L 5 gave 1.16 us at ss, and it was not taken, to keep some filtering of the
reference. VBNC itself is not slew-limited: the copy branch carries far more
than its 6 uA while VBN is high, and VBNC rises by 0.5 V in about 0.1 us once
the loop takes over. The VBNC capacitor (XCB) and the copy branch current were
left unchanged for that reason.

The start-up leg stays off in operation. Its gate-source voltage and drain
current at the final operating point are listed below (startup bench,
schematic, 2026-12-22).

======  ================  ============
Corner  startup_vgs_v     Leg current
======  ================  ============
tt      -0.43             below 1 fA
ss      -0.35             below 1 fA
ff      -0.48             below 1 fA
======  ================  ============

The headroom bench still gives a margin_mv of 139 mV at ss with a unit
current of 13.2 uA, and the loop bench still gives phase margins of 68.2,
71.2 and 67.1 deg at tt, ss and ff (schematic, 2026-12-22).
