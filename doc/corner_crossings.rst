Corner crossings
================

1 Crossings
-----------

The sign-off corners move process, supply, temperature and the passives
together. The slow corner is slow transistors at 1.62 V and -40 C with high
resistors and capacitors, and the fast corner is fast transistors at 1.98 V and
85 C with low ones. The specification's ranges also allow the crossings of
these corners, so each block's shortest bench was run once at the four
crossings listed below, outside CI.

============  ===========  ======  ===========  ==========================
Crossing      Transistors  Supply  Temperature  Resistors and capacitors
============  ===========  ======  ===========  ==========================
ss_cold_high  ss           1.98 V  -40 C        high
ff_hot_low    ff           1.62 V  85 C         low
ss_rc_low     ss           1.62 V  -40 C        low
ff_rc_high    ff           1.98 V  85 C         high
============  ===========  ======  ===========  ==========================

Each crossing is a ``[[corner]]`` entry of a configuration of its own
(``crossings/noriq_crossings.toml``), which includes the sign-off
configuration and adds nothing else, so the benches, cells and model files are
those of sign-off. The configuration lies outside the folder that CI runs. The
kit's model files set resistors and capacitors together, both low or both
high, and that is what every crossing needs, so the sign-off command expressed
all four. The header of each run was checked to include the transistor corner
and the resistor and capacitor files of its crossing.

2 Benches and limits
--------------------

Every bench ran once at each crossing, on the schematic, without mismatch
(``--samples 0``). The pair bench is the reduced one, with one lumped load
for the 127 deselected units of each array. The figures that are judged, and
where their limits come from, are listed below. The limits themselves stand in
the results table of section 3.

========  ===========================  ======================================================
Bench     Figure                       Source of the limit
========  ===========================  ======================================================
startup   settle_us                    specification row
headroom  margin_mv                    informative, the row is stated at the slow corner only
loop      phase_margin_deg             specification row
pair      ring_mhz_min, ring_mhz_max   project row
pair      step_asymmetry               project row
pair      offset_pct                   informative, the row holds on the extracted core
sampler   saff_errors                  function of the sampler bench, which has no row
sampler   monitor_invalid              function of the sampler bench
sampler   monitor_ratio_a, _b          division by 8 of the bench's ideal 100 MHz ring
========  ===========================  ======================================================

The runs are made by ``make corner-crossings``, two at a time. The target
keeps each run's log and printed figures in the build folder and prints the
sign-off command's own lines for every run, its figures and its verdict on each
row of the configuration. It fails when a run fails or prints no figures. The
tables of section 3 were written from those lines, and the limits of the
sampler's own figures, which no row holds, are those of the table above. The
figures hold for the netlists of the date of the run, and a change to a block
needs a rerun.

3 Results
---------

The runs of 2026-12-23 (schematic, no mismatch) gave the figures below. Each
cell holds the figure and whether it meets the limit of its row, as the
sign-off command printed it for the rows and as read against the table of
section 2 for the sampler. A run marked
(void) is one that the sign-off command voided, and its printed figures are
shown but do not count as a result.

===========================  ==========================  ============  ==============  ==============  =================
Figure                       Limit                       ss_cold_high  ff_hot_low      ss_rc_low       ff_rc_high
===========================  ==========================  ============  ==============  ==============  =================
startup.settle_us (us)       at most 10                  1.2286 met    1.0248 met      1.1863 met      1.1698 met
headroom.margin_mv (mV)      at least 50 (informative)   174.49 met    149.22 met      135.25 met      188.32 met
loop.phase_margin_deg (deg)  at least 60                 66.262 met    65.041 met      63.798 met      72.825 met
pair.ring_mhz_min (MHz)      at least 80                 81.911 met    213.61 met      101.96 met      79.789 missed
pair.ring_mhz_max (MHz)      at most 125                 81.982 met    214.69 missed   102.11 met      79.923 met
pair.step_asymmetry          at most 0.1                 0.0043 met    0.0435 met      0.0497 met      0.008 met
pair.offset_pct (%)          at most 0.05 (informative)  0.01178 met   0.15533 missed  0.05889 missed  0.11908 missed
sampler.saff_errors          at most 0                   0 met         1 missed        0 met           5 missed (void)
sampler.monitor_invalid      at most 0                   0 met         0 met           0 met           0 met (void)
sampler.monitor_ratio_a      7.99 to 8.01                8.0008 met    8.0008 met      8.0008 met      8.0007 met (void)
sampler.monitor_ratio_b      7.99 to 8.01                8.0007 met    8.0004 met      8.0005 met      8.0002 met (void)
===========================  ==========================  ============  ==============  ==============  =================

The supporting figures of the same runs are listed below.

