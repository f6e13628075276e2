* Noriq headroom of every unit source and cascode

* ----------------------------------------------------------------------------
* headroom.sp  Least Vds - Vdsat of all units, each pair selected
* ----------------------------------------------------------------------------

.include $ROOT/spice/noriq_array.spice
.include $ROOT/spice/noriq_sampler.spice
.include $ROOT/spice/noriq_analog.spice
.include $ROOT/benches/select.inc
.include $ROOT/benches/common.inc

* rings held stopped
.param vstart = {vdd}
.param tramp = 1n
.param trun = 1

.control
set num_threads=1
alter vclk dc = 0
op
let rail = v(vdd)
let worst = rail

* every pair in turn
let k = 0
while k < 128
  alter vsel$&k dc = 0
  op
  let ua = v(xdut.xaa.xu$&k.mid) - @m.xdut.xaa.xu$&k.xms.msky130_fd_pr__nfet_01v8[vdsat]
  let ub = v(xdut.xab.xu$&k.mid) - @m.xdut.xab.xu$&k.xms.msky130_fd_pr__nfet_01v8[vdsat]
  let ca = v(xdut.ia) - v(xdut.xaa.xu$&k.mid) - @m.xdut.xaa.xu$&k.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  let cb = v(xdut.ib) - v(xdut.xab.xu$&k.mid) - @m.xdut.xab.xu$&k.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  let least = ua
  if ub < least
    let least = ub
  end
  if ca < least
    let least = ca
  end
  if cb < least
    let least = cb
  end
  if least < worst
    let worst = least
    let wk = k
  end
  alter vsel$&k dc = $&rail
  let k = k + 1
end

let margin = 1000*worst
echo "worst_pair = $&wk"
echo "margin_mv = $&margin"
.endc
.end
