# Noriq

Noriq is a weak PUF and a raw random bit source for a SKY130 microcontroller, in one block on the 1.8 V core supply. Two five-stage current-starved ring oscillators are fed by one cascoded NMOS unit source each, picked from two arrays of 128 units. Random threshold mismatch between the two selected units sets a beat between the rings. Sense-amplifier flip-flops sample all ten ring phases at 20 MS/s, and a SystemVerilog sequencer decodes the phases, subtracts them and unwraps the difference into an up/down count. The sign of the count after a window of samples on unit pair k is key bit k.

## 1 Block diagram

The analog blocks left of the sequencer are transistor level (SKY130, ngspice). The sequencer is RTL, run inside ngspice through d_cosim and Icarus in the whole-circuit bench. Four crossing switches between the arrays and the rings let each array feed either ring, so that the VCO pair's own offset can be cancelled; the present sequencer holds them straight.

```
 IREF                                      RUN
  |                                         |
+------+ VBN, VBNC +---------+ OA +-------+ IA +----------+ PA[4:0] +----------+ QA[4:0] +-----------+
| bias |---------->| array A |--->| cross |--->| VCO pair |-------->| sampler  |-------->| sequencer |-> count
| and  |           | 128     |    | 4 NMOS|    | 2 rings  |         | 10 SAFF  | MA, MB  | (SV)      |
| start|---------->| array B |--->|       |--->| 5 stages |-------->| monitors |-------->|           |<- EN
+------+ VMID      +---------+ OB +-------+ IB +----------+ PB[4:0] +----------+ QB[4:0] +-----------+<- CLK
                      ^ SEL[127:0]   ^ STR, CRS                         ^ CLK                 |
                      +-------------------------------------------------------------------------+ SEL, STR, CRS, RUN
```

## 2 Results

The table below lists the figures of the CI run of 2026-12-23 on commit e920897 (`signoff run`), made on the former numerics: a 200 ps maximum step with trtol 7 and without device bypass in the pair and lock benches, and 200 ps with trtol 1 and bypass in the whole-circuit bench. Every bench that reads a ring frequency now runs on one checked set (50 ps, trtol 1, no bypass; numerics record); the figures of the runs made on it so far follow the table. The VCO pair core is simulated as its extraction (capacitance only) in every bench that holds it; every other block is schematic (junction areas and estimated wire loads). The model rows are not built yet. Mismatch rows use the fixed seeds of 40 dies.

| Row | Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| function_tt | top.count_error_lsb, seeds 1 and 2 | at most 2 LSB | 1, 1 | | | met |
| function_corners | top.count_error_lsb, seeds 1 and 2 | at most 2 LSB | 1, 1 | 1, 1 | 0, 1 | met |
| (count on the same dies) | top.count | | -68, 76 | -44, 84 | -91, 27 | |
| function_samples | top.samples | at least 100 | 103 | 103 | 103 | met |
| zero_count | top.count_abs, no mismatch | at most 1 LSB | 1 | 1 | 1 | met |
| analog_power | top.analog_power_uw | at most 400 uW | 356.4 | | | met |
| unit_pair_sigma | pair.freq_diff_pct, sigma of 40 dies | at least 1% | 1.37 | 1.60 | 1.33 | met |
| unit_pair_sigma_max (project) | pair.freq_diff_pct, sigma of 40 dies | at most 2.4% | 1.37 | 1.60 | 1.33 | met |
| vco_offset_sigma_max (project) | pair.ring_offset_pct, sigma of 40 dies | at most 1.2% | 0.97 | 1.51 | 1.08 | missed at ss, pending |
| step_asymmetry (project) | pair.step_asymmetry, no mismatch | at most 0.1 | 0.040 | 0.013 | 0.059 | met |
| ring_frequency_min, _max (project) | pair.ring_mhz_min, _max | 80 to 125 MHz | 120.04 | 83.40 to 83.41 | 118.27 to 118.30 | met |
| systematic_offset | pair.offset_pct, no mismatch | at most 0.05% | 0.001 | 0.003 | 0.004 | met |
| lock_range (project) | lock.lock_range_pct, Adler estimate at one imposed point of 0.5% | at most 0.1% | 0.116 (0.523% apart alone, 0.510% together; former numerics) | | | missed on the former numerics; 0.052 on the checked ones (below the table) |
| headroom | headroom.margin_mv | at least 50 mV | | 135.2 | | met |
| stability | loop.phase_margin_deg | at least 60 deg | 68.5 | 71.1 | 72.5 | met |
| core_stability (drawn core, own configuration) | loop.phase_margin_deg, core fed by two unit-sized sources | at least 60 deg | 65.1 (extracted) | 65.1 to 68.6 over the three corners (extracted) | | met, DRC clean, LVS matched |
| startup | startup.settle_us | at most 10 us | 1.17 | 1.34 | 1.02 | met |
| model, logic and flow rows, power goal | | | | | | not built, pending |

