v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_bias.sch  High-swing cascode bias, start-up and VMID
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {reference branch and VBN filter} 60 -560 0 0 0.4 0.4 {}
T {copy branch} 700 -560 0 0 0.4 0.4 {}
T {cascode gate} 1340 -560 0 0 0.4 0.4 {}
T {start-up} 2000 -560 0 0 0.4 0.4 {}
T {VMID} 2680 -560 0 0 0.4 0.4 {}
T {W 1.67 L 0.5: the unit's
cascode, scaled as XMR1} 350 -25 0 0 0.25 0.25 {}
T {W 1.67 L 2: the unit at
10 uA against its 12 uA} 350 135 0 0 0.25 0.25 {}
T {12 kohm, near the reference
diode's 1/gm: a 1.4 MHz pole
with the 9 pF of gate} 340 -290 0 0 0.25 0.25 {}
T {IREF enters the cascode drain, whose node
drives VBN through XRF (Sooch high-swing form).} 60 280 0 0 0.25 0.25 {}
T {W 4 L 2: Vsg near 1 V leaves
the copy cascode in
saturation at 1.62 V} 790 -345 0 1 0.25 0.25 {}
T {matches XMP0} 1550 -345 0 0 0.25 0.25 {}
T {W 1 as XMC1, L 0.5 as XMR2} 1070 -25 0 0 0.25 0.25 {}
T {W 1 of the reference's 1.67:
6 uA is enough to set VBNC} 1070 135 0 0 0.25 0.25 {}
T {W 0.42 L 4: a weak diode whose Vgs
at 6 uA is the cascode's Vgs plus
the unit's Vdsat plus margin at
every corner} 1550 -25 0 0 0.25 0.25 {}
T {about 0.8 pF} 2050 -10 0 0 0.25 0.25 {}
T {W 2 L 0.5: ten times the
drive of W 0.42 L 1, so
VBNC climbs with IREF} 2250 -305 0 0 0.25 0.25 {}
T {Conducts only while VBNC lies a threshold below
IREF, which happens when the cascodes are off and
the reference current pulls IREF high. The gate is
on IREF, not VBN, because VBN lags behind the
filter and held the loop off for a microsecond
after the ramp. Off by about 0.35 V in operation.} 2000 120 0 0 0.25 0.25 {}
T {W 3 L 0.15: a replica
of the inner PMOS} 2950 -345 0 0 0.25 0.25 {}
T {W 0.5 L 3 on VBN: about 2 uA,
near the inner PMOS's threshold} 2950 -25 0 0 0.25 0.25 {}
T {1.3 uS from VRT} 2980 -240 0 0 0.25 0.25 {}
T {6.85 uS from VDD} 3320 -285 0 0 0.25 0.25 {}
T {7.2 uS to VSS} 3320 -85 0 0 0.25 0.25 {}
T {holds VMID
against kickback} 3610 -80 0 0 0.25 0.25 {}
T {The SAFF threshold is set where alternate phase steps come out
equal. A stage's output starts to move once its input turns the
inner device on, so the threshold follows the trip point, taken
from a replica of the inner PMOS at a trickle current, and
mid-supply.} 2680 120 0 0 0.25 0.25 {}
T {VMID = 0.085 VRT + 0.45 VDD, from conductances of 1.3, 6.85 and
7.2 uS. The weights are fitted to equal steps at tt, ss and ff.
With edges set by the starving current, equal steps need a
threshold near mid-supply, and the replica's small weight follows
the corners. VMID's 65 kohm source is held against kickback by XCM.} 2680 250 0 0 0.25 0.25 {}
T {nrd and nrs are set to 0.14 / W, the default of the kit's models, in place
of the symbol's 0.29 / W. The models put nrd and nrs times the diffusion
sheet resistance in series with drain and source, so the cell keeps the
resistance it was sized with.} 60 400 0 0 0.25 0.25 {}
N 60 -160 220 -160 {}
N 220 -160 370 -160 {}
N 220 -160 220 -30 {}
N 220 30 220 80 {}
N 220 80 220 130 {}
N 180 0 100 0 {}
N 220 0 300 0 {}
N 180 160 100 160 {}
N 220 160 300 160 {}
N 220 190 220 220 {}
N 400 -180 400 -200 {}
N 430 -160 560 -160 {}
N 920 -350 920 -400 {}
N 920 -400 1040 -400 {}
N 1040 -400 1420 -400 {}
N 1420 -400 1420 -350 {}
N 920 -320 840 -320 {}
N 1420 -320 1500 -320 {}
N 960 -320 1040 -320 {}
N 1040 -320 1380 -320 {}
N 920 -290 920 -240 {}
N 920 -240 920 -160 {}
N 920 -160 920 -30 {}
N 920 -240 1040 -240 {}
N 1040 -240 1040 -320 {}
N 880 0 800 0 {}
N 920 0 1000 0 {}
N 920 30 920 80 {}
N 920 80 920 130 {}
N 880 160 800 160 {}
N 920 160 1000 160 {}
N 920 190 920 220 {}
N 1420 -290 1420 -160 {}
N 1420 -160 1420 -80 {}
N 1420 -80 1420 -30 {}
N 1380 0 1340 0 {}
N 1340 0 1340 -80 {}
N 1340 -80 1420 -80 {}
N 1420 -160 1920 -160 {}
N 1920 -160 1920 -30 {}
N 1420 0 1500 0 {}
N 1420 30 1420 60 {}
N 1920 30 1920 60 {}
N 1920 -160 2120 -160 {}
N 2120 -160 2300 -160 {}
N 2120 -250 2120 -160 {}
N 2120 -310 2120 -340 {}
N 2080 -280 2000 -280 {}
N 2120 -280 2200 -280 {}
N 2820 -350 2820 -380 {}
N 2820 -320 2900 -320 {}
N 2820 -290 2820 -240 {}
N 2820 -240 2820 -160 {}
N 2820 -160 2820 -30 {}
N 2780 -320 2740 -320 {}
N 2740 -320 2740 -240 {}
N 2740 -240 2820 -240 {}
N 2820 -160 2990 -160 {}
N 2780 0 2700 0 {}
N 2820 0 2900 0 {}
N 2820 30 2820 60 {}
N 3020 -180 3020 -200 {}
N 3050 -160 3200 -160 {}
N 3200 -230 3200 -160 {}
N 3200 -160 3200 -90 {}
N 3200 -290 3200 -320 {}
N 3220 -260 3260 -260 {}
N 3200 -30 3200 0 {}
N 3220 -60 3260 -60 {}
N 3200 -160 3480 -160 {}
N 3480 -160 3480 -90 {}
N 3480 -30 3480 0 {}
N 3480 -160 3640 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MR2
W=1.67
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MR1
W=1.67
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -160 1 0 {name=RF
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MC2
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MC1
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 940 -320 0 1 {name=MP0
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=MP1
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MB
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CB
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -280 0 0 {name=MS
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -320 0 0 {name=MRP
W=3
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MRS
W=0.5
L=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3020 -160 1 0 {name=RV
L=770
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 -260 2 0 {name=RM1
L=146
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3200 -60 2 0 {name=RM2
L=139
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3480 -60 0 0 {name=CM
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {ipin.sym} 60 -160 0 0 {name=p1 lab=IREF}
C {opin.sym} 560 -160 0 0 {name=p2 lab=VBN}
C {opin.sym} 2300 -160 0 0 {name=p3 lab=VBNC}
C {opin.sym} 3640 -160 0 0 {name=p4 lab=VMID}
C {iopin.sym} 100 -480 0 1 {name=p5 lab=VDD}
C {iopin.sym} 100 -440 0 1 {name=p6 lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l1 sig_type=std_logic lab=RMID}
C {lab_pin.sym} 100 0 0 0 {name=l2 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 300 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 160 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 300 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 220 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -320 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 -320 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -160 0 0 {name=l11 sig_type=std_logic lab=PDIO}
C {lab_pin.sym} 800 0 0 0 {name=l12 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1000 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 80 0 0 {name=l14 sig_type=std_logic lab=CMID}
C {lab_pin.sym} 800 160 0 0 {name=l15 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1000 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -160 0 0 {name=l18 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1500 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 60 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 -340 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 -280 0 0 {name=l23 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2200 -280 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -380 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2900 -320 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -160 0 0 {name=l27 sig_type=std_logic lab=VRT}
C {lab_pin.sym} 2700 0 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2900 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 60 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 -320 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3260 -260 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3260 -60 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 -160 0 0 {name=l37 sig_type=std_logic lab=VMID}
