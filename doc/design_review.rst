==========================
Noriq design review record
==========================

1 Findings
==========

The plan was reviewed before design work against the specification and the
locked limits alone. Each finding below was shown with a failing case. The table gives the case, its severity, the fix taken in
the plan and the test or run that covers it. Where the part that covers a
finding is not built yet, the entry says so, and the part stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - A plain PMOS diode load takes Vsg = 1.50 V at 12 uA in the slow corner
       at -40 C and 1.62 V, which leaves 0.12 V for the unit and its cascode.
     - serious
     - Level-shifted load: an NMOS follower with its own bias drives the load
       gate from IA, with a capacitor from IA to the gate line for one
       dominant pole.
     - headroom row at ss, stability row (loop bench) at every corner, startup
       row with the load loops in the deck.
   * - DR2
     - Five starved inverters plus an unstarved NAND make six inversions and a
       latch, and two short steps halve the unwrap range.
     - serious
     - Exactly five stages, stage 0 a NAND on RUN, starved and loaded like the
       others.
     - pair bench (both rings oscillate, frequencies printed), top function
       rows.
   * - DR3
     - Counting 100 samples from EN compares two zeros, because the rings only
       run after the wake and the settle.
     - serious
     - The top bench runs the product's own sequence and counts a sample only
       while RUN is high and both monitors advance.
     - function_samples and function_tt rows, and the waveform tests in which
       stopped rings or RUN held low give no samples value.
   * - DR4
     - The sequencer's flip-flops alone push the total power over 400 uW.
     - serious
     - Key register clock-gated, select decoded from a 7-bit index, sequencer
       power from the flow with simulated activity.
     - analog_power row (top bench), the flow's power report with activity
       from its own simulation (logic_power row), and the power goal.
   * - DR5
     - The fastest decimation gives 0.6 step of pair jitter and correlated
       bits, while the stream rows tested a slower one.
     - serious
     - 16384 x 2^DEC samples a bit, every setting at least 1.5 steps of
       jitter, stream rows at DEC = 0.
     - stream rows on the model at DEC = 0; the logic bench strobes RND_VALID
       at 16384 and 32768 samples.
   * - DR6
     - A plain wrap of the phase difference reads a true step of +5 as -5 and
       inverts the key bit near the range limit.
     - moderate
     - Step tracking from the previous step, alike for both signs.
     - sequencer testbench (make rtl-test) and logic bench with beats near
       +4.4 and -4.4 steps a sample; the planted logic fault, which drops the
       tracking, fails the logic bench.
   * - DR7
     - A missing IREF or a stopped ring still gives DONE and a constant RND.
     - moderate
     - A divide-by-8 Johnson monitor on each ring, with its input load repeated
       on the other ring, and an alarm on a static monitor.
     - monitors read by the top bench; the logic bench's stopped-ring and
       dead-IREF cases hold DONE and RND_VALID low until EN is cycled.
   * - DR8
     - An unsynchronised EN and a registered select can leave reset on
       different edges and power up many units at once.
     - moderate
     - Two-flop EN synchroniser released on a falling edge, select decoded from
       the index and gated by one state flop.
     - reset test in Icarus (logic_reset row), EN raised at ten offsets in
       one clock period; the logic bench's case with EN cycled mid-key.
   * - DR9
     - The model's intra-die distance had nothing to sweep at a single corner
       point.
     - moderate
     - The model characterises the 3 x 3 grid of supply and temperature and
       enrolls at 1.8 V and 27 C.
     - intra_hd rows on the model.
   * - DR10
     - Two different gm/Id values in the budgets put the pair sigma at 2.97% in
       the slow corner, beyond the unwrap range.
     - moderate
     - One gm/Id of 7 /V everywhere, with the small-geometry factor.
     - unit_pair_sigma row and the project row unit_pair_sigma_max (at most
       2.4%), 40 dies at every corner.
   * - DR11
     - CI time was counted for a 5 us top run, and a model fault reruns six
       model runs.
     - moderate
     - Budget redone with the real sequence length.
     - CPU times of one top run and one pair run in the design notes, CI wall
       time.
   * - DR12
     - The joint-entropy figure for a common offset was wrong, and pooling was
       not stated.
     - moderate, superseded by DR14 and DR15
     - Superseded.
     - see DR14 and DR15.

