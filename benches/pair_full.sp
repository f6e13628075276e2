* Noriq VCO pair frequencies and off-unit leakage, pair 0 on full arrays

* ----------------------------------------------------------------------------
* pair_full.sp  Pair bench on both 128-unit arrays, no mismatch
* ----------------------------------------------------------------------------

.include $ROOT/spice/noriq_array.spice
.include $ROOT/spice/noriq_sampler.spice
.include $ROOT/spice/noriq_analog.spice
.include $ROOT/benches/select.inc
.include $ROOT/benches/common.inc

* supply on from the start, RUN released at 20 ns
.param vstart = {vdd}
.param tramp  = 1n
.param trun   = 20n

.control
set num_threads=1
option klu
option bypass=1
alter vsel0 dc = 0

* ----------------------------------------------------------------------------
* Leakage of the deselected units
* ----------------------------------------------------------------------------

* The braces end the index inside the device name, which ngspice would
* otherwise read as part of the variable name.
* The rings are stopped at the operating point, and IA and IB sit where they
* run, so the cascode drain currents are those of normal operation.
op
let unit_a = @m.xdut.xaa.xu0.xmc.msky130_fd_pr__nfet_01v8[id]
let unit_b = @m.xdut.xab.xu0.xmc.msky130_fd_pr__nfet_01v8[id]
let leak_a = 0
let leak_b = 0
let k = 1
while k < 128
  set cascode_a = @m.xdut.xaa.xu{$&k}.xmc.msky130_fd_pr__nfet_01v8[id]
  set cascode_b = @m.xdut.xab.xu{$&k}.xmc.msky130_fd_pr__nfet_01v8[id]
  let leak_a = leak_a + $cascode_a
  let leak_b = leak_b + $cascode_b
  let k = k + 1
end
let leak_a_pct = 100*leak_a/unit_a
let leak_b_pct = 100*leak_b/unit_b
let leakage_pct = leak_a_pct
if leak_b_pct > leak_a_pct
  let leakage_pct = leak_b_pct
end
let unit_ua = 1e6*unit_a
echo "unit_current_ua = $&unit_ua"
echo "leakage_pct = $&leakage_pct"

* ----------------------------------------------------------------------------
* Ring frequencies
* ----------------------------------------------------------------------------


* The transient must start from its own operating point, as in the reduced
* bench, because the rings under the sampler's kickback can settle at a
* frequency that depends on the starting state. The reset also undoes the
* select, so it is applied again.
reset
alter vsel0 dc = 0
save v(xdut.pa0) v(xdut.pb0) v(vdd)
tran 200p 1.1u 0 200p

* same window and checks as the reduced pair bench
let half = v(vdd)[0]/2
let ta1 = 0
let ta2 = 0
let tb1 = 0
let tb2 = 0
meas tran ta1 when v(xdut.pa0)=half rise=1 td=150n
meas tran ta2 when v(xdut.pa0)=half rise=61 td=150n
meas tran tb1 when v(xdut.pb0)=half rise=1 td=150n
meas tran tb2 when v(xdut.pb0)=half rise=61 td=150n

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
  echo "pair_full: a ring edge was not found, no figures printed"
end
rusage totalcputime
.endc
.end
