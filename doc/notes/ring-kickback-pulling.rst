Ring frequency pulled by the sampler
====================================

With the sampler clock running, the ring frequency no longer follows the unit
current in a simple way. On the pair bench at tt (schematic, sampler stand-in,
2026-12-22) a 1% higher IREF raised the frequency by 1.2% with the clock held
low, but lowered it from 104.1 to 97.0 MHz with the clock running. At ff an
operating point run before the transient moved both rings from 79.0 to
73.3 MHz. Each SAFF input adds and removes its channel charge on the ring node
at every clock edge, and the rings settle on different beat patterns with the
clock depending on small changes of their starting state.

This is not fixed. The kick must be made small against the node charge (a
larger node capacitor at a higher stage current, or a buffer between the ring
and each SAFF), and the pair bench must then show a frequency that moves with
IREF by about its own ratio.

The SAFF's own sizes were tried on the extracted core (pull bench, tt, with
ss and ff for one of them, 2026-12-24; pull record, section 3): the pair and
dummy halved, the dummy from W 0.60 to 1.12, the dummy unclocked as a plain
gate load, and an ideal reference in place of VMID. None brings the pulled
width below 0.10% with the ring in its window; without the clocked dummy it
grows to 0.30%. The kick enters through each SAFF input, and the cut still
needs a buffer between the ring node and its SAFF.