2 Second round
==============

Four further cases were worked through the plan by hand (DR13 to DR16), three
came from reading and timing the first netlists (DR17 to DR19), and one more
reading of the revised plan gave DR20 to DR24. The table follows the layout of
the first. Parts that come with the pair model, the rest of the sequencer or
the drawn core are named as not built, and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR13
     - The rings share a supply and can injection-lock when their difference
       is small, which takes the entropy out of the stream while every row
       passes, and an offset bench with both rings running reads a locked
       offset as zero.
     - serious
     - The stream runs on the pair and orientation with the largest half
       count. The systematic offset is measured with one ring running at a
       time. A lock bench on the extracted core imposes a small difference.
     - pair bench offset_pct, one ring at a time; lock bench and the project
       row lock_range at tt on the extracted core; the logic bench checks the
       sequencer's stream pair against the largest expected half.
   * - DR14
     - The VCO pair's own offset (3.4% for the pair on the first cut) is larger
       than the units' sigma, so every die would hold mostly ones or mostly
       zeros.
     - serious
     - Crossing switches exchange the arrays for the second half of each key
       bit, which cancels the pair's own offset. The load, copy and NMOS diode
       were enlarged to hold the remainder to 1.2%.
     - noriq_cross, pair bench (freq_diff_pct from straight minus crossed,
       vco_offset_pct, ring_offset_pct), project row vco_offset_sigma_max
       (pending at ss); the logic bench's die whose VCO pair offset exceeds
       every unit difference.
   * - DR15
     - Pooled response rows hide dies that hold mostly ones.
     - serious
     - Joint entropy within each die, mean of 40; worst die's fraction of ones.
     - model rows and the project row ones_worst_die.
   * - DR16
     - Unequal alternate phase steps bias the count's LSB whatever the jitter.
     - serious
     - VMID from a replica of the stage; the ten step widths measured and used
       by the stream model.
     - replica VMID in noriq_bias, pair bench step_asymmetry, project row
       step_asymmetry at every corner, corner-crossing record; the stream
       rows of the model, which quantises on the measured widths.
   * - DR17
     - The full netlist costs 4.1 CPU minutes per simulated microsecond at a
       50 ps step, so the top run and a 40-die full-array pair run would not
       fit CI.
     - serious
     - 200 ps maximum step with KLU and bypass; the wake from the startup
       bench; the 40-die pair bench on the selected units with the others as
       estimated load.
     - CPU times in the design notes, the pair equivalence record.
   * - DR18
     - The first-cut rings ran at 69 MHz at tt, against the 100 MHz of the
       budgets.
     - moderate
     - Rings sized with the sampler as load.
     - pair bench frequencies and the project rows ring_frequency_min and
       ring_frequency_max (80 to 125 MHz) at every corner.
   * - DR19
     - The VCO pair netlist was written by a script.
     - minor
     - Every leaf cell is an xschem schematic, netlisted by make.
     - xschem/ sources and the check-netlists target of make test.
   * - DR20
     - The top run and the lock bench exceed their time budgets.
     - serious
     - 200 ps step with KLU and bypass; the lock sweep as a recorded make
       target with one CI point.
     - CPU time of each top run in the design notes; the lock sweep record
       and the lock bench's CI point at 0.5%.
   * - DR21
     - The ring alarm fired on every die because the rings are stopped by
       design during the wake and each settle.
     - serious
     - Static samples count only while RUN was high at the previous sample.
     - logic bench: a normal die gives DONE; the stopped-ring and dead-IREF
       cases hold it low.
   * - DR22
     - The model put the whole systematic offset on ring A, where the crossing
       cancels it, so an offset between the arrays moved no model figure.
     - serious
     - The rings' part and the arrays' part of the offset are split.
     - model bench; the array-length fault is not built yet
       (fault_array_length, pending).
   * - DR23
     - The reduced and full pair benches draw different dies from one seed.
     - moderate
     - Equivalence checked without mismatch; off-unit leakage printed.
     - pair-equivalence make target and its record.
   * - DR24
     - A bare replica threshold leaves the steps as unequal as a divider does.
     - moderate
     - VMID between the replica's trip point and mid-supply. Measured, the
       halfway point left m = 0.19 at ss, so the weights were fitted to the
       three corners: VMID = 0.33 VRT + 0.37 VDD (design note on unequal phase
       steps).
     - step_asymmetry row at every corner, corner-crossing record.

