* ----------------------------------------------------------------------------
* noriq_saff.spice  StrongARM sense-amplifier flip-flop
* ----------------------------------------------------------------------------

.subckt noriq_saff CLK INP INN Q VDD VSS

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
* L 0.3 on the pair: the kit's short nfet has its highest threshold at L 0.15,
* and at ss, -40 C the pair sits near 0.8 V, so the longer gate carries more current
XMTAIL TAIL CLK VSS  VSS sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 $ about twice one input device, so the pair sets the current
XMINP  DP   INP TAIL VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 fF of gate on the ring node
XMINN  DN   INN TAIL VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.30 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMINP

* kickback cancellation
* The pair's channels form when CLK rises and pull charge from the ring node,
* which has a few fF against the 1 pF on VMID, so the threshold would rise by
* over 12 mV. Each input carries a dummy whose channel vanishes on the same
* edge and returns most of that charge. The match holds for a 10 kohm ring
* node only, and a stiffer or softer node moves the threshold again.
XMKP   CLK  INP CLK  VSS sky130_fd_pr__nfet_01v8 W=0.70 L=0.45 nf=1 ad=0.2030 as=0.2030 pd=1.98 ps=1.98 $ W 0.7 L 0.45: under 5 mV of offset at every corner
XMKN   CLK  INN CLK  VSS sky130_fd_pr__nfet_01v8 W=0.70 L=0.45 nf=1 ad=0.2030 as=0.2030 pd=1.98 ps=1.98 $ matches XMKP

* cross-coupled pair
XMNS   SN   RN  DP   VSS sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 nf=1 ad=0.1740 as=0.1740 pd=1.78 ps=1.78 $ below the pair's width for small latch nodes
XMNR   RN   SN  DN   VSS sky130_fd_pr__nfet_01v8 W=0.60 L=0.15 nf=1 ad=0.1740 as=0.1740 pd=1.78 ps=1.78 $ matches XMNS
XMPS   SN   RN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.60 L=0.15 nf=1 ad=0.1740 as=0.1740 pd=1.78 ps=1.78 $ holds the losing side high through CLK high
XMPR   RN   SN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.60 L=0.15 nf=1 ad=0.1740 as=0.1740 pd=1.78 ps=1.78 $ matches XMPS

* precharge
XMCS   SN   CLK VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 25 ns of precharge time
XMCR   RN   CLK VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP   DP   CLK VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last decision from DP
XMCN   DN   CLK VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last decision from DN

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------

* Q side, set by SN low
XMQP1  Q    SN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a light load on SN; drives one flip-flop input
XMQP2  Q    QN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMQP1
XMQN1  Q    QN  SQ   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMQN2  SQ   SN  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMQN1

* QN side, reset by RN low
XMRP1  QN   RN  VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of the Q side so SN and RN see equal loads
XMRP2  QN   Q   VDD  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMRP1
XMRN1  QN   Q   SR   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMQN1
XMRN2  SR   RN  VSS  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMQN2

.ends noriq_saff
