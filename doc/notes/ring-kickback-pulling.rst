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

The kick had to be made small against the node charge (a
larger node capacitor at a higher stage current, or a buffer between the ring
and each SAFF), and the ring's frequency must then follow IREF through the clock's
harmonics.

The SAFF's own sizes were tried on the extracted core (pull bench, tt, with
ss and ff for one of them, 2026-12-24; pull record, section 3): the pair and
dummy halved, the dummy from W 0.60 to 1.12, the dummy unclocked as a plain
gate load, and an ideal reference in place of VMID. None brings the pulled
width below 0.10% with the ring in its window; without the clocked dummy it
grows to 0.30%. The kick enters through each SAFF input, and the cut needs a
buffer between the ring node and its SAFF.

Fix: each ring node drives one inverter (nfet W 0.42, pfet W 1.10), with a
like pair beside it as a plain gate load, and the SAFF compares the
inverter's output with VMID. The SAFF's kick lands on the driven output, and
the ring passes through the 120 and 80 MHz harmonics in steps of 0.90 to
1.20 times its free step, a pulled width of 0 at tt, ss and ff (pull bench,
2026-12-24; pull record, section 4). Two inverters in parallel cut it as
well but drew the whole circuit past its 400 uW; the gate load keeps the
node's load at half the crowbar current (design notes, section on the
ring-node buffers).
