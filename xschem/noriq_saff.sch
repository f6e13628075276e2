v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_saff.sch  StrongARM sense-amplifier flip-flop
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} 80 -560 0 0 0.4 0.4 {}
T {NAND SR latch} 2040 -560 0 0 0.4 0.4 {}
T {precharge} 130 -480 0 0 0.3 0.3 {}
T {precharge} 1690 -480 0 0 0.3 0.3 {}
T {cross-coupled pair} 860 -480 0 0 0.3 0.3 {}
T {Q side, set by SN low} 2040 -480 0 0 0.3 0.3 {}
T {QN side, reset by RN low} 2300 -20 0 0 0.3 0.3 {}
T {minimum, 25 ns of
precharge time} 350 -345 0 0 0.25 0.25 {}
T {minimum} 1650 -345 0 1 0.25 0.25 {}
T {minimum, clears the last
decision from DP} 350 -135 0 0 0.25 0.25 {}
T {minimum, clears the last
decision from DN} 1650 -135 0 1 0.25 0.25 {}
T {holds the losing side
high through CLK high} 760 -345 0 0 0.25 0.25 {}
T {matches XMPS} 1240 -345 0 1 0.25 0.25 {}
T {below the pair's width
for small latch nodes} 760 -185 0 0 0.25 0.25 {}
T {matches XMNS} 1240 -185 0 1 0.25 0.25 {}
T {about 2 fF of gate
on the ring node} 830 -25 0 0 0.25 0.25 {}
T {matches XMINP} 1170 -25 0 1 0.25 0.25 {}
T {W 0.7 L 0.45: under 5 mV
of offset at every corner} 590 95 0 0 0.25 0.25 {}
T {matches XMKP} 1410 95 0 1 0.25 0.25 {}
T {about twice one input device,
so the pair sets the current} 1140 165 0 0 0.25 0.25 {}
T {tail and input pair} 80 320 0 0 0.3 0.3 {}
T {L 0.3 on the pair: the kit's short nfet has its highest threshold at L 0.15,
and at ss, -40 C the pair sits near 0.8 V, so the longer gate carries more
current.} 80 360 0 0 0.25 0.25 {}
T {kickback cancellation} 1100 320 0 0 0.3 0.3 {}
T {The pair's channels form when CLK rises and pull charge from the ring node,
which has a few fF against the 1 pF on VMID, so the threshold would rise by
over 12 mV. Each input carries a dummy whose channel vanishes on the same
edge and returns most of that charge. The match holds for a 10 kohm ring
node only, and a stiffer or softer node moves the threshold again.} 1100 360 0 0 0.25 0.25 {}
T {nrd and nrs are set to 0.14 / W, the default of the kit's models, in place
of the symbol's 0.29 / W. The models put nrd and nrs times the diffusion
sheet resistance in series with drain and source, so the cell keeps the
resistance it was sized with.} 80 520 0 0 0.25 0.25 {}
T {minimum, a light load on SN.
Q drives one flip-flop input.} 2250 -345 0 0 0.25 0.25 {}
T {as XMQP1} 2710 -345 0 0 0.25 0.25 {}
T {minimum} 2250 -195 0 0 0.25 0.25 {}
T {as XMQN1} 2250 -75 0 0 0.25 0.25 {}
T {mirror of the Q side, so SN
and RN see equal loads} 2250 95 0 0 0.25 0.25 {}
T {as XMRP1} 2710 95 0 0 0.25 0.25 {}
T {as XMQN1} 2250 235 0 0 0.25 0.25 {}
T {as XMQN2} 2250 355 0 0 0.25 0.25 {}
N 220 -380 700 -380 {}
N 700 -380 1000 -380 {}
N 1000 -380 1300 -380 {}
N 1300 -380 1780 -380 {}
N 220 -380 220 -350 {}
N 700 -380 700 -350 {}
N 1300 -380 1300 -350 {}
N 1780 -380 1780 -350 {}
N 220 -170 220 -140 {}
N 1780 -170 1780 -140 {}
N 700 -290 700 -250 {}
N 700 -250 700 -210 {}
N 700 -210 700 -190 {}
N 220 -290 220 -250 {}
N 220 -250 460 -250 {}
N 460 -250 700 -250 {}
N 1300 -290 1300 -250 {}
N 1300 -250 1300 -230 {}
N 1300 -230 1300 -190 {}
N 1780 -290 1780 -250 {}
N 1540 -250 1780 -250 {}
N 1300 -250 1540 -250 {}
N 740 -320 740 -230 {}
N 740 -230 740 -160 {}
N 1260 -320 1260 -210 {}
N 1260 -210 1260 -160 {}
N 740 -230 1300 -230 {}
N 700 -210 1260 -210 {}
N 700 -130 700 -80 {}
N 700 -80 700 -30 {}
N 220 -80 460 -80 {}
N 460 -80 700 -80 {}
N 1300 -130 1300 -80 {}
N 1300 -80 1300 -30 {}
N 1540 -80 1780 -80 {}
N 1300 -80 1540 -80 {}
N 700 30 700 60 {}
N 700 60 850 60 {}
N 850 60 1000 60 {}
N 1000 60 1300 60 {}
N 1300 30 1300 60 {}
N 1000 60 1000 150 {}
N 1000 210 1000 250 {}
N 100 0 420 0 {}
N 420 0 660 0 {}
N 420 0 420 110 {}
N 1580 0 1900 0 {}
N 1340 0 1580 0 {}
N 1580 0 1580 110 {}
N 100 180 460 180 {}
N 460 180 960 180 {}
N 460 140 460 180 {}
N 460 50 460 80 {}
N 1540 140 1540 180 {}
N 1540 50 1540 80 {}
N 1000 180 1080 180 {}
N 700 0 780 0 {}
N 460 110 540 110 {}
N 1300 -160 1380 -160 {}
N 1220 0 1300 0 {}
N 1460 110 1540 110 {}
N 620 -160 700 -160 {}
N 1300 -320 1380 -320 {}
N 220 -320 300 -320 {}
N 220 -110 300 -110 {}
N 620 -320 700 -320 {}
N 1700 -320 1780 -320 {}
N 1700 -110 1780 -110 {}
N 2120 -380 2580 -380 {}
N 2120 -380 2120 -350 {}
N 2580 -380 2580 -350 {}
N 2120 -290 2120 -250 {}
N 2120 -250 2580 -250 {}
N 2580 -290 2580 -250 {}
N 2120 -250 2120 -210 {}
N 2120 -150 2120 -120 {}
N 2120 -120 2120 -90 {}
N 2120 -30 2120 0 {}
N 2120 -320 2200 -320 {}
N 2580 -320 2660 -320 {}
N 2120 -180 2200 -180 {}
N 2120 -60 2200 -60 {}
N 2580 -250 2760 -250 {}
N 2120 60 2580 60 {}
N 2120 60 2120 90 {}
N 2580 60 2580 90 {}
N 2120 150 2120 190 {}
N 2120 190 2580 190 {}
N 2580 150 2580 190 {}
N 2120 190 2120 230 {}
N 2120 290 2120 320 {}
N 2120 320 2120 350 {}
N 2120 410 2120 440 {}
N 2120 120 2200 120 {}
N 2580 120 2660 120 {}
N 2120 260 2200 260 {}
N 2120 380 2200 380 {}
N 2580 190 2700 190 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 180 0 0 {name=MTAIL
W=1.00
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
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MINP
W=0.84
L=0.30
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 1 {name=MINN
W=0.84
L=0.30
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
C {sky130_fd_pr/nfet_01v8.sym} 440 110 0 0 {name=MKP
W=0.70
L=0.45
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 110 0 1 {name=MKN
W=0.70
L=0.45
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
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 1 {name=MNS
W=0.60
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
C {sky130_fd_pr/nfet_01v8.sym} 1280 -160 0 0 {name=MNR
W=0.60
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
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 1 {name=MPS
W=0.60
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
C {sky130_fd_pr/pfet_01v8.sym} 1280 -320 0 0 {name=MPR
W=0.60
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MCS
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -320 0 1 {name=MCR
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -110 0 0 {name=MCP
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 -110 0 1 {name=MCN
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 -320 0 0 {name=MQP1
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
C {sky130_fd_pr/pfet_01v8.sym} 2560 -320 0 0 {name=MQP2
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -180 0 0 {name=MQN1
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MQN2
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
C {sky130_fd_pr/pfet_01v8.sym} 2100 120 0 0 {name=MRP1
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
C {sky130_fd_pr/pfet_01v8.sym} 2560 120 0 0 {name=MRP2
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MRN1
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 380 0 0 {name=MRN2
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
C {ipin.sym} 100 0 0 0 {name=p10 lab=INP}
C {ipin.sym} 1900 0 0 1 {name=p11 lab=INN}
C {ipin.sym} 100 180 0 0 {name=p12 lab=CLK}
C {opin.sym} 2760 -250 0 0 {name=p44 lab=Q}
C {iopin.sym} 100 -440 0 1 {name=p57 lab=VDD}
C {iopin.sym} 100 -400 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 1000 -380 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -170 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -170 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -250 0 0 {name=l4 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1540 -250 0 1 {name=l5 sig_type=std_logic lab=RN}
C {lab_pin.sym} 460 -80 0 0 {name=l6 sig_type=std_logic lab=DP}
C {lab_pin.sym} 1540 -80 0 1 {name=l7 sig_type=std_logic lab=DN}
C {lab_pin.sym} 850 60 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1000 250 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 50 0 1 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1540 180 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1540 50 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 -320 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 180 -110 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 -320 0 1 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1820 -110 0 1 {name=l19 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1080 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 110 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -160 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 110 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -160 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -320 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -320 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -110 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -320 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -320 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -110 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -380 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -120 0 0 {name=l34 sig_type=std_logic lab=SQ}
C {lab_pin.sym} 2120 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 -320 0 0 {name=l36 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2080 -60 0 0 {name=l37 sig_type=std_logic lab=SN}
C {lab_pin.sym} 2540 -320 0 0 {name=l38 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2080 -180 0 0 {name=l39 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2200 -320 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -320 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 -180 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -60 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 60 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 320 0 0 {name=l46 sig_type=std_logic lab=SR}
C {lab_pin.sym} 2120 440 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 120 0 0 {name=l48 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2080 380 0 0 {name=l49 sig_type=std_logic lab=RN}
C {lab_pin.sym} 2540 120 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2080 260 0 0 {name=l51 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2200 120 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 120 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 260 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 380 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 190 0 1 {name=l56 sig_type=std_logic lab=QN}
