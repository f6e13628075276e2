* ----------------------------------------------------------------------------
* vcopair_gates.spice  Ring B gate-line devices in a VCO pair
* ----------------------------------------------------------------------------

.subckt noriq_vcopair IA FA IB FB RUN VBN PA0 PA1 PA2 PA3 PA4 PB0 PB1 PB2 PB3 PB4 VDD VSS
X1 VDD vpb IB VDD sky130_fd_pr__pfet_01v8 w=12 l=6
X2 IB vpb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=6
X3 vnb vpb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=6
X4 VSS vnb vnb VSS sky130_fd_pr__nfet_01v8 w=6 l=6
X5 VDD vpb sbp0 VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X6 VDD vpb sbp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X7 VSS vnb sbn0 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1
X8 VSS vnb sbn1 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=1
X9 VDD vpa IA VDD sky130_fd_pr__pfet_01v8 w=12 l=6
X10 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
.ends