3 Third round
=============

A review of the drawn core and of the CI that signed it off gave DR25 to
DR32. DR25, DR26, DR27, DR30 and DR31 concern simulation and the benches and
are taken here; DR28, DR29 and DR32 concern the circuit, the layout and the
settle time, and come with later work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR25
     - At a 200 ps maximum step with trtol 7 a free ring locked onto the step
       grid (a period of exactly 42 steps over 0.2% of current), so a small
       difference, a zero count or a lock could be numerical.
     - serious
     - One set of numerics for every bench that reads a ring frequency: 50 ps
       maximum step, trtol 1, no device bypass, trapezoidal, KLU. Ring A
       alone, clock held low, moves 0.1064 to 0.1105 MHz for each 0.1% of
       current (0.98 to 1.02 of the mean step, mean 0.2% from the 20 ps
       reference's) and reads 0.031% below the reference; the pair's
       frequencies agree with it within 0.042% and its unit differences
       within 0.4% in the bench's window. With the clock running one step is
       held near 112.0 MHz on both sets, the clock's pull (DR31).
     - numerics record (make numerics, runs of 2026-12-23); pair, lock, pull
       and whole-circuit benches on the same settings.
   * - DR26
     - CI cost 532 CPU minutes, beyond a two-core machine's 120 minutes.
     - serious
     - .ci/run prints the CPU minutes of each sign-off and of the whole run.
       Cuts taken: each pair phase from its own operating point with a
       100 ns window (no load-loop waits), the ring monitors of the pair rig
       as their loads, the whole-circuit run without the bias wake that its
       operating point already holds, and the mismatch dies of the
       whole-circuit bench on reduced arrays. The nine whole-circuit runs
       of the specification alone cost more than the 140 CPU minutes on the
       checked numerics, so the mark is not met: the CI run of 2026-12-24
       on 00fe201 cost 441 CPU minutes. Later cuts: the select-line
       inverters that reach no device on the reduced runs, 200 ns of each
       whole-circuit run and 9 ns of each pair phase; a coarser step and
       device bypass were tried and fail the numerics check. Three attempts
       in the CPU time record; the CI run of 2026-12-24 on 10a639c cost
       373 CPU minutes (ci_cpu_budget pending).
     - CPU time record; numerics record section 5; the CPU line of .ci/run;
       ci_cpu_budget pending.
   * - DR27
     - The lock row printed 0 or 0.5 and could not fail at 0.1%.
     - serious
     - lock_range_pct is the Adler estimate sqrt(free^2 - together^2) at the
       CI point; the sweep is a make target. On the checked numerics the
       estimate is 0.052% at the CI point of 0.5%, and 0.074%, 0.065% and
       0.090% at 0.1, 0.2 and 1% (signoff sim, 2026-12-23, extracted core);
       no point locks, the 0.1% point is pulled to 0.67 of its free beat, and
       the row is met. On the former numerics it read 0.116%.
     - lock_range row; lock range record.
   * - DR28
     - The analog blocks draw 356 uW at tt, too much beside the sequencer.
     - serious
     - The whole-circuit bench prints the power of each block: 382.4 uW at
       tt (signoff sim, 2026-12-24, extracted core). A copy into the NMOS
       diode at about 4 uA, a follower tail at about 6 uA and the bias's
       VBNC branch at 2 uA brought it to 316.3 uW, but the whole-circuit
       runs of that sizing cost the CI too much time, and it is not in the
       design. 290 uW is missed after three sizings.
     - analog_power_budget row (pending); power record.
   * - DR29
     - The core's starving devices and capacitors are mirrored, not
       interdigitated.
     - serious
     - A first ABBA draw of the stage rows passed DRC and LVS but coupled
       the two rings by about 3.5 fF, so that they pulled, and left a
       systematic offset of 0.11 to 0.18% (signoff sim, 2026-12-24,
       extracted core). It was not adopted, and the stage rows stay mirrored.
     - pending; failure note on the ABBA stage capacitors.
   * - DR30
     - The pair and whole-circuit benches ran on different numerics, so a
       model fitted on pair runs would miss the count by about 3%.
     - moderate
     - Same settings in every ring-frequency bench (DR25).
     - numerics module shared by the benches; model_agreement when built.
   * - DR31
     - The sample clock pulls the rings toward its harmonics.
     - moderate
     - A pull bench sweeps ring A alone through the nearest harmonic with the
       clock running. With the SAFF inputs on the ring nodes the pulled width
       was 0.10% at tt and ff and 0.20% at ss, above the 0.05% at which the
       kickback must be cut, and no size of the SAFF itself cut it with the
       ring in its window. Each ring node now reaches its SAFF through an
       inverter with a gate load beside it; the pulled width is 0 at the
       three corners, for 26.5 uW more analog power at tt.
     - pull record (make pull, runs of 2026-12-23 and 2026-12-24, with the
       attempts); design notes, section on the ring-node buffers.
   * - DR32
     - The sequencer waits 400 ns after each change where the load loop needs
       450 to 1000 ns, and no bench starts from STR low.
     - moderate
     - A settle bench selects the pair from STR low with the rings stopped
       and releases them after the settle time; on a 1% unit difference the
       first six samples read the difference 1.08% off at tt after 400 ns,
       within 0.59% at every corner after 500 ns and within 0.10% after
       600 ns (signoff sim, 2026-12-24, extracted core). SettleSamples is 12
       (600 ns), and the key takes 1.792 ms.
     - settle_error row (at most 1% at tt, ss and ff); settle time record
       (make settle-sweep).

Found in the sign-off of this round: on one whole-circuit die at ss (die 2,
CI run of 2026-12-23 on 6a8dbef) the count locked onto the alias of its step
after a misread phase code and ended 279 LSB from the rings' beat. The step
tracking of DR6 took each step as the next prediction, which holds a
misreading into the next unwrap; the prediction is now the mean of the run's
steps, and the sequencer's bench misreads one sample in eleven (failure note
on the count locked onto the alias of its step). With it the same die counts 64 against a beat of 63.

