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
