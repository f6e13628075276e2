v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_cross.sch  Crossing switches between the arrays and the rings
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {switches} 60 -320 0 0 0.4 0.4 {}
T {A closed switch has its gate at VDD and works as a second cascode, so its source sits
one Vgs below VDD and its own mismatch never reaches the current.} 60 200 0 0 0.25 0.25 {}
T {gate drivers} 60 260 0 0 0.4 0.4 {}
T {One inverter pair per switch. The rings are stopped while a gate moves, so minimum
devices serve.} 60 720 0 0 0.25 0.25 {}
T {Vgs near threshold at 12 uA,
leaving OA about 0.7 V at ss} 550 -25 0 0 0.25 0.25 {}
T {as XMAA} 2470 -25 0 0 0.25 0.25 {}
T {as XMAA} 1830 -25 0 0 0.25 0.25 {}
T {as XMAA} 1190 -25 0 0 0.25 0.25 {}
T {XMAA driver} 180 330 0 0 0.3 0.3 {}
T {twice the NMOS} 240 415 0 1 0.25 0.25 {}
T {minimum} 240 535 0 1 0.25 0.25 {}
T {XMBB driver} 2100 330 0 0 0.3 0.3 {}
T {sized as the
XMAA driver} 2100 620 0 0 0.25 0.25 {}
T {XMAB driver} 1460 330 0 0 0.3 0.3 {}
T {sized as the
XMAA driver} 1460 620 0 0 0.25 0.25 {}
T {XMBA driver} 820 330 0 0 0.3 0.3 {}
T {sized as the
XMAA driver} 820 620 0 0 0.25 0.25 {}
T {nrd and nrs are set to 0.14 / W, the default of the kit's models, in place
of the symbol's 0.29 / W. The models put nrd and nrs times the diffusion
sheet resistance in series with drain and source, so the cell keeps the
resistance it was sized with.} 60 820 0 0 0.25 0.25 {}
N 380 0 300 0 {}
N 420 0 500 0 {}
N 2300 0 2220 0 {}
N 2340 0 2420 0 {}
N 1660 0 1580 0 {}
N 1700 0 1780 0 {}
N 1020 0 940 0 {}
N 1060 0 1140 0 {}
N 420 -30 420 -120 {}
N 420 -120 1060 -120 {}
N 1060 -120 1060 -30 {}
N 300 -120 420 -120 {}
N 1700 -30 1700 -120 {}
N 1700 -120 2340 -120 {}
N 2340 -120 2340 -30 {}
N 2340 -120 2500 -120 {}
N 420 30 420 100 {}
N 1700 30 1700 100 {}
N 300 100 420 100 {}
N 420 100 1700 100 {}
N 1060 30 1060 140 {}
N 2340 30 2340 140 {}
N 1060 140 2340 140 {}
N 2340 140 2500 140 {}
N 320 410 320 380 {}
N 320 440 400 440 {}
N 320 590 320 620 {}
N 320 560 400 560 {}
N 320 470 320 500 {}
N 320 500 320 530 {}
N 280 440 260 440 {}
N 260 440 260 500 {}
N 260 500 260 560 {}
N 260 560 280 560 {}
N 580 410 580 380 {}
N 580 440 660 440 {}
N 580 590 580 620 {}
N 580 560 660 560 {}
N 580 470 580 500 {}
N 580 500 580 530 {}
N 540 440 520 440 {}
N 520 440 520 500 {}
N 520 500 520 560 {}
N 520 560 540 560 {}
N 200 500 260 500 {}
N 320 500 460 500 {}
N 460 500 520 500 {}
N 580 500 660 500 {}
N 2240 410 2240 380 {}
N 2240 440 2320 440 {}
N 2240 590 2240 620 {}
N 2240 560 2320 560 {}
N 2240 470 2240 500 {}
N 2240 500 2240 530 {}
N 2200 440 2180 440 {}
N 2180 440 2180 500 {}
N 2180 500 2180 560 {}
N 2180 560 2200 560 {}
N 2500 410 2500 380 {}
N 2500 440 2580 440 {}
N 2500 590 2500 620 {}
N 2500 560 2580 560 {}
N 2500 470 2500 500 {}
N 2500 500 2500 530 {}
N 2460 440 2440 440 {}
N 2440 440 2440 500 {}
N 2440 500 2440 560 {}
N 2440 560 2460 560 {}
N 2120 500 2180 500 {}
N 2240 500 2380 500 {}
N 2380 500 2440 500 {}
N 2500 500 2580 500 {}
N 1600 410 1600 380 {}
N 1600 440 1680 440 {}
N 1600 590 1600 620 {}
N 1600 560 1680 560 {}
N 1600 470 1600 500 {}
N 1600 500 1600 530 {}
N 1560 440 1540 440 {}
N 1540 440 1540 500 {}
N 1540 500 1540 560 {}
N 1540 560 1560 560 {}
N 1860 410 1860 380 {}
N 1860 440 1940 440 {}
N 1860 590 1860 620 {}
N 1860 560 1940 560 {}
N 1860 470 1860 500 {}
N 1860 500 1860 530 {}
N 1820 440 1800 440 {}
N 1800 440 1800 500 {}
N 1800 500 1800 560 {}
N 1800 560 1820 560 {}
N 1480 500 1540 500 {}
N 1600 500 1740 500 {}
N 1740 500 1800 500 {}
N 1860 500 1940 500 {}
N 960 410 960 380 {}
N 960 440 1040 440 {}
N 960 590 960 620 {}
N 960 560 1040 560 {}
N 960 470 960 500 {}
N 960 500 960 530 {}
N 920 440 900 440 {}
N 900 440 900 500 {}
N 900 500 900 560 {}
N 900 560 920 560 {}
N 1220 410 1220 380 {}
N 1220 440 1300 440 {}
N 1220 590 1220 620 {}
N 1220 560 1300 560 {}
N 1220 470 1220 500 {}
N 1220 500 1220 530 {}
N 1180 440 1160 440 {}
N 1160 440 1160 500 {}
N 1160 500 1160 560 {}
N 1160 560 1180 560 {}
N 840 500 900 500 {}
N 960 500 1100 500 {}
N 1100 500 1160 500 {}
N 1220 500 1300 500 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MAA
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 0 0 0 {name=MBB
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MAB
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MBA
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=NAA1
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
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=PAA1
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 560 560 0 0 {name=NAA2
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
C {sky130_fd_pr/pfet_01v8.sym} 560 440 0 0 {name=PAA2
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 2220 560 0 0 {name=NBB1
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
C {sky130_fd_pr/pfet_01v8.sym} 2220 440 0 0 {name=PBB1
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 2480 560 0 0 {name=NBB2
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
C {sky130_fd_pr/pfet_01v8.sym} 2480 440 0 0 {name=PBB2
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 1580 560 0 0 {name=NAB1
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
C {sky130_fd_pr/pfet_01v8.sym} 1580 440 0 0 {name=PAB1
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 1840 560 0 0 {name=NAB2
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
C {sky130_fd_pr/pfet_01v8.sym} 1840 440 0 0 {name=PAB2
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 940 560 0 0 {name=NBA1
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
C {sky130_fd_pr/pfet_01v8.sym} 940 440 0 0 {name=PBA1
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=NBA2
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=PBA2
W=0.84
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
C {iopin.sym} 300 -120 0 1 {name=p1 lab=IA}
C {iopin.sym} 2500 -120 0 0 {name=p2 lab=IB}
C {iopin.sym} 300 100 0 1 {name=p3 lab=OA}
C {iopin.sym} 2500 140 0 0 {name=p4 lab=OB}
C {ipin.sym} 200 500 0 0 {name=p5 lab=SAA}
C {ipin.sym} 2120 500 0 0 {name=p6 lab=SBB}
C {ipin.sym} 1480 500 0 0 {name=p7 lab=SAB}
C {ipin.sym} 840 500 0 0 {name=p8 lab=SBA}
C {iopin.sym} 100 -280 0 1 {name=p9 lab=VDD}
C {iopin.sym} 100 -240 0 1 {name=p10 lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=GAA}
C {lab_pin.sym} 500 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l3 sig_type=std_logic lab=GBB}
C {lab_pin.sym} 2420 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l5 sig_type=std_logic lab=GAB}
C {lab_pin.sym} 1780 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l7 sig_type=std_logic lab=GBA}
C {lab_pin.sym} 1140 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 380 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 440 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 620 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 560 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 380 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 440 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 620 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 560 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 500 0 0 {name=l17 sig_type=std_logic lab=NAA}
C {lab_pin.sym} 660 500 0 1 {name=l18 sig_type=std_logic lab=GAA}
C {lab_pin.sym} 2240 380 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 440 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2240 620 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 560 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 380 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 440 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 620 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 560 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 500 0 0 {name=l27 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 2580 500 0 1 {name=l28 sig_type=std_logic lab=GBB}
C {lab_pin.sym} 1600 380 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 440 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 620 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 560 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1860 380 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1940 440 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 620 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 560 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 500 0 0 {name=l37 sig_type=std_logic lab=NAB}
C {lab_pin.sym} 1940 500 0 1 {name=l38 sig_type=std_logic lab=GAB}
C {lab_pin.sym} 960 380 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 440 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 620 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 560 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 380 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 440 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 620 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 560 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 500 0 0 {name=l47 sig_type=std_logic lab=NBA}
C {lab_pin.sym} 1300 500 0 1 {name=l48 sig_type=std_logic lab=GBA}
