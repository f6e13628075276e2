* ----------------------------------------------------------------------------
* noriq_sampler.spice  Ten SAFF, two ring monitors and the clock buffer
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
* Sense-amplifier flip-flops
* ----------------------------------------------------------------------------

* ring A
XSA0 CLKS PA0 VMID QA0 VDD VSS noriq_saff
XSA1 CLKS PA1 VMID QA1 VDD VSS noriq_saff
XSA2 CLKS PA2 VMID QA2 VDD VSS noriq_saff
XSA3 CLKS PA3 VMID QA3 VDD VSS noriq_saff
XSA4 CLKS PA4 VMID QA4 VDD VSS noriq_saff

* ring B
XSB0 CLKS PB0 VMID QB0 VDD VSS noriq_saff
XSB1 CLKS PB1 VMID QB1 VDD VSS noriq_saff
XSB2 CLKS PB2 VMID QB2 VDD VSS noriq_saff
XSB3 CLKS PB3 VMID QB3 VDD VSS noriq_saff
XSB4 CLKS PB4 VMID QB4 VDD VSS noriq_saff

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
