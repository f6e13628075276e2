* ----------------------------------------------------------------------------
* noriq_sampler.spice  Ring-node buffers, ten SAFF, two ring monitors and the clock buffer
* ----------------------------------------------------------------------------

.subckt noriq_sampler CLK VMID PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4
+ QA0 QA1 QA2 QA3 QA4 QB0 QB1 QB2 QB3 QB4
+ MA0 MA1 MA2 MA3 MB0 MB1 MB2 MB3 VDD VSS

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------

* two stages at a fanout near 5 each, into about 60 fF of SAFF clock and wire
XMCP1 CLKB CLK  VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair on the CLK pin
XMCN1 CLKB CLK  VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCP2 CLKS CLKB VDD VDD sky130_fd_pr__pfet_01v8 W=4.00 L=0.15 nf=1 ad=1.1600 as=1.1600 pd=8.58 ps=8.58 $ a sharp CLKS edge, so each SAFF kickback dummy acts with its pair
XMCN2 CLKS CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=2.00 L=0.15 nf=1 ad=0.5800 as=0.5800 pd=4.58 ps=4.58 $ half the pfet

* ----------------------------------------------------------------------------
* Ring-node buffers
* ----------------------------------------------------------------------------

* One inverter between each ring node and its SAFF, so that the SAFF's channel
* charge, kicked at every clock edge, lands on a driven node and reaches the
* ring only through the inverter's gate-drain overlap; on the bare node it held
* a ring near a clock harmonic over 0.10 to 0.20% of its current. The SAFF
* compares the inverted node with VMID, so it decides where the node crosses
* the inverter's trip point: with the minimum nfet and a pfet W 1.10 it trips
* at 0.898, 0.783 and 0.999 V at tt, ss and ff against VMID's 0.897, 0.785 and
* 1.009 V (DC sweep on the sign-off corner models). Beside it a like pair with
* source and drain on its own rail loads the node as a second inverter would,
* without its crowbar current, so the node carries about the load of the SAFF
* input that it replaces and the ring stays in its window (an inverter with
* pfet W 0.84 and no load ran it 7% faster, past 125 MHz).

* ring A
XBPA0 BA0 PA0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNA0 BA0 PA0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPA0 VDD PA0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNA0 VSS PA0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPA1 BA1 PA1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNA1 BA1 PA1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPA1 VDD PA1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNA1 VSS PA1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPA2 BA2 PA2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNA2 BA2 PA2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPA2 VDD PA2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNA2 VSS PA2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPA3 BA3 PA3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNA3 BA3 PA3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPA3 VDD PA3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNA3 VSS PA3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPA4 BA4 PA4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNA4 BA4 PA4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPA4 VDD PA4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNA4 VSS PA4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet

* ring B
XBPB0 BB0 PB0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNB0 BB0 PB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPB0 VDD PB0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNB0 VSS PB0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPB1 BB1 PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNB1 BB1 PB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPB1 VDD PB1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNB1 VSS PB1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPB2 BB2 PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNB2 BB2 PB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPB2 VDD PB2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNB2 VSS PB2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPB3 BB3 PB3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNB3 BB3 PB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPB3 VDD PB3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNB3 VSS PB3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet
XBPB4 BB4 PB4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ 2.6 times the nfet: trip near VMID at the three corners
XBNB4 BB4 PB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, least crowbar current
XLPB4 VDD PB4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.10 L=0.15 nf=1 ad=0.3190 as=0.3190 pd=2.78 ps=2.78 $ gate load, as the inverter's pfet
XLNB4 VSS PB4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate load, as the inverter's nfet

* ----------------------------------------------------------------------------
* Sense-amplifier flip-flops
* ----------------------------------------------------------------------------

* ring A: reference on INP and the inverted node on INN, so Q is high
* while the ring node is high, as on the unbuffered node
XSA0 CLKS VMID BA0 QA0 VDD VSS noriq_saff
XSA1 CLKS VMID BA1 QA1 VDD VSS noriq_saff
XSA2 CLKS VMID BA2 QA2 VDD VSS noriq_saff
XSA3 CLKS VMID BA3 QA3 VDD VSS noriq_saff
XSA4 CLKS VMID BA4 QA4 VDD VSS noriq_saff

* ring B
XSB0 CLKS VMID BB0 QB0 VDD VSS noriq_saff
XSB1 CLKS VMID BB1 QB1 VDD VSS noriq_saff
XSB2 CLKS VMID BB2 QB2 VDD VSS noriq_saff
XSB3 CLKS VMID BB3 QB3 VDD VSS noriq_saff
XSB4 CLKS VMID BB4 QB4 VDD VSS noriq_saff

* ----------------------------------------------------------------------------
* Ring monitors
* ----------------------------------------------------------------------------

* each monitor's dummy input sits on the same node of the other ring
XMA PA2 PB2 MA0 MA1 MA2 MA3 VDD VSS noriq_monitor
XMB PB2 PA2 MB0 MB1 MB2 MB3 VDD VSS noriq_monitor

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* CLKS and VMID each run past all ten SAFF, about 150 um of metal
XCWS CLKS VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XCWM VMID VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.ends noriq_sampler
