* ----------------------------------------------------------------------------
* noriq_bias.spice  High-swing cascode bias, start-up and VMID
* ----------------------------------------------------------------------------

.subckt noriq_bias IREF VBN VBNC VMID VDD VSS

* reference branch
* IREF enters the cascode drain, whose node is also VBN (Sooch high-swing form).
* W 1.67 L 2 is the unit at 10 uA against its 12 uA.
XMR2 IREF VBNC RMID VSS sky130_fd_pr__nfet_01v8 W=1.67 L=0.5 nf=1
+ ad=0.4843 as=0.4843 pd=3.92 ps=3.92
XMR1 RMID IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.67 L=2 nf=1
+ ad=0.4843 as=0.4843 pd=3.92 ps=3.92

* VBN filter
* 12 kohm, near the reference diode's 1/gm: a 1.4 MHz pole with the 9 pF of gate
XRF IREF VBN VSS sky130_fd_pr__res_high_po_0p35 L=10

* copy branch
* W 1 of the reference's 1.67: 6 uA is enough to set VBNC
XMC2 PDIO VBNC CMID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1 CMID VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 4 L 2: Vsg near 1 V leaves the copy cascode in saturation at 1.62 V
XMP0 PDIO PDIO VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 VBNC PDIO VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate
* W 0.42 L 4: a weak diode whose Vgs at 6 uA is the cascode's Vgs plus the
* unit's Vdsat plus margin at every corner
XMB VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB VBNC VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* start-up
* Conducts only while VBNC lies a threshold below IREF, which happens when the
* cascodes are off and the reference current pulls IREF high. The gate is on
* IREF, not VBN, because VBN lags behind the filter and held the loop off for
* a microsecond after the ramp. Off by about 0.35 V in operation.
* W 2 L 0.5: ten times the drive of W 0.42 L 1, so VBNC climbs with IREF
XMS VDD IREF VBNC VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* VMID divider
* 2 x 200 kohm: 4.5 uA, and a 100 kohm source against SAFF kickback
XRM1 VDD VMID VSS sky130_fd_pr__res_high_po_0p35 L=200
XRM2 VMID VSS VSS sky130_fd_pr__res_high_po_0p35 L=200
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

.ends noriq_bias
