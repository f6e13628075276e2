* Noriq sampler: SAFF decision, kickback and ring monitor division

* ----------------------------------------------------------------------------
* sampler.sp  SAFF decision time, kickback and monitor division
* ----------------------------------------------------------------------------

.include $ROOT/spice/noriq_sampler.spice

* supplies and VMID
* The bias supplies VMID, and the sampler has its own supply for its power.
VDD  VDD  0 {vdd}
VDDS VDDS 0 {vdd}
IREF VDD IREF 10u
RREF VDD IREF 1meg
XB IREF VBN VBNC VMID VDD 0 noriq_bias

* clock
VCLK CLKD 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
RCLK CLKD CLK 500

* test inputs, 5 mV above and below VMID on alternate clock edges
* The inputs ride on VMID, so its own drift and kickback are common to both.
EA0 PA0E 0 VMID 0 1
VA0 PA0S PA0E pulse(-5m 5m 0 100p 100p 49.8n 100n)
EB0 PB0E 0 VMID 0 1
VB0 PB0S PB0E pulse(5m -5m 0 100p 100p 49.8n 100n)

* ring nodes, 100 MHz with 1 ns edges
* Node k lags node k-1 by one 1 ns step and is inverted. Ring B runs 3 ns
* behind ring A, so the two codes differ.
VA1 PA1S 0 pulse(0 {vdd} 6.5n 1n 1n 4n 10n)
VA2 PA2S 0 pulse(0 {vdd} 2.5n 1n 1n 4n 10n)
VA3 PA3S 0 pulse(0 {vdd} 8.5n 1n 1n 4n 10n)
VA4 PA4S 0 pulse(0 {vdd} 4.5n 1n 1n 4n 10n)
VB1 PB1S 0 pulse(0 {vdd} 9.5n 1n 1n 4n 10n)
VB2 PB2S 0 pulse(0 {vdd} 5.5n 1n 1n 4n 10n)
VB3 PB3S 0 pulse(0 {vdd} 1.5n 1n 1n 4n 10n)
VB4 PB4S 0 pulse(0 {vdd} 7.5n 1n 1n 4n 10n)

* ring node impedance
* 10 kohm stands for a starved stage near its rails, and the 2 um MIM for the
* ring's own node capacitance.
RA0  PA0S PA0 10k
RA1  PA1S PA1 10k
RA2  PA2S PA2 10k
RA3  PA3S PA3 10k
RA4  PA4S PA4 10k
RB0  PB0S PB0 10k
RB1  PB1S PB1 10k
RB2  PB2S PB2 10k
RB3  PB3S PB3 10k
RB4  PB4S PB4 10k
XCA0 PA0 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA1 PA1 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA2 PA2 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA3 PA3 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCA4 PA4 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB0 PB0 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB1 PB1 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB2 PB2 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB3 PB3 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCB4 PB4 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* flip-flop inputs of the sequencer
.subckt gate_load IN VDD VSS
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends gate_load
XLQA0 QA0 VDDS 0 gate_load
XLQA1 QA1 VDDS 0 gate_load
XLQA2 QA2 VDDS 0 gate_load
XLQA3 QA3 VDDS 0 gate_load
XLQA4 QA4 VDDS 0 gate_load
XLQB0 QB0 VDDS 0 gate_load
XLQB1 QB1 VDDS 0 gate_load
XLQB2 QB2 VDDS 0 gate_load
XLQB3 QB3 VDDS 0 gate_load
XLQB4 QB4 VDDS 0 gate_load
XLMA0 MA0 VDDS 0 gate_load
XLMA1 MA1 VDDS 0 gate_load
XLMA2 MA2 VDDS 0 gate_load
XLMA3 MA3 VDDS 0 gate_load
XLMB0 MB0 VDDS 0 gate_load
XLMB1 MB1 VDDS 0 gate_load
XLMB2 MB2 VDDS 0 gate_load
XLMB3 MB3 VDDS 0 gate_load

* sampler
XDUT CLK VMID PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4
+ QA0 QA1 QA2 QA3 QA4 QB0 QB1 QB2 QB3 QB4
+ MA0 MA1 MA2 MA3 MB0 MB1 MB2 MB3 VDDS 0 noriq_sampler

* monitor A from a state outside its count (M = 0100)
.ic v(xdut.xma.b0) = {vdd}
.ic v(xdut.xma.b1) = 0
.ic v(xdut.xma.b2) = {vdd}
.ic v(xdut.xma.b3) = {vdd}

.control
set num_threads=1
option klu bypass=1
save v(clk) v(xdut.clks) v(vmid) v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pb0) v(pb1) v(pb2) v(pb3) v(pb4)
+ v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4)
+ v(ma0) v(ma1) v(ma2) v(ma3) v(mb0) v(mb1) v(mb2) v(mb3) i(vdds) v(vdd)
tran 20p 260n 0 20p
let h = v(vdd)[0]/2