4 Fourth round
==============

A review of the built circuit against the model, the sequencer and the power
still to come gave DR33 to DR38. DR33, DR34, DR36 and DR38 are taken with the
pair model; DR35 and DR37 come with the power row and the redrawn stage rows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR33
     - A die built from threshold shifts alone would miss the transistors if
       the kit also draws toxe, voff and nfactor on every device.
     - serious
     - The model takes a threshold and a beta term for every unit. The
       whole-circuit die is read from the same netlist and seed, each
       selected unit's current at two references split into both parts, so
       whatever the kit drew is held. The device models that the sign-off
       header includes apply the threshold draw alone: on sixty unit devices
       a corner the beta part is 0.039 to 0.048%, correlated -0.99 with the
       threshold, the fit's residue, against 1.86 to 1.87 mV of threshold.
       The 40-die rows therefore draw the threshold only, and the bench
       prints the units' sigma with all four slopes beside it.
     - model record, sections 3 and 4 (make unit-draw, 2026-12-24);
       model_agreement at every corner; unit_pair_sigma_pct and
       unit_pair_sigma_all_slopes_pct of the model bench.
   * - DR34
     - Weights read 50 to 150 ns after release start the model low, since
       the load loop settles for about 300 ns.
     - serious
     - The model's weights are read after the load loop has settled, from
       runs of their own, and its first sample falls 25 ns after release.
       Against a read over the count's own span from release (25 ns to
       5.05 us), the settled f0 is within 0.35% and s within 1.8% at every
       corner.
     - model record, section 5 (make model-span, 2026-12-24);
       model_agreement.
   * - DR35
     - The analog power and the sequencer's flops together miss 400 uW.
     - serious
     - Comes with the power row. The sequencer's own figure now exists: the
       flow's power report gives 285.7 uW in stream mode, three times the
       90 uW budgeted.
     - logic_power row (flow bench, signoff sim, 2026-12-25);
       analog_power_budget and the power goal, pending.
   * - DR36
     - A model characterised with pair runs would take CI past its time.
     - serious
     - The model bench characterises with two short ngspice runs on the pair
       rig, the clock held low and each SAFF as its input load, and reads
       one settled window a grid point.
     - model record, section 6; the CPU lines of .ci/run.
   * - DR37
     - The interdigitated stage rows coupled the rings.
     - moderate
     - Comes with the redrawn stage rows.
     - interdigitated_stage_rows, pending.
   * - DR38
     - CI ran the pair dies first and the whole circuit last, and would not
       end within 120 minutes on a slower machine.
     - serious
     - The locked rows are reordered so that the whole-circuit runs start
       first. Every whole-circuit run in CI holds the reduced arrays, and the
       full-array runs are a make target (make top-equivalence). The pair
       bench's dies run straight and crossed only, with the clock held low
       and each SAFF as its input load, and read the VCO pair's own offset
       as half their sum.
     - CPU time record, section 6; pair bench equivalence record.

