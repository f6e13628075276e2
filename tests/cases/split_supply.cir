* two-branch cell and its parent, for the supply split
.subckt cell A OUT VDD VSS
XP1 OUT A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP2 VDD A STG0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
+ nf=1
XN1 OUT A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XC OUT VDD sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
.subckt parent A OUT VDD VSS
XU A OUT VDD VSS cell
XW A MID
+ VDD VSS cell
.ends
