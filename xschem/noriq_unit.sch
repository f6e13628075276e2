v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_unit.sch  Cascoded NMOS unit source, selected by its cascode
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {cascode gate switch} 40 -340 0 0 0.4 0.4 {}
T {An inverter on the VBNC rail puts VBNC or VSS on the
cascode gate, so no switch carries the unit current.
Its well sits at VBNC, since a well at VDD would hold
the PMOS off with only VBNC of gate drive.} 40 200 0 0 0.25 0.25 {}
T {minimum} 400 -85 0 0 0.25 0.25 {}
T {minimum} 400 35 0 0 0.25 0.25 {}
T {source and cascode} 480 -340 0 0 0.4 0.4 {}
T {W 2 L 0.5: short for a small drain
load on OUT, long enough to hold MID} 800 -85 0 0 0.25 0.25 {}
T {W 2 L 2: sigma_Vt 1.64 mV with the
small-geometry factor; gm/Id 5 to 6.5 /V
at 13 uA over the corners} 800 35 0 0 0.25 0.25 {}
T {nrd and nrs are set to 0.14 / W, the default of the kit's models, in place
of the symbol's 0.29 / W. The models put nrd and nrs times the diffusion
sheet resistance in series with drain and source, so the cell keeps the
resistance it was sized with.} 40 340 0 0 0.25 0.25 {}
N 620 -30 620 0 {}
N 620 0 620 30 {}
N 620 -160 620 -90 {}
N 620 -160 760 -160 {}
N 480 60 580 60 {}
N 620 90 620 140 {}
N 620 -60 720 -60 {}
N 620 60 720 60 {}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 0 320 0 {}
N 320 0 440 0 {}
N 440 -60 440 0 {}
N 440 -60 580 -60 {}
N 160 -60 180 -60 {}
N 160 -60 160 0 {}
N 160 0 160 60 {}
N 160 60 180 60 {}
N 60 0 160 0 {}
N 220 -140 220 -90 {}
N 220 90 220 140 {}
N 220 -60 320 -60 {}
N 220 60 320 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MS
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MC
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN
W=0.42
L=0.15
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
C {opin.sym} 760 -160 0 0 {name=p2 lab=OUT}
C {ipin.sym} 480 60 0 0 {name=p3 lab=VBN}
C {ipin.sym} 60 0 0 0 {name=p8 lab=SELN}
C {ipin.sym} 60 -240 0 0 {name=p13 lab=VBNC}
C {iopin.sym} 60 -200 0 1 {name=p14 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l1 sig_type=std_logic lab=MID}
C {lab_pin.sym} 620 140 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l7 sig_type=std_logic lab=CG}
C {lab_pin.sym} 220 -140 0 0 {name=l9 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 220 140 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -60 0 1 {name=l11 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 320 60 0 1 {name=l12 sig_type=std_logic lab=VSS}
