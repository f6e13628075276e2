* Noriq VCO pair load-loop phase margin, drawn core alone

* ----------------------------------------------------------------------------
* core_loop.sp  Load-loop phase margin of the VCO pair core by itself
* ----------------------------------------------------------------------------

* supply and reference, 10 uA from 1 Mohm into a diode sized as the bias's
* reference device, so that each unit-sized source below sinks about 12 uA
VDD  VDD 0 {vdd}
IREF VDD VBN 10u
RREF VDD VBN 1meg
XMR  VBN VBN 0 0 sky130_fd_pr__nfet_01v8 W=1.67 L=2 nf=1 ad=0.4843 as=0.4843 pd=3.92 ps=3.92

* selected unit of each array as its source device alone, since the bench
* holds only drawn cells and kit devices
XUA IA VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB IB VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop breaks
* The series source and the injected current at each break give the loop gain by
* double injection, which holds whatever the impedances on either side.
VBA FA IA dc 0 ac 0
IBA 0 IA dc 0 ac 0
VBB FB IB dc 0 ac 0
IBB 0 IB dc 0 ac 0

* rings held stopped, sampler inputs as fixed loads
VRUN RUN 0 0
XV IA FA IB FB RUN VBN PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4 VDD 0 noriq_vcopair
CPA0 PA0 0 2f
CPA1 PA1 0 2f
CPA2 PA2 0 2f
CPA3 PA3 0 2f
CPA4 PA4 0 2f
CPB0 PB0 0 2f
CPB1 PB1 0 2f
CPB2 PB2 0 2f
CPB3 PB3 0 2f
CPB4 PB4 0 2f

.control
set num_threads=1

* voltage injection
alter VBA ac = 1
alter VBB ac = 1
ac dec 40 1k 10g
let tva = -v(ia)/v(fa)
let tvb = -v(ib)/v(fb)

* current injection
alter VBA ac = 0
alter VBB ac = 0
alter IBA ac = 1
alter IBB ac = 1
ac dec 40 1k 10g
let tia = -(1 + i(vba))/i(vba)
let tib = -(1 + i(vbb))/i(vbb)

* loop gain and margins
let ta = (ac1.tva*tia - 1)/(ac1.tva + tia + 2)
let tb = (ac1.tvb*tib - 1)/(ac1.tvb + tib + 2)
let maga = abs(ta)
let magb = abs(tb)
let pha = 180/pi*cph(ta)
let phb = 180/pi*cph(tb)
meas ac fca when maga=1 fall=1
meas ac fcb when magb=1 fall=1
meas ac pca find pha at=fca
meas ac pcb find phb at=fcb
let pma = 180 + pca
let pmb = 180 + pcb
echo "crossover_a_hz = $&fca"
echo "crossover_b_hz = $&fcb"
echo "margin_a_deg = $&pma"
echo "margin_b_deg = $&pmb"
let worst = pma
if pmb < pma
  let worst = pmb
end
echo "phase_margin_deg = $&worst"
.endc
.end
