Ring monitors alias near 160 MHz
================================

Each ring monitor divides its ring by 8 and is read at 20 MS/s, so it moves
f / 20 MHz states a sample, modulo 8. The ring alarm takes a monitor that
holds its state on four counted samples for a stopped ring. A running ring
between about 155 and 165 MHz moves its monitor by less than a quarter of a
state a sample, so it trips the alarm, and DONE and RND_VALID stay low. The
documents had said that a running ring never shows a static monitor, which
holds only inside the 80 to 125 MHz ring window.

The ring frequency follows the current into IREF. At fast transistors, 85 C
and 1.62 V the rings run at 146.39 MHz with the testbenches' 10.75 uA
(corner-crossing record, section 6, extracted core, 2026-12-25). With the
pair model record's mismatch sigmas at ff, the fastest ring of one die in a
thousand reaches 155 MHz at 10.80 uA into the pin (numpy draw, outside CI;
README section 2). The cause is the ring's speed-up at low supply, which the
pending row crossing_ring_frequency holds, against a monitor whose alias sits
only 6% above that crossing's ring.

The fix taken so far is in the documents: the README gives the range of the
reference current, 10 to 10.8 uA at 1.62 V. No circuit fix has been tried.
The levers are a starving current that falls with the supply, which would
bring the crossing back inside the ring window, and a monitor of 16 states,
whose alias would lie near 320 MHz at the cost of four more flip-flops in
each monitor and wider capture registers in the sequencer.
