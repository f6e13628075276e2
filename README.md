# Noriq

Noriq is a weak PUF and a raw random bit source for a SKY130 microcontroller, in one block on the 1.8 V core supply. Two five-stage current-starved ring oscillators are fed by one cascoded NMOS unit source each, picked from two arrays of 128 units. Random threshold mismatch between the two selected units sets a beat between the rings. Sense-amplifier flip-flops sample all ten ring phases at 20 MS/s, and a SystemVerilog sequencer decodes the phases, subtracts them and unwraps the difference into an up/down count. The sign of the count after a straight and a crossed half of 128 samples each on unit pair k is key bit k, and the count's LSB at the end of each decimation interval is the random bit.

## 1 Block diagram

The analog blocks left of the sequencer are transistor level (SKY130, ngspice). The sequencer is RTL, run inside ngspice through d_cosim and Icarus in the whole-circuit bench. Four crossing switches between the arrays and the rings let each array feed either ring, so that the VCO pair's own offset cancels in each key bit.

```
 IREF                                      RUN
  |                                         |
+------+ VBN, VBNC +---------+ OA +-------+ IA +----------+ PA[4:0] +----------+ QA[4:0] +-----------+-> KEY[127:0]
| bias |---------->| array A |--->| cross |--->| VCO pair |-------->| sampler  |-------->| sequencer |-> RND, RND_VALID
| and  |           | 128     |    | 4 NMOS|    | 2 rings  |         | 10 SAFF  | MA, MB  | (SV)      |-> DONE
| start|---------->| array B |--->|       |--->| 5 stages |-------->| monitors |-------->|           |<- EN, DEC[1:0]
+------+ VMID      +---------+ OB +-------+ IB +----------+ PB[4:0] +----------+ QB[4:0] +-----------+<- CLK
                      ^ SELN[127:0]  ^ STR, CRS                         ^ CLK                 |
                      +-------------------------------------------------------------------------+ SEL, STR, CRS, RUN
```

