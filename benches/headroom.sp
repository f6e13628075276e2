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
option klu

* The transient fallback of a failed operating point is switched off, so a
* point that does not converge stops the run instead of passing as settled.
optran 1 1 1 0 10u 0

* Counters and results live in variables, because each op opens a new plot,
* and the old plots are destroyed to keep the lookups fast.
set worst = 1e3
set worst_unit = 1e3
set worst_cascode = 1e3
set worst_pair = -1
set worst_device = none
set k = 0
while $k < 128
  alter vsel$k dc = 0
  op

  * unit Vds at MID, cascode Vds from MID to the load node
  let unit_a = v(xdut.xaa.xu{$k}.mid) - @m.xdut.xaa.xu{$k}.xms.msky130_fd_pr__nfet_01v8[vdsat]
  let unit_b = v(xdut.xab.xu{$k}.mid) - @m.xdut.xab.xu{$k}.xms.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_a = v(xdut.oa) - v(xdut.xaa.xu{$k}.mid) - @m.xdut.xaa.xu{$k}.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_b = v(xdut.ob) - v(xdut.xab.xu{$k}.mid) - @m.xdut.xab.xu{$k}.xmc.msky130_fd_pr__nfet_01v8[vdsat]

  * least of each kind and overall
  if unit_a < $worst_unit
    set worst_unit = "$&unit_a"
  end
  if unit_b < $worst_unit
    set worst_unit = "$&unit_b"
  end
  if cascode_a < $worst_cascode
    set worst_cascode = "$&cascode_a"
  end
  if cascode_b < $worst_cascode
    set worst_cascode = "$&cascode_b"
  end
  if unit_a < $worst
    set worst = "$&unit_a"
    set worst_pair = $k
    set worst_device = xaa.xu{$k}.xms
  end
  if unit_b < $worst
    set worst = "$&unit_b"
    set worst_pair = $k
    set worst_device = xab.xu{$k}.xms
  end
  if cascode_a < $worst
    set worst = "$&cascode_a"
    set worst_pair = $k
    set worst_device = xaa.xu{$k}.xmc
  end
  if cascode_b < $worst
    set worst = "$&cascode_b"
    set worst_pair = $k
    set worst_device = xab.xu{$k}.xmc
  end

  * bias point with pair 0 selected
  if $k = 0
    let vbn_v = v(xdut.vbn)
    let vbnc_v = v(xdut.vbnc)
    let vmid_v = v(xdut.vmid)
    let ia_v = v(xdut.ia)
    let ib_v = v(xdut.ib)
    let unit_ua = 1e6*@m.xdut.xaa.xu0.xms.msky130_fd_pr__nfet_01v8[id]
    let unit_gm_id = @m.xdut.xaa.xu0.xms.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xaa.xu0.xms.msky130_fd_pr__nfet_01v8[id]
    let unit_vds_v = v(xdut.xaa.xu0.mid)
    let unit_vdsat_v = @m.xdut.xaa.xu0.xms.msky130_fd_pr__nfet_01v8[vdsat]
    let cascode_vds_v = v(xdut.oa) - v(xdut.xaa.xu0.mid)
    let cascode_vdsat_v = @m.xdut.xaa.xu0.xmc.msky130_fd_pr__nfet_01v8[vdsat]
    let startup_vgs_v = v(xdut.vbn) - v(xdut.vbnc)
    let startup_vth_v = @m.xdut.xb.xms.msky130_fd_pr__nfet_01v8[vth]
    echo "vbn_v = $&vbn_v"
    echo "vbnc_v = $&vbnc_v"
    echo "vmid_v = $&vmid_v"
    echo "ia_v = $&ia_v"
    echo "ib_v = $&ib_v"
    echo "unit_ua = $&unit_ua"
    echo "unit_gm_id = $&unit_gm_id"
    echo "unit_vds_v = $&unit_vds_v"
    echo "unit_vdsat_v = $&unit_vdsat_v"
    echo "cascode_vds_v = $&cascode_vds_v"
    echo "cascode_vdsat_v = $&cascode_vdsat_v"
    echo "startup_vgs_v = $&startup_vgs_v"
    echo "startup_vth_v = $&startup_vth_v"
  end

  alter vsel$k dc = {vdd}
  let next = $k + 1
  set k = "$&next"
  destroy all
end

* results
let margin = 1000*$worst
let unit_margin = 1000*$worst_unit
let cascode_margin = 1000*$worst_cascode
echo "worst device xdut.$worst_device with pair $worst_pair selected"
echo "worst_pair = $worst_pair"
echo "unit_margin_mv = $&unit_margin"
echo "cascode_margin_mv = $&cascode_margin"
echo "margin_mv = $&margin"
.endc
.end