===============================  ============  ==========  ==========  ==========
Figure                           ss_cold_high  ff_hot_low  ss_rc_low   ff_rc_high
===============================  ============  ==========  ==========  ==========
startup.end_error_pct (%)        0.00019782    0.00024713  0.00041246  0.00019948
startup.startup_leg_na (nA)      3.4249e-19    6.6181e-11  2.5315e-18  1.849e-11
headroom.unit_margin_mv (mV)     174.49        149.22      135.25      188.32
headroom.cascode_margin_mv (mV)  487.49        151.64      217.61      419.35
headroom.worst_pair              0             0           0           127
loop.margin_a_deg (deg)          66.262        65.041      63.798      72.825
loop.margin_b_deg (deg)          66.262        65.041      63.798      72.825
loop.crossover_a_hz (Hz)         2.2376e+06    2.0008e+06  2.5476e+06  1.6365e+06
loop.crossover_b_hz (Hz)         2.2376e+06    2.0008e+06  2.5476e+06  1.6365e+06
pair.fa_mhz (MHz)                81.98         214.69      101.99      79.918
pair.fb_mhz (MHz)                81.911        214.69      101.98      79.905
pair.fa_crossed_mhz (MHz)        81.982        214.23      102.07      79.923
pair.fb_crossed_mhz (MHz)        81.948        214.35      102.11      79.905
pair.fa_alone_mhz (MHz)          81.947        213.94      102.02      79.789
pair.fb_alone_mhz (MHz)          81.937        213.61      101.96      79.884
pair.straight_pct (%)            0.08402       -0.00227    0.00735     0.0167
pair.crossed_pct (%)             0.04068       -0.05783    -0.03793    0.02228
pair.vco_offset_pct (%)          0.06235       -0.03005    -0.01529    0.01949
pair.vmid_v (V)                  1.088         0.9624      0.8438      1.211
sampler.saff_tcq_above_ns (ns)   0.7363        0.74886     1.8996      no figure
sampler.saff_tcq_below_ns (ns)   0.79469       0.73939     1.8605      no figure
sampler.saff_kick_mv (mV)        4.321         5.3525      0.3733      8.1 (void)
===============================  ============  ==========  ==========  ==========

The startup, headroom and loop benches met their limits at every crossing. The
bias settled within 1.02 to 1.23 us, inside the 2 us on which the 64-sample
wake of the sequencer rests. The least phase margin was 63.8 deg at ss_rc_low.

4 Misses and failures
---------------------

4.1 Ring frequency
~~~~~~~~~~~~~~~~~~

At ff_hot_low both rings ran at 213.6 to 214.7 MHz, above the 125 MHz limit.
The pair bench accepts only windows in which the crossings of a ring follow
one another node by node, so this is a ring with one travelling edge. The
pair bench at ff on the same day (schematic, no mismatch) gave 102.0 MHz, and
that corner differs from ff_hot_low only in its 1.98 V supply. Lowering the
supply at fast and hot therefore doubles the ring frequency. At 214 MHz the
unwrap range of a half, fs/(2f), narrows to 4.7 %, so many more pairs than the
mismatch budget allows would fall beyond it. The VCO pair misses its
frequency row at this crossing and must be mended before the corners count as
closed.

At ff_rc_high every ring frequency lay between 79.79 and 79.92 MHz, below the
80 MHz limit by up to 0.26 %. The same ff run with low passives gave 102.0 MHz,
so the capacitor corner alone moves the rings by 22 %. The row is missed. The
whole-circuit bench was not run at this crossing, so whether the sequencer's
unwrap and ring alarm hold there is not shown.

4.2 Systematic offset
~~~~~~~~~~~~~~~~~~~~~

The schematic offset of the rings run one at a time was 0.155 % at
ff_hot_low, 0.059 % at ss_rc_low and 0.119 % at ff_rc_high, against the
0.05 % that the extracted core must meet. These schematic figures bind
nothing, and the extracted core was not run at the crossings. The pair bench
at ff gave 0.057 % on the same day, so the schematic misses the limit at the
fast corner as well.

4.3 Sampler
~~~~~~~~~~~

At ff_rc_high the SAFF read every test input 5 mV below VMID as high (5 wrong
decisions of 50 checked, one at each clock edge). The decision-time measures
then found no edge, the sign-off command voided the run, and the make target
failed on it. The ring nodes, which lie far from VMID when they are checked,
were all read correctly, and both monitors divided by 8. The sampler bench at
ff on the same day (schematic) gave the same result, with 4 wrong decisions
and a void run, so in that direction the SAFF does not resolve 5 mV at this
crossing or at the fast corner. No row reads the sampler bench, so CI does not
show it. Each 10 mV of threshold error costs about 0.025 in step asymmetry,
and the pair bench measures the steps against VMID itself, so an offset of the
SAFF is not in its step_asymmetry figure.