On the checked numerics without mismatch (signoff sim, 2026-12-23, extracted core): the pair bench gave 120.64 and 120.65 MHz at tt, 83.22 and 83.21 MHz at ss and 118.86 MHz at ff, offset_pct 0.0041, 0.0008 and 0.0073%, step_asymmetry 0.039, 0.013 and 0.061; the whole circuit at tt counted 0 against a beat of 0 over 103 samples at 355.9 uW; the lock bench's point of 0.5% ran the rings 0.527% apart alone and 0.525% together, an Adler estimate of 0.052% (met), with 0.074%, 0.065% and 0.090% at 0.1, 0.2 and 1% (lock range record). The pull of the sample clock on a free ring is 0.10 to 0.20% wide (pull record, pending). In the stopped CI of 16ff301 the first 18 pair dies at tt gave freq_diff_pct from -2.09 to 2.71% and ring_offset_pct from -1.25 to 3.34%.

No bench runs with device bypass: at the checked step it moves a ring by 0.15 to 0.36% (numerics record). The pair rig holds the ring monitors as their loads on the ring nodes, which agree with the whole monitors within 0.0004% (pair bench equivalence record). The corner-crossing record, the pair bench equivalence record and the CPU time record in doc/ list further runs outside CI.

The VCO pair core is drawn in Magic, signed off on its own (DRC, LVS, load-loop margin on the extracted core), and its extraction is what the main configuration simulates (VCO pair core layout record, ring stage record).

![VCO pair core layout](doc/vcopair_layout.png)

## 3 Commands

The first command runs the whole circuit once at the typical corner without mismatch (transistors, sequencer in co-simulation, about an hour of CPU time on the checked numerics) and prints the sequencer's count beside the rings' own beat, then names the figures that are not built yet. The second runs the project's tests.

```
make top
make test
```

`make signoff` runs every row at every corner, as CI does. Longer runs outside CI, each with its record in doc/: `make numerics` (the transient numerics check), `make pull` (the sample clock's pull on a free ring), `make lock-sweep`, `make pair-equivalence` (reduced against full arrays, and the monitor loads against the whole monitors), `make top-equivalence` (reduced against full arrays in the whole circuit), `make lock-paths` (the lock point without the supply rails and without the sample clock), and `make corner-crossings`.

## 4 Tools

The project needs ngspice 45 (with KLU and XSPICE d_cosim), xschem 3.4 for the leaf-cell netlists, Magic and netgen for the drawn core, Icarus Verilog 13, Yosys with read_slang, Python 3 with numpy and pytest, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of rows, cells and faults not yet met or not yet built, which CI prints.

## 5 Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells as schematics and symbols |
| spice/ | leaf-cell netlists written by xschem, the sampler, and the array and analog top generated by tools/ |
| rtl/ | sequencer and its co-simulation wrapper |
| benches/ | ngspice decks and the pair and whole-circuit command benches |
| crossings/ | once-only corner-crossing runs (make corner-crossings) |
| layout/ | Magic script of the VCO pair core (make layout) |
| python/ | waveform measurement used by the benches |
| tests/ | tests of the measurement code and the sequencer, test cases and planted faults |
| signoff/ | sign-off configuration, the copied limits, the pending list |
| doc/ | design review, design notes and failure notes |
