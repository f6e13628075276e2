* ----------------------------------------------------------------------------
* noriq_unit.spice  Cascoded NMOS unit source, selected by its cascode
* ----------------------------------------------------------------------------

.subckt noriq_unit OUT SELN VBN VBNC VSS

* source and cascode
* W 2 L 2: sigma_Vt 1.64 mV with the small-geometry factor, gm/Id near 8 at 12 uA
XMS MID VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2 L 0.5: short for a small drain load on OUT, long enough to hold MID
XMC OUT CG MID VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate switch
* An inverter on the VBNC rail puts VBNC or VSS on the cascode gate, so no switch
* carries the unit current. Its well sits at VBNC, since a well at VDD would hold
* the PMOS off with only VBNC of gate drive.
XMP CG SELN VBNC VBNC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN CG SELN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends noriq_unit
