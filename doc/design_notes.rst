=====================
Noriq design notes
=====================

1 Simulation cost
=================

Every run is single-threaded, at a 200 ps maximum step with KLU and bypass, on
the schematic. The table below lists the CPU time that ngspice printed for one
run of each long bench at each corner without mismatch (signoff sim,
2026-12-23), with up to seven other simulations sharing the eight cores.

==========================  =========  =========  =========
Bench                       tt         ss         ff
==========================  =========  =========  =========
top (whole circuit)         1282 s     1510 s     1718 s
pair (reduced arrays)       52 s       53 s       54 s
pair, full arrays           184 s      201 s      192 s
==========================  =========  =========  =========

The whole-circuit run simulates 177 samples (two for the EN synchroniser, the
64-sample wake, the 8-sample settle and 103 counted samples), 8.98 us in all.
At about 21 CPU minutes at tt it is still above the 12 minutes that the plan
allowed, because the running rings with the sampler, the monitors and the
co-simulated sequencer cost about 180 CPU seconds per simulated microsecond
against 65 measured without them. The run at tt took 86198 time points, of
which 19845 (23%) were rejected, and 331921 Newton iterations, 3.9 a point,
with 63% of the time in device evaluation (rusage of that run). The pair
bench, with the same rings and sampler but no co-simulation and only the
selected units, rejects under 1% of its points (135 of 19500). The
rejections come from ngspice itself. Once a deck holds an XSPICE device it
lowers trtol from 7 to 1 for the whole circuit, and one unconnected
adc_bridge added to the pair bench raised its rejections from 0.5% to 18.8%.
With trtol back at 7 the whole-circuit run rejected 0.4% and took 41% fewer
Newton iterations, but its ring frequency fell by 1.0 to 1.4%, while at
trtol 1 the 200 ps run matched a 100 ps run within 0.07% (short
whole-circuit runs at tt, schematic, 2026-12-23). The run therefore keeps
trtol at 1 and sets it in the deck. Gear integration instead of the
trapezoidal rule rejected more points in the pair bench (1627) and saved
nothing.

The pair bench keeps trtol at 7. Against a 20 ps step it reads the ring
frequency 2.5% low (121.49, 121.93, 123.06 and 123.31 MHz at 120, 100, 50
and 20 ps against 120.21 MHz at 200 ps, tt, schematic, 2026-12-23), and in
the whole-circuit run one die's ring difference read 2% smaller at trtol 7
than at trtol 1 (2.452% against 2.503%). The
ring frequency rows therefore have about 2.5% less margin at the top of the
window than the bench shows. The ss and ff figures of that row come from
the CI run of 2026-12-23, with eight whole-circuit runs side by side, where the
tt run took 1714 s and the runs with mismatch 1584 to 2110 s.

The pair bench simulates 3.66 us: the rings run straight, crossed and then one
at a time, each for six clock periods after a settle of the load loops.
Between phases RUN stops the rings first, the closed switches open 10 ns later
and the next phase's switches close 10 ns after that, so two feeds are never
joined and no switch moves while a ring runs. The 40
dies of each corner and the nominal run make 123 runs, about 110 CPU minutes,
so the pair bench costs about as much as the nine whole-circuit runs.

2 CI duration
=============

The whole CI run of 2026-12-23 in a fresh clone took about 80 minutes of wall
time, of which sign-off took 4683 s, above the 30 minutes that CI aims at and
the 40 minutes asked for this release. The 123 pair runs came first (about 20
minutes), then eight whole-circuit runs side by side (about 27 minutes), then
the ninth alone (about 32 minutes). Listing the whole-circuit bench first in
the configuration did not change that order.

3 Power
=======

The whole-circuit bench averages the IP's supply current, IREF included, over
the counted samples. The analog blocks drew 337.4 uW at tt without mismatch
(top bench, schematic, 2026-12-23), under the 400 uW of the row but above the
budget lines of the plan. The follower tails now run at 12 uA each and the
VMID replica draws about 2 uA more than the divider it replaced. The
sequencer's power from the flow is not built yet, so the total against
400 uW is open.

