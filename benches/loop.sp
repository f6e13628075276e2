* Noriq load-loop phase margin, both rings, unit 0 selected

* ----------------------------------------------------------------------------
* loop.sp  Phase margin of both level-shifted load loops
* ----------------------------------------------------------------------------

.include $ROOT/spice/noriq_array.spice

* supply and reference
VDD VDD 0 {vdd}
IREF VDD IREF 10u
RREF VDD IREF 1meg
XB IREF VBN VBNC VMID VDD 0 noriq_bias

* arrays, pair 0 selected
VSEL0 SEL0 0 0
VSELX SELX 0 {vdd}
XAA OA VBN VBNC 0 SEL0 SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX noriq_array
XAB OB VBN VBNC 0 SEL0 SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX
+ SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX SELX noriq_array

* crossing held straight
VSTR STR 0 {vdd}
VCRS CRS 0 0
XC OA OB IA IB STR STR CRS CRS VDD 0 noriq_cross

* loop breaks
* The series source and the injected current at each break give the loop gain by
* double injection, which holds whatever the impedances on either side.
VBA FA IA dc 0 ac 0
IBA 0 IA dc 0 ac 0
VBB FB IB dc 0 ac 0
IBB 0 IB dc 0 ac 0

* rings held stopped for the operating point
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
let dca = maga[0]
let dcb = magb[0]
echo "loop_gain_a = $&dca"
echo "loop_gain_b = $&dcb"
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
