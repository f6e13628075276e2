* Noriq VCO pair frequencies, pair 0 on reduced arrays

* ----------------------------------------------------------------------------
* pair.sp  Ring frequencies and their difference, pair 0 selected
* ----------------------------------------------------------------------------

.include $ROOT/benches/array_load.inc
.include $ROOT/spice/noriq_sampler.spice

* ----------------------------------------------------------------------------
* Supply, reference and bias
* ----------------------------------------------------------------------------

VDD  VDD  0 {vdd}
IREF VDD  IREF 10u
RREF VDD  IREF 1meg
XB   IREF VBN VBNC VMID VDD 0 noriq_bias

* ----------------------------------------------------------------------------
* Unit arrays, pair 0 selected
* ----------------------------------------------------------------------------

VSEL DSEL 0 0
RSEL DSEL SEL0 1k
VDES DDES 0 {vdd}
RDES DDES SELX 1k
XAA  IA VBN VBNC 0 SEL0 SELX noriq_array_load
XAB  IB VBN VBNC 0 SEL0 SELX noriq_array_load

* ----------------------------------------------------------------------------
* VCO pair and sampler
* ----------------------------------------------------------------------------

* RUN from a logic driver, released at 20 ns
VRUN RUND 0 pwl(0 0 20n 0 21n {vdd})
RRUN RUND RUN 1k

XV IA IA IB IB RUN VBN PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4 VDD 0 noriq_vcopair

* 20 MHz clock through 500 ohm with 1 ns edges
VCLK CLKD 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
RCLK CLKD CLK 500

XS CLK VMID PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4
+ QA0 QA1 QA2 QA3 QA4 QB0 QB1 QB2 QB3 QB4
+ MA0 MA1 MA2 MA3 MB0 MB1 MB2 MB3 VDD 0 noriq_sampler

* flip-flop inputs of the sequencer
CQA0 QA0 0 2f
CQA1 QA1 0 2f
CQA2 QA2 0 2f
CQA3 QA3 0 2f
CQA4 QA4 0 2f
CQB0 QB0 0 2f
CQB1 QB1 0 2f
CQB2 QB2 0 2f
CQB3 QB3 0 2f
CQB4 QB4 0 2f
CMA0 MA0 0 2f
CMA1 MA1 0 2f
CMA2 MA2 0 2f
CMA3 MA3 0 2f
CMB0 MB0 0 2f
CMB1 MB1 0 2f
CMB2 MB2 0 2f
CMB3 MB3 0 2f

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
option klu
option bypass=1
save v(pa0) v(pb0) v(vdd)
tran 200p 1.1u 0 200p

* 60 periods of each ring from the same instant, after the load loops settle.
* The window spans several beats of the ring against the sampler clock, whose
* kickback moves single periods by about 1%.
let half = v(vdd)[0]/2
let ta1 = 0
let ta2 = 0
let tb1 = 0
let tb2 = 0
meas tran ta1 when v(pa0)=half rise=1 td=150n
meas tran ta2 when v(pa0)=half rise=61 td=150n
meas tran tb1 when v(pb0)=half rise=1 td=150n
meas tran tb2 when v(pb0)=half rise=61 td=150n

* figures only from measures that all landed
if ta1 > 150n & tb1 > 150n & ta2 > ta1 & tb2 > tb1
  let fa = 60/(ta2 - ta1)
  let fb = 60/(tb2 - tb1)
  let fa_mhz = fa/1e6
  let fb_mhz = fb/1e6
  let diff = 200*(fa - fb)/(fa + fb)
  let offset = abs(diff)
  echo "fa_mhz = $&fa_mhz"
  echo "fb_mhz = $&fb_mhz"
  echo "freq_diff_pct = $&diff"
  echo "offset_pct = $&offset"
else
  echo "pair: a ring edge was not found, no figures printed"
end
.endc
.end
