* ----------------------------------------------------------------------------
* array_load.inc  One selectable unit with 127 units lumped as load
* ----------------------------------------------------------------------------

.subckt noriq_array_load OUT VBN VBNC VSS SELN SELX

* selected unit
XU OUT SELN VBN VBNC VSS noriq_unit

* deselected units
* The other 127 units of the array as one kit device each, with m for their
* drain, gate and junction loads and leakage, and mult so that the single
* mismatch draw is the mean of 127 units.
XMS MIDX VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=2    nf=1 m=127 mult=127
+ ad=0.58   as=0.58   pd=4.58 ps=4.58
XMC OUT  CGX  MIDX VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  nf=1 m=127 mult=127
+ ad=0.58   as=0.58   pd=4.58 ps=4.58
XMP CGX  SELX VBNC VBNC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 m=127 mult=127
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN CGX  SELX VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=127 mult=127
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads, as in the full array
XCWO OUT  VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCWN VBN  VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4
XCWC VBNC VSS sky130_fd_pr__cap_mim_m3_1 W=4.4 L=4.4

.ends noriq_array_load