Each select line must pass one inverter between the sequencer's one-hot, active-high SEL[127:0] and the arrays' active-low SELN[127:0], and neither block holds that inverter today (only the whole-circuit testbench's co-simulation bridges contain one).

## 2 Interface and operation

The IP's pins are listed below. Digital inputs and outputs are 1.8 V CMOS levels on the core supply.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | one core supply, 1.62 to 1.98 V |
| IREF | analog in | reference current sunk by the IP, 10 uA nominal, from a source of at least 1 MOhm; 10 to 10.8 uA into the pin at 1.62 V, where the range is narrowest (end of this section) |
| CLK | in | 20 MS/s sample clock, 50% duty |
| EN | in | enable; low resets the sequencer, stops both rings and selects no unit |
| DEC[1:0] | in | decimation select, read at the start of each stream interval |
| KEY[127:0] | out | raw response, valid while DONE is high |
| RND | out | random bit, held for one interval |
| RND_VALID | out | high for one CLK cycle when RND is new |
| DONE | out | high once all 128 key bits are stored with both rings running throughout |

EN must be held low for at least two CLK cycles after power-up, because the sequencer has no other reset. EN is synchronised by two flip-flops on the falling CLK edge. Its falling edge resets the sequencer at once, clears DONE, KEY and the count, and stops the rings. Every register of the sequencer is clocked on the falling CLK edge. The SAFF codes are captured there, half a period after their decision, and decoded over the next period, so a SAFF that resolves late keeps the whole half period.

After EN rises the sequencer waits 64 samples (3.2 us) for the bias. For each unit pair k from 0 to 127 it then selects pair k straight with the rings stopped, waits 12 samples for the unit current and the load loops, releases both rings in phase and counts 128 samples. It stops the rings, turns both orientations off for one sample, selects the same pair crossed, waits 12 samples, releases the rings again and counts 128 more samples with the sign reversed. The VCO pair's own offset has the same sign in both halves and cancels, while the units' difference adds. Key bit k is 1 when the count is positive, and it is shifted into KEY through the kit's clock-gate cell, so that the key register is clocked only on the 128 edges that load it. The key takes 128 x 2 x 141 samples plus the wake and one more sample before the stream, 1.81 ms at 20 MS/s, counted from the sequence. Bit k lands in KEY[k].

While the key is taken the sequencer keeps the pair and orientation that gave the largest half count. With the last bit stored DONE rises, that pair is selected in that orientation, the rings are released once more and the count then runs freely. At the end of each decimation interval RND takes the LSB of the count and RND_VALID is high for one cycle. A change of DEC takes effect at the next interval.

| DEC | Samples per bit | Interval | Rate |
|---|---|---|---|
| 0 | 16384 | 819.2 us | 1.22 kb/s |
| 1 | 32768 | 1.64 ms | 610 b/s |
| 2 | 65536 | 3.28 ms | 305 b/s |
| 3 | 131072 | 6.55 ms | 153 b/s |

A ring at f advances its divide-by-8 monitor by f / 20 MHz states a sample, modulo 8: 4 to 6.25 states over the ring window of 80 to 125 MHz, and 7.3 states at 146.4 MHz, the fastest ring of the corners and crossings (range below). A running ring between about 155 and 165 MHz moves its monitor by less than a quarter of a state a sample, so the monitor holds its state from one sample to the next as if the ring had stopped, and the alarm below holds DONE and RND_VALID low. When either monitor reads the same state on four samples in a row, each taken after a sample period with RUN high, the sequencer holds DONE and RND_VALID low until EN is cycled, so that a stopped ring or a missing IREF gives neither a key nor a valid random bit.

The ring frequency follows the current into IREF nearly in proportion (section 3), so that current sets how close the fastest ring comes to the monitors' alias near 160 MHz. Of the three corners and the four crossings of the corner-crossing record, fast transistors at 85 C and 1.62 V with low passives run the rings fastest for their current: the pair bench ran them at 146.39 MHz without mismatch with 10.75 uA into the pin from the testbenches' reference (signoff sim pair at that crossing and the operating point of its deck, 2026-12-25, extracted core, outside CI). The same deck with the temperature set to -40 C and 27 C ran ring A at 131.3 and 144.7 MHz with 10.73 and 10.74 uA (straight phase alone, outside CI). A die's fastest ring runs above the ring without mismatch by the largest error of its 256 units plus the own offset of its faster ring. With the fast corner's sigmas of the pair model record (0.99% a unit, from the units' pair sigma of 1.40%, and 0.61% a ring) that is 3.1% on the median die and 5.3% on one die in a thousand (200000 dies drawn in numpy, seed 1, outside CI). The fastest ring then reaches 155 MHz at about 11.38 uA into the pin without mismatch, 11.04 uA on the median die and 10.80 uA on the die in a thousand, which sets the upper end at 10.8 uA at 1.62 V. The pair bench's own 40-die sigmas at ff (section 3) give the same end, 10.79 uA. At this crossing the testbenches' reference gives 10.75 uA, 0.5% below the upper end. At 1.98 V the fast corner's rings run at 112.74 MHz with 11.10 uA, so the limit rises with the supply, to about 14.5 uA in proportion (not run). A source that held 11.10 uA while the supply fell to 1.62 V at 85 C would run the median die's fastest ring near 156 MHz, and that die would give no key. No whole-circuit run was made at this crossing, nor with more than 11.10 uA into the pin.

The lower end is the nominal 10 uA, at which the pair bench's rings run slower than with the testbenches' reference and below the ring window at ss (section 3), and each monitor advances 3.8 to 5.3 states a sample, clear of the alias. The whole circuit was not run below the slow corner's 10.69 uA, and the ring window at ss needs about 10.47 uA.

## 3 Results

Every testbench feeds IREF from an ideal 10 uA source with 1 MOhm from VDD beside it, so the pin takes 10 uA plus (VDD - V(IREF)) / 1 MOhm. The table below gives that current at each corner from the operating point of the pair bench's deck without mismatch, rings stopped (2026-12-25, extracted core). Every ring frequency and power figure of this section holds for it, and the ring frequency follows the pin current nearly in proportion.

| Corner | V(IREF) | Current into IREF |
|---|---|---|
| tt, 1.8 V, 27 C | 0.903 V | 10.90 uA |
| ss, 1.62 V, -40 C | 0.930 V | 10.69 uA |
| ff, 1.98 V, 85 C | 0.877 V | 11.10 uA |

The table below lists the figures of the CI run of 2026-12-24 on commit 93fcd0a (`signoff run`), on the one checked set of transient numerics that every bench reading a ring frequency shares (50 ps maximum step, trtol 1, no device bypass, trapezoidal, KLU; numerics record). The VCO pair core is simulated as its extraction (capacitance only) in every bench that holds it; every other block is schematic (junction areas and estimated wire loads). Every whole-circuit run holds the selected unit of each array with the other 127 as their lumped load; the full-array runs are `make top-equivalence`, whose last record gave the same counts (pair bench equivalence record). The pair rig holds the ring monitors as their loads on the ring nodes, and its mismatch dies run straight and crossed with the sample clock held low and each SAFF as its input load. Each ring node reaches its SAFF through an inverter (design notes, section on the ring-node buffers). Mismatch rows use the fixed seeds of 40 dies for the pair bench and of two dies for the whole circuit and the model. The pair model's rows follow in a table of their own.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| function_tt | top.count_error_lsb, seeds 1 and 2 | at most 2 LSB | 0, 0 |  |  | met |
| function_corners | top.count_error_lsb, seeds 1 and 2 | at most 2 LSB | 0, 0 | 0, 0 | 0, 0 | met |
| (count and beat on the same dies) | top.count / top.beat |  | -44 / -44; 170 / 170 | 2 / 2; 168 / 168 | -64 / -64; 117 / 117 |  |
| function_samples | top.samples | at least 100 | 101 | 101 | 101 | met |
| zero_count | top.count_abs, no mismatch (reduced arrays) | at most 1 LSB | 0 | 0 | 0 | met |
| analog_power | top.analog_power_uw | at most 400 uW | 382.4 |  |  | met |
| unit_pair_sigma | pair.freq_diff_pct, sigma of 40 dies | at least 1% | 1.35 | 1.54 | 1.32 | met |
| unit_pair_sigma_max (project) | pair.freq_diff_pct, sigma of 40 dies | at most 2.4% | 1.35 | 1.54 | 1.32 | met |
| vco_offset_sigma_max (project) | pair.vco_offset_pct, half of straight plus crossed, sigma of 40 dies | at most 1.2% | 0.96 | 1.45 | 1.08 | missed at ss, pending |
| step_asymmetry (project) | pair.step_asymmetry on the SAFF inputs, no mismatch | at most 0.1 | 0.015 | 0.016 | 0.056 | met |
| ring_frequency_min, _max (project) | pair.ring_mhz_min, _max | 80 to 125 MHz | 116.21 to 116.22 | 81.68 to 81.68 | 112.73 to 112.74 | met with the testbenches' reference; with exactly 10 uA into the pin the rings run below 80 MHz at ss (76.44 MHz, see below) |
| systematic_offset | pair.offset_pct, no mismatch | at most 0.05% | 0.0059 | 0.0024 | 0.0087 | met |
| lock_range (project) | lock.lock_range_pct, Adler estimate at one imposed point of 0.5% | at most 0.1% | 0.070 |  |  | met |
| headroom | headroom.margin_mv | at least 50 mV |  | 135.2 |  | met |
| stability | loop.phase_margin_deg | at least 60 deg | 68.5 | 71.1 | 72.5 | met |
| settle_error (project) | settle.diff_error_pct | at most 1% | 0.069 | 0.096 | 0.046 | met |
| startup | startup.settle_us | at most 10 us | 1.17 | 1.34 | 1.02 | met |
| core_stability (drawn core, own configuration) | loop.phase_margin_deg, core fed by two unit-sized sources | at least 60 deg | 68.5 to 71.8 over the three corners (extracted) | | | met, DRC clean, LVS matched |
| model rows | see the table below | | | | | |
| logic_bench | logic.failures, the RTL sequencer around the pair model in Icarus, eight cases | 0 | 0 |  |  | met (CI run of 2026-12-25 on 3e42ac5) |
| logic_reset | logic.unknown_outputs, the RTL in Icarus, EN raised at ten offsets in one clock period | 0 | 0 |  |  | met (CI run of 2026-12-25 on 3e42ac5) |
| flow_violations | flow.route_violations, routing and antenna, after the stock OpenROAD flow | 0 | 0 |  |  | met (CI run of 2026-12-25 on 3e42ac5) |
| flow_setup_slack | flow.setup_slack_ns, routed layout with the flow's OpenRCX parasitics, ss at -40 C and 1.60 V and ff at -40 C and 1.95 V, 5% derate | at least 0 | 5.09 ns |  |  | met (CI run of 2026-12-25 on 3e42ac5) |
| flow_hold_slack | flow.hold_slack_ns, the same layout and corners | at least 0 | 0.048 ns |  |  | met (CI run of 2026-12-25 on 3e42ac5) |
| logic_power | flow.power_uw, tt, routed layout with its parasitics, the routed netlist's activity in stream mode | at most 400 uW | 285.7 |  |  | met (CI run of 2026-12-25 on 3e42ac5) |
| power goal | analog_power (transistors) plus logic_power (routed layout) | at most 400 uW | 668.1 |  |  | missed, pending (CI run of 2026-12-25 on 3e42ac5) |

With exactly 10 uA into IREF the rings run slower. The pair bench's deck without mismatch, with the 1 MOhm raised to 1 TOhm and the straight phase alone (2026-12-25, extracted core, outside CI), ran both rings at 106.74, 76.44 and 100.10 MHz at tt, ss and ff, against 116.21, 81.68 and 112.74 MHz with the testbenches' reference. At ss this is below the 80 MHz lower bound of the ring window. No other bench was run at 10 uA, and the power figures below also hold for the testbenches' reference only.

The pair model's rows are listed below from the CI run of 2026-12-24 on 93fcd0a, seeds 1 and 2 at each corner, which gave the same figures as the runs of signoff sim on the same model bench. Each figure comes from the model, whose weights come from runs of the extracted VCO pair core with the other blocks schematic (pair model record). The model counts each key bit straight and then crossed with reversed sign, so that the VCO pair's own offset cancels, and response_inter_hd, response_ones, response_joint_entropy, ones_worst_die and intra_hd are figures for such keys. The sequencer counts each key bit the same way (section 2).

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| response_inter_hd | model.inter_hd | 0.45 to 0.55 | 0.4989, 0.5018 | 0.4989, 0.5020 | 0.4989, 0.5020 | met, keys counted straight and crossed |
| response_ones | model.ones | 0.45 to 0.55 | 0.5084, 0.5111 | 0.5074, 0.5107 | 0.5094, 0.5111 | met, keys counted straight and crossed |
| response_joint_entropy | model.joint_entropy, mean of 40 dies | at least 1.9 bit | 1.983, 1.980 | 1.982, 1.980 | 1.982, 1.979 | met, keys counted straight and crossed |
| ones_worst_die (project) | model.ones_worst_die | 0.35 to 0.65 | 0.617, 0.617 | 0.617, 0.609 | 0.617, 0.617 | met, keys counted straight and crossed |
| intra_hd | model.intra_hd, worst grid point, jitter estimated from .noise without flicker noise | at most 0.15 | 0.0051, 0.0041 | 0.0049, 0.0049 | 0.0041, 0.0045 | met, keys counted straight and crossed |
| intra_hd_stretch | model.intra_hd | at most 0.08 | 0.0051, 0.0041 | 0.0049, 0.0049 | 0.0041, 0.0045 | met (stretch), keys counted straight and crossed |
| stream_rate | model.stream_rate_bps, DEC 0 | at least 1000 b/s | 1220.7 | 1220.7 | 1220.7 | met |
| stream_block_entropy | model.block_entropy, 2^20 bits | at least 7.95 bit | 7.9985, 7.9984 | 7.9986, 7.9986 | 7.9987, 7.9985 | met |
| stream_block_entropy_stretch | model.block_entropy | at least 7.99 bit | 7.9985, 7.9984 | 7.9986, 7.9986 | 7.9987, 7.9985 | met (stretch) |
| stream_autocorr | model.autocorr_max, lags 1 to 16 | at most 0.005 | 0.0029, 0.0025 | 0.0020, 0.0023 | 0.0026, 0.0026 | met |
| model_agreement | top.agreement, seeds 1 and 2 | at most 1.0 | 0.45, 0.12 | 1.00, 0.12 | 1.25, 0.34 | missed at ff, pending |
| (model count / transistor count) | top.model_count / top.count | | -43 / -44; 171 / 170 | 0 / 2; 167 / 168 | -60 / -64; 119 / 117 | |
| (units' pair sigma of the model's dies) | model.unit_pair_sigma_pct | | 1.44 | 1.67 | 1.40 | pair bench: 1.35, 1.54, 1.32 |

The agreement figures are those of the CI run on 93fcd0a, which match the runs of signoff sim on the same dies (pair model record, section 4).

The model bench writes its 2^20 stream bits to stream.bin in its run folder, eight bits a byte with the first bit in the MSB, for an outside test suite.

The whole run cost 335.7 CPU minutes in 58.8 minutes of wall time on eight cores, against the 250 CPU minutes and 100 minutes of architecture section 5.6; the nine whole-circuit runs take 232 of them. A second CI run on 56be85f, with the same rows, cost 280.9 CPU minutes in 56.8 minutes, a third on a13b0d1, whose changes were to the documents alone, 311.7 CPU minutes in 56.6 minutes, a fourth on 3e42ac5, with the finished sequencer, its logic bench and its flow, 305.7 CPU minutes in 52.8 minutes, and a fifth on e5be1cc, whose changes were to the documents alone, 273.6 CPU minutes in 53.0 minutes (CPU time record, section 6, ci_cpu_budget pending).

The whole-circuit bench prints the power of each analog block from the supply current that it draws over the counted samples. The table below gives its run at tt without mismatch on the reduced arrays and the extracted core, with 10.90 uA into IREF from the testbench's reference (signoff sim top, 2026-12-24), against the budgets of architecture section 5.5. A sizing with the copy into each NMOS diode at about 4 uA, each follower tail at about 6 uA and the bias's VBNC branch at 2 uA drew 316.3 uW, but its whole-circuit runs cost the CI too much time and it is not in the design; 290 uW is pending (power record).

| Block | Power (uW) | Budget (uW) |
|---|---|---|
| Bias with IREF, copies and VMID | 56.9 | 35 |
| Ring A and ring B branches: unit, load loop, mirror | 70.4, 70.4 | 95 for both |
| Ring A and ring B stages | 57.3, 57.3 | 110 for both |
| Crossing drivers and RUN buffer | 0.0 | |
| Sampler, monitors and clock buffer | 70.2 | 50 |
| Analog blocks | 382.4 | 290 |
| Sequencer, from the flow's power report in stream mode | 285.7 | 90 |
| Total | 668.1 | 380 |

The sequencer's figure comes from the routed netlist of the flow bench (`make flow`, or signoff's bench `flow`), simulated in Icarus with the kit's cell models through a whole key and 1000 samples of stream mode, whose activity is read over the stream samples alone (signoff sim, 2026-12-25, and the same figure in the CI run on 3e42ac5). Of its 285.7 uW, the flip-flops take 124.2, the clock tree and the clock gate 106.3 and the other logic 55.3. It is three times the budget of architecture section 5.5, which rested on about 0.94 uW a flip-flop. The key register is clocked through the kit's clock gate only on its 128 loading edges.

No bench runs with device bypass: at the checked step it moves a ring by 0.15 to 0.36%, and by 0.8 to 1.3% even at a tenfold tighter reltol; a 70 ps step would cost 28% less but misses the numerics check's 2% on the differences at more points than 50 ps (numerics record). The corner-crossing record, the pair bench equivalence record and the CPU time record in doc/ list further runs outside CI.

The VCO pair core is drawn in Magic, signed off on its own (DRC, LVS, load-loop margin on the extracted core), and its extraction is what the main configuration simulates (VCO pair core layout record, ring stage record).

![VCO pair core layout](doc/vcopair_layout.png)

## 4 Commands

The first command runs the whole circuit once at the typical corner without mismatch (transistors, sequencer in co-simulation, the arrays reduced to the selected unit with the other 127 as their load, about a quarter of an hour of CPU time on the checked numerics) and prints the sequencer's count beside the rings' own beat, then names the figures that are not built yet. The second runs the project's tests.

```
make top
make test
```

`make flow` takes the sequencer through the kit's stock OpenROAD flow (sky130hd) and prints routing and antenna violations, setup and hold slack at the slow and fast corners with a 5% derate, and the power at the typical corner with activity from a simulation of the routed netlist, about five CPU minutes. `make logic` runs the logic bench (the sequencer around the pair model on eight cases: a normal die, a stopped ring, a dead IREF, DEC changed mid-interval, EN cycled mid-key, a VCO pair offset above every unit difference, a pair beyond the unwrap range, and beats near 4.4 steps a sample of either sign) and the reset test, as signoff runs them. `make signoff` runs every row at every corner, as CI does. Longer runs outside CI, each with its record in doc/: `make numerics` (the transient numerics check), `make pull` (the sample clock's pull on a free ring), `make lock-sweep`, `make pair-equivalence` (reduced against full arrays, and the monitor loads against the whole monitors), `make top-equivalence` (the whole circuit on both full arrays at every corner, against the reduced runs of CI), `make lock-paths` (the lock point without the supply rails and without the sample clock), `make settle-sweep` (the rings' error at release over a sweep of settle times from STR low, from which the sequencer's settle time is set), `make model-span` (the pair model's weights read settled and over the whole-circuit count's span), `make unit-draw` (what the kit's models draw on the unit source) and `make corner-crossings`.

## 5 Tools

The project needs ngspice 45 (with KLU and XSPICE d_cosim), xschem 3.4 for the leaf-cell netlists, Magic and netgen for the drawn core, Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of rows, cells and faults not yet met or not yet built, which CI prints.

## 6 Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells as schematics and symbols |
| spice/ | leaf-cell netlists written by xschem, the sampler, and the array and analog top generated by tools/ |
| rtl/ | sequencer, its clock gate and its co-simulation wrapper |
| model/ | real-number SystemVerilog pair model, its 40-die and stream runner, and its wrapper with the sequencer |
| benches/ | ngspice decks, the pair, model and whole-circuit command benches, and the logic bench and reset test |
| flow/ | the sequencer's configuration for the kit's stock OpenROAD flow, its constraints, its power testbench and its one script (make flow) |
| crossings/ | once-only corner-crossing runs (make corner-crossings) |
| layout/ | Magic script of the VCO pair core (make layout) |
| python/ | waveform measurement, the pair model's weights, dies and agreement, and the response and stream metrics (numpy) |
| tests/ | tests of the measurement code and the sequencer, test cases and planted faults |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| doc/ | design review, design notes and failure notes |
