* ----------------------------------------------------------------------------
* noriq_saff.spice  StrongARM sense-amplifier flip-flop
* ----------------------------------------------------------------------------

.subckt noriq_saff CLK INP INN Q VDD VSS

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------

* tail and input pair
XMTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.00 ad=0.2900 as=0.2900 pd=2.58 ps=2.58 nf=1 $ about twice one input device, so the pair sets the current
XMINP  DP   INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ small gate on the ring node keeps load and kickback low
XMINN  DN   INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ matches XMINP

* cross-coupled pair
XMNS   SN   RN  DP   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ equal to the input pair for fast regeneration
XMNR   RN   SN  DN   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ matches XMNS
XMPS   SN   RN  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ holds the losing side high through CLK high
XMPR   RN   SN  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ matches XMPS

* precharge
XMCS   SN   CLK VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, 25 ns of precharge time
XMCR   RN   CLK VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum
XMCP   DP   CLK VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears the last decision from DP
XMCN   DN   CLK VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum, clears the last decision from DN

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------

* Q side, set by SN low
XMQP1  Q    SN  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ drives one flip-flop input of the logic
XMQP2  Q    QN  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ as XMQP1
XMQN1  Q    QN  SQ   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ series pair at the width of one pfet
XMQN2  SQ   SN  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ as XMQN1

* QN side, reset by RN low
XMRP1  QN   RN  VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ mirror of the Q side so SN and RN see equal loads
XMRP2  QN   Q   VDD  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ as XMRP1
XMRN1  QN   Q   SR   VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ as XMQN1
XMRN2  SR   RN  VSS  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1 $ as XMQN2

.ends noriq_saff
