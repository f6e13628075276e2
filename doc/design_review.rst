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
     - analog_power row (top bench). The flow, the logic power row and the
       power goal are not built yet.
   * - DR5
     - The fastest decimation gives 0.6 step of pair jitter and correlated
       bits, while the stream rows tested a slower one.
     - serious
     - 16384 x 2^DEC samples a bit, every setting at least 1.5 steps of
       jitter, stream rows at DEC = 0.
     - stream rows on the model, not built yet.
   * - DR6
     - A plain wrap of the phase difference reads a true step of +5 as -5 and
       inverts the key bit near the range limit.
     - moderate
     - Step tracking from the previous step, alike for both signs.
     - sequencer core testbench (tests/rtl/tb_seq.sv) with beats of +4.4 and
       -4.4 steps a sample; the logic bench and the planted logic fault are
       not built yet.
   * - DR7
     - A missing IREF or a stopped ring still gives DONE and a constant RND.
     - moderate
     - A divide-by-8 Johnson monitor on each ring, with its input load repeated
       on the other ring, and an alarm on a static monitor.
     - monitors built and read by the top bench; the alarm in the sequencer
       and its logic-bench cases are not built yet.
   * - DR8
     - An unsynchronised EN and a registered select can leave reset on
       different edges and power up many units at once.
     - moderate
     - Two-flop EN synchroniser released on a falling edge, select decoded from
       the index and gated by one state flop.
     - sequencer core testbench; the reset test in Icarus is not built yet.
   * - DR9
     - The model's intra-die distance had nothing to sweep at a single corner
       point.
     - moderate
     - The model characterises the 3 x 3 grid of supply and temperature and
       enrolls at 1.8 V and 27 C.
     - intra_hd rows on the model, not built yet.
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

The later findings (DR13 to DR24) concern the crossing switches, the replica
VMID, the lock range, per-die entropy and the model. Their parts are not built
in this release, and each stands in signoff/pending.
