Analog power
============

1 Design
--------

The analog blocks must draw at most 290 uW at tt and 20 MS/s, so that the
sequencer from the flow, about 90 uW, fits beside them under the
specification's 400 uW (architecture section 5.5). The whole-circuit bench
prints the power of each block from the supply current that it draws,
averaged over the counted samples like the analog_power figure. The bench
gives each instance of the analog top, each device group of the VCO pair and
each part of the sampler its own zero-volt source in its copy of the
netlists, so the circuit is the one signed off. A device of the VCO pair
that joins VDD to a node of no named group stops the run. The bias line is
what remains of the sensed supply, so it holds the reference current. The
testbench feeds IREF from an ideal 10 uA source with 1 MOhm from VDD beside
it, which puts 10.90 uA into the pin at tt (19.6 uW at 1.8 V, operating point
of the pair bench's deck without mismatch, extracted core, 2026-12-25), and every figure of this record holds
for that reference.

2 Power by block
----------------

The table below gives the whole-circuit run at tt without mismatch, reduced
arrays, on the extracted core (signoff sim top, 2026-12-24), for the sizes in
the design and for the second sizing of section 4.

==========================================  ===========  ===========  ======
Block                                       Design (uW)  Sizing 2     Budget
==========================================  ===========  ===========  ======
Bias with IREF, copies and VMID             56.9         43.0         35
Ring A branch: unit, load loop, mirror      70.4         43.7
Ring B branch: unit, load loop, mirror      70.4         43.7
Both branches                               140.8        87.4         95
Ring A stages                               57.3         57.8
Ring B stages                               57.3         57.8
Both rings                                  114.5        115.6        110
Crossing drivers and RUN buffer             0.0          0.0
Sampler: SAFF                                            6.3
Sampler: ring monitors                                   30.0
Sampler: ring-node buffers                               27.6
Sampler: clock buffer                                    6.6
Sampler, monitors and clock buffer          70.2         70.5         50
Total (analog_power)                        382.4        316.3        290
==========================================  ===========  ===========  ======

The design misses the 290 uW by 92 uW, and sizing 2 by 26 uW.

3 Sizing 2
----------

Each ring branch carries the 12 uA unit, a 12 uA copy into the NMOS diode
and a 12 uA follower tail. Sizing 2 made the copy W 32 um L 12 um (W/L a
third of the load's, about 4 uA) and the NMOS diode W 8 um L 12 um, so VNA
and the NMOS starving current stay as before, with more gate area than
before (384 and 96 um2 against 288 and 72). The follower tail was W 2 um
L 4 um, about 6 uA. In the bias the copy branch that sets VBNC ran at 2 uA
instead of 6 uA (XMC1 L 6 um, XMC2 L 1.5 um, XMB L 12 um). The core's
configuration passed DRC and LVS, the load-loop margin on the extracted core
was 61.3 to 65.0 deg over tt, ss and ff, and the pair bench without mismatch
read 117.5 MHz and m 0.021 at tt and 110.9 MHz and m 0.056 at ff (signoff
run and signoff sim, 2026-12-24). The load loops settled more slowly, so the
sequencer's settle had to grow to 20 samples (settle time record).

Sizing 2 was run through the whole CI once, in a fresh clone. Its
whole-circuit runs took about 1.6 times the CPU time of the previous CI at
tt and ff, and the two mismatch dies at ss more than 5200 CPU s each against
750 to 870 s before, still running when the CI passed 105 minutes of wall
time. The cause was not found, and a CI past 120 minutes does not land, so
the design keeps its former sizes. The layout script keeps one change from
this work: the copy row is drawn with the copy's own device cell, where it
had been drawn with the load's cell whatever the copy's size; at the present
sizes the two cells are the same.

4 Attempts at 290 uW
--------------------

The table below lists the three sizings tried, each in a whole-circuit run
at tt as in section 2 (signoff sim top, 2026-12-24, extracted core).

====================================================  ======  ============================================
Sizing                                                Power   Other figures
====================================================  ======  ============================================
1. Copy W 32 L 8 and diode W 8 L 8 (6 uA), tail 6 uA,  324.7  pair at tt 118.0 MHz, m 0.023; loop margin
   bias copy branch 2 uA                                       64.4 deg at tt
2. As 1 with copy and diode at L 12 (4 uA)            316.3  pair at tt 117.5 MHz, m 0.021; loop margin
                                                               61.3 deg at ff
3. As 2 with node capacitors 1.4 um (from 1.95) and    306.9  pair 118.7, 90.2 and 86.1 MHz, m 0.091,
   starving devices at L 1.6 um (from 1)                       0.070 and 0.023 at tt, ss and ff
====================================================  ======  ============================================

Sizing 3 cut each ring's stages from 57.8 to 49.8 uW, but the slower ring
edges raised the ring-node buffers from 27.6 to 32.1 uW and the monitors
from 30.0 to 32.3 uW, so the total fell by only 9.4 uW. Its step asymmetry
at tt, 0.091, sits next to the 0.1 limit. It was not adopted. It also
narrowed the ring frequency spread over the corners, which is worth keeping
in mind for the corner crossings.

The remaining levers are in the sampler. The ring monitors clock four
flip-flops at the ring frequency, and a divide-by-two stage ahead of the
Johnson counter would roughly halve their 30 uW. The ring-node buffers draw
crowbar current on the slow starved edges. Neither was tried here, and the
290 uW stays open with 382.4 uW as the figure of the design.
