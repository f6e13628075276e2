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

* reference with compliance
* The shared ideal IREF source is zeroed below and this one takes its place,
* beside the same 1 Mohm. An ideal source drives IREF to about 10 V while the
* supply is still low and nothing sinks it, whereas a PMOS mirror output
* saturates as its drain nears VDD, as this one does.
BREFC VDD IREF I = 10u*tanh((v(VDD) - v(IREF))/0.1)

.control
set num_threads=1
option klu

* no transient fallback, so a final point that fails stops the run
optran 1 1 1 0 10u 0
alter iref dc = 0
alter vsel0 dc = 0

* The clock is held low, because its edges would set the time step and no bias
* node follows them. The sampler still loads VMID.
alter @vclk[pulse] = [ 0 0 25n 1n 1n 24n 50n ]

* ramp
save v(vdd) v(iref) v(xdut.vbn) v(xdut.vbnc) v(xdut.ia) v(xdut.ib)
tran 1n 12u 0 5n
let rail = v(vdd)[length(time)-1]
set rail = "$&rail"

* final values from an operating point at the full supply
alter @vdd[pwl] = [ 0 $rail 1u $rail ]
op
let vbn_v = v(xdut.vbn)
let vbnc_v = v(xdut.vbnc)
let ia_v = v(xdut.ia)
let ib_v = v(xdut.ib)
set vbn_final = "$&vbn_v"
set vbnc_final = "$&vbnc_v"
set ia_final = "$&ia_v"
set ib_final = "$&ib_v"
echo "vbn_v = $vbn_final"
echo "vbnc_v = $vbnc_final"
echo "ia_v = $ia_final"
echo "ib_v = $ib_final"

* start-up leg, which must be off in operation
let startup_na = 1e9*@m.xdut.xb.xms.msky130_fd_pr__nfet_01v8[id]
let startup_vgs = v(iref) - v(xdut.vbnc)
echo "startup_leg_na = $&startup_na"
echo "startup_vgs_v = $&startup_vgs"

* last exit from the 1% band
setplot tran1
let vbn_error = abs(v(xdut.vbn)/$vbn_final - 1)
let vbnc_error = abs(v(xdut.vbnc)/$vbnc_final - 1)
let ia_error = abs(v(xdut.ia)/$ia_final - 1)
let ib_error = abs(v(xdut.ib)/$ib_final - 1)
meas tran t_vbn when vbn_error=0.01 cross=last
meas tran t_vbnc when vbnc_error=0.01 cross=last
meas tran t_ia when ia_error=0.01 cross=last
meas tran t_ib when ib_error=0.01 cross=last

* The run must end settled, or a last crossing would read as settling.
let end_error = vbn_error[length(time)-1]
if vbnc_error[length(time)-1] > end_error
  let end_error = vbnc_error[length(time)-1]
end
if ia_error[length(time)-1] > end_error
  let end_error = ia_error[length(time)-1]
end
if ib_error[length(time)-1] > end_error
  let end_error = ib_error[length(time)-1]
end
let end_error_pct = 100*end_error
echo "end_error_pct = $&end_error_pct"

* latest of the four, from the end of the ramp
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
if end_error < 0.002
  echo "settle_us = $&settle"
else
  echo "not settled at the end of the run"
end
.endc
.end