At ff_hot_low the first checked decision (first clock edge, ring A test input
5.1 mV above VMID) was read low, and every later decision was right. The bench
does not tell whether the SAFF offset at this crossing is close to 5 mV or
the first decision after the operating point is disturbed.

4.4 Not run
~~~~~~~~~~~

The whole-circuit bench, the mismatch runs and the full-array pair bench were
not run at the crossings.

5 Second run on the resized stage
---------------------------------

After the starving devices were resized and the core's layout key was set,
``make corner-crossings`` was run again (2026-12-23), so the pair bench
simulated the extracted core. Sections 3 and 4 describe the former stage on
the schematic. The table below lists the pair bench's figures at each
crossing, without mismatch.

============  ================  ==============  ==============
Crossing      Rings (MHz)       step_asymmetry  offset_pct (%)
============  ================  ==============  ==============
ss_cold_high  89.53 to 89.54    0.0083          0.0036
ff_hot_low    152.59 to 152.61  0.1188          0.0147
ss_rc_low     99.72 to 99.74    0.0267          0.0004
ff_rc_high    99.77 to 99.79    0.0478          0.0085
============  ================  ==============  ==============

The startup, headroom and loop benches met their limits at every crossing,
with settling in 1.03 to 1.23 us, at least 135.2 mV of headroom and at least
66.9 deg of phase margin. The capacitor corner now moves the rings by about
16% at ff, against 22% before, and ff_rc_high lies inside the window. At
ff_hot_low the rings run at 152.6 MHz, above the 125 MHz limit, and their
steps are unequal by 0.119, above the 0.1 row. A ring whose edges are set by
its starving current runs faster at low supply, because each node swings less,
and the step from 1.98 V to 1.62 V accounts for a factor of 1.22 of the 1.29
between the fast corner's 118.3 MHz and this crossing. Both misses stay
listed.

The sampler bench again found no decision edge at ff_rc_high, because the
SAFF read 5 mV below VMID as high, and the sign-off command voided the run.
The first version of the make target took the voided run's line for a figure
line and exited 0. It now requires a figure on that line, and fails.

6 Third run, on the present netlists
------------------------------------

``make corner-crossings`` was run again on 2026-12-25, on the netlists of
commit 806506b. Since the second run each ring node reaches its SAFF through
an inverter, and the pair bench measures the step asymmetry on the SAFF
inputs. Sections 3 to 5 hold runs on former netlists and no longer describe
the design. The pair bench simulated the extracted core and the other
benches the schematic. The tables below list the sign-off command's figures for each run, without
mismatch; 14 minutes of wall time and 29 CPU minutes, two runs at a time.

============  ================  ==============  ==============
Crossing      Rings (MHz)       step_asymmetry  offset_pct (%)
============  ================  ==============  ==============
ss_cold_high  87.538 to 87.548  0.0150          0.0059
ff_hot_low    146.37 to 146.39  0.0004          0.0070
ss_rc_low     97.361 to 97.374  0.0041          0.0036
ff_rc_high    95.846 to 95.853  0.0492          0.0061
============  ================  ==============  ==============

==============================  ============  ==========  =========  ==========
Figure                          ss_cold_high  ff_hot_low  ss_rc_low  ff_rc_high
==============================  ============  ==========  =========  ==========
startup.settle_us (us)          1.2293        1.0254      1.1872     1.1705
headroom.margin_mv (mV)         174.49        149.22      135.25     188.32
loop.phase_margin_deg (deg)     68.986        68.917      66.884     76.31
sampler.saff_errors (checked)   5 (50)        5 (50)      3 (45)     5 (50)
==============================  ============  ==========  =========  ==========

The startup, headroom and loop benches met their limits at every crossing.
Every ring frequency lies inside the window of 80 to 125 MHz except at
ff_hot_low, where both rings run at 146.4 MHz and the ring_frequency_max row
is missed. The steps now meet the 0.1 row at every crossing, and the
systematic offset lies below 0.05% at each.

The sampler bench read some test inputs 5 mV from VMID on the wrong side at
every crossing, and its decision-time measures found no edge, so the sign-off
command voided all four runs and the make target failed. The bench drives
each SAFF's ring input against VMID, while each ring node now reaches its SAFF
through an inverter that decides at its own trip point (design notes, section
on the ring-node buffers), so these checks of 5 mV no longer measure what the
product decides on. Both monitors divided by 8 at every crossing (7.99997 to
8.00017), with no invalid state.

At ff_hot_low the pin takes 10.75 uA from the testbenches' reference
(operating point of the pair bench's deck, same day). The README, section 2,
sets from this run the upper end of the reference current against the
monitors' alias near 160 MHz. The whole-circuit bench, the mismatch runs and
the full-array pair bench were again not run at the crossings.
