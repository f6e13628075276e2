* Noriq VCO pair frequency difference, pair 0 selected

* ----------------------------------------------------------------------------
* pair.sp  Signed and absolute frequency difference of the rings
* ----------------------------------------------------------------------------

.include $ROOT/spice/noriq_array.spice
.include $ROOT/spice/noriq_sampler.spice
.include $ROOT/spice/noriq_analog.spice
.include $ROOT/benches/select.inc
.include $ROOT/benches/common.inc

* pair 0 selected from the start, RUN released at 100 ns
.param vstart = {vdd}
.param tramp = 1n
.param trun = 100n

.control
set num_threads=1
option klu
alter vsel0 dc = 0
tran 20p 560n 0 20p

* frequencies over 26 periods from the fourth rising edge
let half = v(vdd)[0]/2
meas tran ta1 when v(xdut.pa0)=half rise=4
meas tran ta2 when v(xdut.pa0)=half rise=30
meas tran tb1 when v(xdut.pb0)=half rise=4
meas tran tb2 when v(xdut.pb0)=half rise=30
let fa = 26/(ta2 - ta1)
let fb = 26/(tb2 - tb1)
let diff = 200*(fa - fb)/(fa + fb)
let offset = abs(diff)
let fa_mhz = fa/1e6
let fb_mhz = fb/1e6
echo "fa_mhz = $&fa_mhz"
echo "fb_mhz = $&fb_mhz"
echo "freq_diff_pct = $&diff"
echo "offset_pct = $&offset"
.endc
.end