4 VMID
======

VMID is set by three resistors from a replica of the inner PMOS (VRT), from
VDD and from VSS, so that VMID = 0.085 VRT + 0.45 VDD. The plan asked for the
midpoint of the replica's trip point and mid-supply, which is
0.5 VRT + 0.25 VDD in the same form. The weights are fitted to equal steps at
tt, ss and ff instead (failure note on unequal phase steps). With the former
stage, whose edges were set by stored charge, the fit was
0.33 VRT + 0.37 VDD. With edges set by the starving current, equal steps
need a threshold near mid-supply, and the replica keeps a small weight. The
pair bench gives m = 0.040, 0.013 and 0.059 at tt, ss and ff on the extracted
core (signoff sim, 2026-12-23), against 0.0017, 0.0003 and 0.0103 on the
schematic, where the weights were fitted.

5 Ring-node buffers
===================

Each ring node reaches its SAFF through one inverter (nfet W 0.42, pfet
W 1.10, both L 0.15), and a like pair with source and drain on its own rail
sits beside it as a plain gate load. The SAFF compares the inverted node with
VMID on its other input. The SAFF's channel charge, which on the bare node
held a ring near a clock harmonic over 0.10 to 0.20% of its current (pull
record), now lands on the inverter's output and reaches the ring only through
the gate-drain overlap.

The SAFF then decides where the node crosses the inverter's trip point, not
VMID itself. The pfet width sets that point: on the sign-off corner models
(DC sweep of the schematic inverter, scratch deck, 2026-12-24) the minimum
nfet with a pfet of 0.84, 1.00, 1.10 and 1.20 um trips 14 and 4 mV below and 1 and 6 mV above VMID at tt, 5, 2, 2 and
1 mV below at ss, and 39, 23 and 10 mV below and 0.3 mV above at ff. The
pair bench (signoff sim pair, extracted core, no mismatch, 2026-12-24) gave
the steps' asymmetry m as below (the first row from the CI run of
2026-12-24 on 00fe201); W 1.10 keeps m lowest at ff, where it is
largest, and the ring's slowest corner above 80 MHz.

=====================================  ======  ======  ======  ====================
Buffer on each ring node               m tt    m ss    m ff    Ring tt, ss, ff (MHz)
=====================================  ======  ======  ======  ====================
none (SAFF on the node; CI run)        0.039   0.013   0.061   120.6, 83.2, 118.9
two inverters, pfet W 0.84             0.043   0.039   0.130   118.7, 83.0, 115.3
two inverters, pfet W 1.00             0.008   0.010   0.085   116.4, 81.9, 113.0
two inverters, pfet W 1.10             0.010   0.0004  0.055   115.1, 81.2, 111.6
two stacked inverters, pfet W 1.30,    0.107   0.003   0.144   114.4, 80.6, 111.1
with L 2 current limiters
one inverter, pfet W 1.10, and a       0.015   0.016   0.056   116.2, 81.7, 112.7
gate load (as built)
=====================================  ======  ======  ======  ====================

The buffer's cost is its crowbar current on the ring's slow edges. Two
inverters in parallel raised the whole circuit's analog power at tt from
355.9 to 402.9 uW (extracted core, reduced arrays, signoff sim top,
2026-12-24), past the
400 uW of the power row; stacked limiters cut the current but slowed the
inverter's output so unequally that m reached 0.144 at ff. One inverter with
a gate load in place of the second halves the crowbar current and keeps the
node's load. The sampler bench, whose ring nodes have 1 ns edges, draws
94.7 uW at tt with it against 35.3 uW without buffers and 148.2 uW with two
inverters (schematic, signoff sim sampler, 2026-12-24).

Because the trip point is not VMID, the sampler bench's test of inputs 5 mV
either side of VMID, which has no row, reads wrong where the trip is more than
5 mV off: at ff all five inputs 5 mV below VMID read high (the inverter trips
about 10 mV below VMID there), and at ss four of 45 decisions were wrong. What
the threshold costs the product is the step asymmetry, which the pair bench
measures on the SAFF inputs themselves.