5 Documents
===========

A reading of the documents against the built design gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR39
     - Documents gave the response rows as met with the present sequencer,
       omitted the reference current, and drew active-high selects into
       active-low array inputs.
     - moderate
     - Documents corrected.
     - README; pending row select_inverters. The crossed half has since
       been built into the sequencer.
   * - DR40
     - README gave IREF no range and said running rings never hold their
       monitor; a ring near 160 MHz does, and the alarm withholds the key.
     - moderate
     - IREF range stated.
     - README section 2; corner-crossing record, section 6; alias note.

6 Cases on the plan
===================

The cases raised on the plan are listed below with what was built for each
and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Case
     - Built
     - Run
   * - Rings locking at small differences
     - The offset is measured with one ring running at a time, both fed by
       array A's unit in turn. Over 40 dies the one-at-a-time and the
       straight-and-crossed offsets agree with a correlation of 0.995, so no
       die locked. The lock bench imposes a difference on ring A's unit with
       the supply through 5 ohm rails. On the former stage's schematic core,
       in a sweep with device bypass on, the rings locked at 0.05% and not at
       0.1%. On the extracted core of the resized stage the CI point at 0.5%
       stays unlocked (ratio 0.976). The pair model and the sequencer run
       the stream on the pair and orientation with the largest half count,
       which the logic bench checks.
     - pair bench, 40 dies, tt, schematic, 2026-12-23; make lock-sweep at tt,
       schematic core, and the lock bench at tt, extracted core, 2026-12-23
   * - VCO pair offset against the budget
     - Crossing switches, and the sequencer counts each key bit straight and
       then crossed with reversed sign, so that the offset cancels in the
       bit. The pair's own offset, one sigma over 40 dies on the extracted
       core, is 0.96, 1.45 and 1.08% at tt, ss and ff against the 1.2% row,
       missed at ss (vco_offset_sigma_max, pending).
     - pair bench, 40 dies, CI run of 2026-12-24 on 93fcd0a; logic bench,
       die with the offset above every unit difference
   * - Unequal phase steps
     - Replica VMID, step widths against the SAFF threshold in the pair bench,
       and the step_asymmetry row at 0.1. The pair model quantises each
       ring's phase on its ten measured step widths at the SAFF inputs.
     - pair bench without mismatch at tt, ss and ff, schematic, 2026-12-23;
       model bench at tt, ss and ff (model record)
   * - Pooled response figures hiding mostly-ones dies (DR15)
     - Joint entropy is computed within each die over its 127 adjacent
       pairs and averaged over the 40 dies, and the project row
       ones_worst_die holds the worst die's fraction of ones within 0.35 to
       0.65. The VCO pair's own offset, which would make such dies, cancels
       in each key bit through the crossing, and its sigma is held by the
       row vco_offset_sigma_max.
     - model bench at tt, ss and ff (model record, section 5)
