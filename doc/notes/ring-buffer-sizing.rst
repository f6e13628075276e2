Ring-node buffer: speed, power, steps and trip point
====================================================

The first ring-node buffers failed in four ways before the one built (pull
bench, pair bench, whole-circuit and sampler benches, scratch copies,
2026-12-24; design notes, section on the ring-node buffers).

- One minimum inverter on each node, pfet W 0.84, ran the ring 7% faster,
  near 130 MHz at tt, past the 125 MHz window (extracted core, pull bench's
  probes). Cause: its gate is about a third of the SAFF input pair and dummy
  that it replaced on the node.
- Two such inverters in parallel brought the load back but raised the whole
  circuit's analog power at tt from 355.9 to 402.9 uW (extracted core, reduced
  arrays), past the 400 uW row. Cause: the crowbar current of two inverters on
  the ring's slow, starved edges.
- Two stacked inverters with L 2 current limiters cut that current but gave
  step asymmetries of 0.107 at tt and 0.144 at ff (extracted core, pair
  bench). Cause: the limited output rose and fell at unequal rates.
- The pfet width first picked from a DC sweep on the kit's binned library
  left the trip point 10 mV below VMID at ff in the sampler bench, which runs
  on the kit's continuous corner models: the two libraries place the trip of
  the narrow nfet 10 to 12 mV apart at ff.

Fix: one inverter with a gate load of the same devices beside it (source and
drain on their own rail), sized on a DC sweep with the sign-off header's
models: the ring keeps its window (116.2, 81.7 and 112.7 MHz), the steps
their symmetry (m at most 0.056), and the circuit its power (382.5 uW at tt),
in the CI run of 2026-12-24 on 10a639c (extracted core).
