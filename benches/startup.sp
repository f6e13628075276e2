* Noriq bias and load-loop start-up after a supply ramp

* ----------------------------------------------------------------------------
* startup.sp  Settling of VBN, VBNC, IA and IB after a 1 us supply ramp
* ----------------------------------------------------------------------------

.include $ROOT/spice/noriq_array.spice
.include $ROOT/spice/noriq_sampler.spice
.include $ROOT/spice/noriq_analog.spice
.include $ROOT/benches/select.inc
.include $ROOT/benches/common.inc

* supply from zero, pair 0 selected throughout, rings stopped
.param vstart = 0
.param tramp = 1u
.param trun = 1

.control
set num_threads=1
option klu
alter vsel0 dc = 0
tran 1n 16u 0 5n

* last exit from a 1% band around the final value
let vbn_error = abs(v(xdut.vbn)/v(xdut.vbn)[length(time)-1] - 1)
let vbnc_error = abs(v(xdut.vbnc)/v(xdut.vbnc)[length(time)-1] - 1)
let ia_error = abs(v(xdut.ia)/v(xdut.ia)[length(time)-1] - 1)
let ib_error = abs(v(xdut.ib)/v(xdut.ib)[length(time)-1] - 1)
meas tran t_vbn when vbn_error=0.01 cross=last
meas tran t_vbnc when vbnc_error=0.01 cross=last
meas tran t_ia when ia_error=0.01 cross=last
meas tran t_ib when ib_error=0.01 cross=last
let last = t_vbn
if t_vbnc > last
  let last = t_vbnc
end
if t_ia > last
  let last = t_ia
end
if t_ib > last
  let last = t_ib
end
let settle = (last - 1u)*1e6
let final_vbn = v(xdut.vbn)[length(time)-1]
let final_vbnc = v(xdut.vbnc)[length(time)-1]
let final_ia = v(xdut.ia)[length(time)-1]
echo "final_vbn_v = $&final_vbn"
echo "final_vbnc_v = $&final_vbnc"
echo "final_ia_v = $&final_ia"
echo "settle_us = $&settle"
.endc
.end