* decision time from CLK, 5 mV above VMID (QA0 at edge 3, QB0 at edge 4)
meas tran ta_above trig v(clk) val=h rise=1 td=120n targ v(qa0) val=h rise=1 td=120n
meas tran tb_above trig v(clk) val=h rise=1 td=170n targ v(qb0) val=h rise=1 td=170n
meas tran ta_below trig v(clk) val=h rise=1 td=170n targ v(qa0) val=h fall=1 td=170n
meas tran tb_below trig v(clk) val=h rise=1 td=120n targ v(qb0) val=h fall=1 td=120n
let above = 1e9*ta_above
if tb_above > ta_above
  let above = 1e9*tb_above
end
let below = 1e9*ta_below
if tb_below > ta_below
  let below = 1e9*tb_below
end

* clock buffer delay
meas tran tbuf trig v(clk) val=h rise=3 targ v(xdut.clks) val=h rise=3
let buffer = 1e9*tbuf

* every decision of edges 1 to 5
* The test inputs are taken just before the CLK edge and the ring nodes at the
* CLKS edge. A ring node within 0.2 V of VMID there is mid-edge and is skipped.
let errors = 0
let checked = 0
let n = 1
while n <= 5
  meas tran tk when v(xdut.clks)=h rise=$&n
  let tq = tk + 20n
  let tpre = tk - 0.5n
  meas tran vm find v(vmid) at=$&tpre
  foreach ring a b
    foreach k 0 1 2 3 4
      if $k = 0
        meas tran vin find v(p$ring$k) at=$&tpre
      else
        meas tran vin find v(p$ring$k) at=$&tk
      end
      meas tran vq find v(q$ring$k) at=$&tq
      if abs(vin - vm) gt 0.2 or $k = 0
        let checked = checked + 1
        if (vin gt vm) ne (vq gt h)
          let errors = errors + 1
        end
      end
    end
  end
  let n = n + 1
end

* kickback on a test input at edge 3
meas tran tc3 when v(xdut.clks)=h rise=3
let tpre = tc3 - 0.5n
let tend = tc3 + 2n
meas tran vpre find v(pa0) at=$&tpre
meas tran vlow min v(pa0) from=$&tc3 to=$&tend
let kick = 1e3*(vpre - vlow)

* monitor periods against the ring node, after 60 ns
meas tran ma_1 when v(ma0)=h rise=1 td=60n
meas tran ma_2 when v(ma0)=h rise=2 td=60n
meas tran mb_1 when v(mb0)=h rise=1 td=60n
meas tran mb_2 when v(mb0)=h rise=2 td=60n
meas tran ra_1 when v(pa2)=h rise=1 td=60n
meas tran ra_2 when v(pa2)=h rise=9 td=60n
meas tran rb_1 when v(pb2)=h rise=1 td=60n
meas tran rb_2 when v(pb2)=h rise=9 td=60n
let ratio_a = 8*(ma_2 - ma_1)/(ra_2 - ra_1)
let ratio_b = 8*(mb_2 - mb_1)/(rb_2 - rb_1)

* monitor codes outside the count, sampled mid-period from 60 ns
let invalid = 0
let ts = 68n
while ts < 260n
  meas tran m0 find v(ma0) at=$&ts
  meas tran m1 find v(ma1) at=$&ts
  meas tran m2 find v(ma2) at=$&ts
  meas tran m3 find v(ma3) at=$&ts
  let steps = abs((m0 gt h) - (m1 gt h)) + abs((m1 gt h) - (m2 gt h)) + abs((m2 gt h) - (m3 gt h))
  if steps > 1
    let invalid = invalid + 1
  end
  meas tran m0 find v(mb0) at=$&ts
  meas tran m1 find v(mb1) at=$&ts
  meas tran m2 find v(mb2) at=$&ts
  meas tran m3 find v(mb3) at=$&ts
  let steps = abs((m0 gt h) - (m1 gt h)) + abs((m1 gt h) - (m2 gt h)) + abs((m2 gt h) - (m3 gt h))
  if steps > 1
    let invalid = invalid + 1
  end
  let ts = ts + 10n
end

* sampler power, 60 to 260 ns
meas tran idds avg i(vdds) from=60n to=260n
let power = -1e6*idds*v(vdd)[0]

echo "saff_tcq_above_ns = $&above"
echo "saff_tcq_below_ns = $&below"
echo "saff_errors = $&errors"
echo "saff_checked = $&checked"
echo "saff_kick_mv = $&kick"
echo "clock_buffer_ns = $&buffer"
echo "monitor_ratio_a = $&ratio_a"
echo "monitor_ratio_b = $&ratio_b"
echo "monitor_invalid = $&invalid"
echo "sampler_power_uw = $&power"
.endc
.end
