v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_vcopair.sch  Two current-starved five-stage ring VCOs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {RUN buffer} 5160 -620 0 0 0.4 0.4 {}
T {twice the NMOS} 5340 -320 0 0 0.25 0.25 {}
T {minimum} 5340 -10 0 0 0.25 0.25 {}
T {twice the NMOS} 5620 -320 0 0 0.25 0.25 {}
T {minimum} 5620 -10 0 0 0.25 0.25 {}
T {One driver feeds both
NAND stages by equal paths.} 5160 260 0 0 0.25 0.25 {}
T {ring A} 100 -700 0 0 0.5 0.5 {}
T {load loop} 100 -620 0 0 0.4 0.4 {}
T {NMOS mirror branch} 1100 -620 0 0 0.4 0.4 {}
T {stage 0, NAND on RUN} 1740 -620 0 0 0.4 0.4 {}
T {stages 1 to 4, sized as stage 0} 3060 -620 0 0 0.4 0.4 {}
T {W/L 8 keeps Vsg 1.33 V at ss.
288 um2 holds its share of
the ring offset near 0.3%} 340 -500 0 0 0.25 0.25 {}
T {about 5.8 pF, the dominant pole,
below the follower's pole on
6 pF of mirror gates} 660 -440 0 0 0.25 0.25 {}
T {about 1.6 pF, the follower
bootstraps most of it} 500 -170 0 1 0.25 0.25 {}
T {follower, VPA one NMOS
Vgs below IA} 950 -245 0 0 0.25 0.25 {}
T {one unit, 12 uA puts the VP
pole above crossover with
9 pF of mirror gates} 950 -25 0 0 0.25 0.25 {}
T {equal to the load, so the
diode sees the unit current} 1450 -365 0 0 0.25 0.25 {}
T {W/L 2 and 72 um2 for
matching} 1450 -25 0 0 0.25 0.25 {}
T {W/L of the load, about 16 uA.
A quarter of the first area, so the
node above the inner device holds
little charge. Two fingers share
the drain} 2140 -380 0 1 0.25 0.25 {}
T {wide enough to pass 12 uA
near its threshold, slow
and cold} 2140 -265 0 1 0.25 0.25 {}
T {half the inner PMOS} 2140 -95 0 1 0.25 0.25 {}
T {W 5 L 1, about 17 uA: the short
device copies the diode weakly, so
it is wider to match the PMOS side.
Two fingers share the drain} 2140 135 0 1 0.25 0.25 {}
T {NAND on RUN, starved and
loaded like the inverters} 2690 -330 0 0 0.25 0.25 {}
T {about 8 fF, sized on the
extracted core to keep
ss and tt in 80 to 125 MHz} 2960 -20 0 0 0.25 0.25 {}
T {ring B} 10700 -700 0 1 0.5 0.5 {}
T {load loop} 10700 -620 0 1 0.4 0.4 {}
T {NMOS mirror branch} 9700 -620 0 1 0.4 0.4 {}
T {stage 0, NAND on RUN} 9060 -620 0 1 0.4 0.4 {}
T {stages 1 to 4, sized as stage 0} 7740 -620 0 1 0.4 0.4 {}
T {W/L 8 keeps Vsg 1.33 V at ss.
288 um2 holds its share of
the ring offset near 0.3%} 10460 -500 0 1 0.25 0.25 {}
T {about 5.8 pF, the dominant pole,
below the follower's pole on
6 pF of mirror gates} 10140 -440 0 1 0.25 0.25 {}
T {about 1.6 pF, the follower
bootstraps most of it} 10300 -170 0 0 0.25 0.25 {}
T {follower, VPB one NMOS
Vgs below IB} 9850 -245 0 1 0.25 0.25 {}
T {one unit, 12 uA puts the VP
pole above crossover with
9 pF of mirror gates} 9850 -25 0 1 0.25 0.25 {}
T {equal to the load, so the
diode sees the unit current} 9350 -365 0 1 0.25 0.25 {}
T {W/L 2 and 72 um2 for
matching} 9350 -25 0 1 0.25 0.25 {}
T {W/L of the load, about 16 uA.
A quarter of the first area, so the
node above the inner device holds
little charge. Two fingers share
the drain} 8660 -380 0 0 0.25 0.25 {}
T {wide enough to pass 12 uA
near its threshold, slow
and cold} 8660 -265 0 0 0.25 0.25 {}
T {half the inner PMOS} 8660 -95 0 0 0.25 0.25 {}
T {W 5 L 1, about 17 uA: the short
device copies the diode weakly, so
it is wider to match the PMOS side.
Two fingers share the drain} 8660 135 0 0 0.25 0.25 {}
T {NAND on RUN, starved and
loaded like the inverters} 8110 -330 0 1 0.25 0.25 {}
T {about 8 fF, sized on the
extracted core to keep
ss and tt in 80 to 125 MHz} 7840 -20 0 1 0.25 0.25 {}
T {nrd and nrs are set to 0.14 / W, the default of the kit's models, in place
of the symbol's 0.29 / W. The models put nrd and nrs times the diffusion
sheet resistance in series with drain and source, so the cell keeps the
resistance it was sized with.} 100 420 0 0 0.25 0.25 {}
N 5300 -250 5300 -280 {}
N 5300 -220 5380 -220 {}
N 5300 -50 5300 -20 {}
N 5300 -80 5380 -80 {}
N 5300 -190 5300 -150 {}
N 5300 -150 5300 -110 {}
N 5260 -220 5240 -220 {}
N 5240 -220 5240 -150 {}
N 5240 -150 5240 -80 {}
N 5240 -80 5260 -80 {}
N 5580 -250 5580 -280 {}
N 5580 -220 5660 -220 {}
N 5580 -50 5580 -20 {}
N 5580 -80 5660 -80 {}
N 5580 -190 5580 -150 {}
N 5580 -150 5580 -110 {}
N 5540 -220 5520 -220 {}
N 5520 -220 5520 -150 {}
N 5520 -150 5520 -80 {}
N 5520 -80 5540 -80 {}
N 5160 -150 5240 -150 {}
N 5300 -150 5460 -150 {}
N 5460 -150 5520 -150 {}
N 5580 -150 5660 -150 {}
N 320 -310 320 -280 {}
N 320 -280 100 -280 {}
N 320 -370 320 -400 {}
N 320 -340 400 -340 {}
N 280 -340 200 -340 {}
N 100 -220 600 -220 {}
N 600 -220 780 -220 {}
N 600 -250 600 -220 {}
N 600 -220 600 -190 {}
N 600 -310 600 -340 {}
N 820 -250 820 -280 {}
N 820 -220 900 -220 {}
N 820 -190 820 -100 {}
N 820 -100 820 -30 {}
N 600 -130 600 -100 {}
N 600 -100 700 -100 {}
N 700 -100 820 -100 {}
N 780 0 700 0 {}
N 820 0 900 0 {}
N 820 30 820 60 {}
N 1320 -370 1320 -400 {}
N 1320 -340 1400 -340 {}
N 1280 -340 1200 -340 {}
N 1320 -310 1320 -150 {}
N 1320 -150 1320 -80 {}
N 1320 -80 1320 -30 {}
N 1280 0 1240 0 {}
N 1240 0 1240 -80 {}
N 1240 -80 1320 -80 {}
N 1320 0 1400 0 {}
N 1320 30 1320 60 {}
N 2320 -370 2320 -400 {}
N 2280 -340 2200 -340 {}
N 2320 -340 2400 -340 {}
N 2320 -220 2400 -220 {}
N 2320 -80 2400 -80 {}
N 2280 160 2200 160 {}
N 2320 160 2400 160 {}
N 2320 190 2320 220 {}
N 2320 -310 2320 -280 {}
N 2320 -280 2320 -250 {}
N 2280 -220 2260 -220 {}
N 2260 -220 2260 -150 {}
N 2260 -150 2260 -80 {}
N 2260 -80 2280 -80 {}
N 2320 -190 2320 -150 {}
N 2320 -150 2320 -110 {}
N 2320 -50 2320 -20 {}
N 2320 -20 2320 10 {}
N 2320 70 2320 100 {}
N 2320 100 2320 130 {}
N 2280 40 2200 40 {}
N 2320 40 2400 40 {}
N 2320 -280 2640 -280 {}
N 2640 -280 2640 -250 {}
N 2640 -190 2640 -150 {}
N 2600 -220 2560 -220 {}
N 2640 -220 2720 -220 {}
N 2260 -150 2220 -150 {}
N 2320 -150 2640 -150 {}
N 2640 -150 2740 -150 {}
N 2740 -150 2920 -150 {}
N 2740 -150 2740 -110 {}
N 2920 -90 2920 -60 {}
N 2920 -150 3140 -150 {}
N 3200 -370 3200 -400 {}
N 3160 -340 3080 -340 {}
N 3200 -340 3280 -340 {}
N 3200 -220 3280 -220 {}
N 3200 -80 3280 -80 {}
N 3160 160 3080 160 {}
N 3200 160 3280 160 {}
N 3200 190 3200 220 {}
N 3200 -310 3200 -280 {}
N 3200 -280 3200 -250 {}
N 3160 -220 3140 -220 {}
N 3140 -220 3140 -150 {}
N 3140 -150 3140 -80 {}
N 3140 -80 3160 -80 {}
N 3200 -190 3200 -150 {}
N 3200 -150 3200 -110 {}
N 3200 -50 3200 40 {}
N 3200 40 3200 130 {}
N 3200 -150 3280 -150 {}
N 3280 -150 3440 -150 {}
N 3280 -150 3280 -110 {}
N 3440 -90 3440 -60 {}
N 3440 -150 3640 -150 {}
N 3700 -370 3700 -400 {}
N 3660 -340 3580 -340 {}
N 3700 -340 3780 -340 {}
N 3700 -220 3780 -220 {}
N 3700 -80 3780 -80 {}
N 3660 160 3580 160 {}
N 3700 160 3780 160 {}
N 3700 190 3700 220 {}
N 3700 -310 3700 -280 {}
N 3700 -280 3700 -250 {}
N 3660 -220 3640 -220 {}
N 3640 -220 3640 -150 {}
N 3640 -150 3640 -80 {}
N 3640 -80 3660 -80 {}
N 3700 -190 3700 -150 {}
N 3700 -150 3700 -110 {}
N 3700 -50 3700 40 {}
N 3700 40 3700 130 {}
N 3700 -150 3780 -150 {}
N 3780 -150 3940 -150 {}
N 3780 -150 3780 -110 {}
N 3940 -90 3940 -60 {}
N 3940 -150 4140 -150 {}
N 4200 -370 4200 -400 {}
N 4160 -340 4080 -340 {}
N 4200 -340 4280 -340 {}
N 4200 -220 4280 -220 {}
N 4200 -80 4280 -80 {}
N 4160 160 4080 160 {}
N 4200 160 4280 160 {}
N 4200 190 4200 220 {}
N 4200 -310 4200 -280 {}
N 4200 -280 4200 -250 {}
N 4160 -220 4140 -220 {}
N 4140 -220 4140 -150 {}
N 4140 -150 4140 -80 {}
N 4140 -80 4160 -80 {}
N 4200 -190 4200 -150 {}
N 4200 -150 4200 -110 {}
N 4200 -50 4200 40 {}
N 4200 40 4200 130 {}
N 4200 -150 4280 -150 {}
N 4280 -150 4440 -150 {}
N 4280 -150 4280 -110 {}
N 4440 -90 4440 -60 {}
N 4440 -150 4640 -150 {}
N 4700 -370 4700 -400 {}
N 4660 -340 4580 -340 {}
N 4700 -340 4780 -340 {}
N 4700 -220 4780 -220 {}
N 4700 -80 4780 -80 {}
N 4660 160 4580 160 {}
N 4700 160 4780 160 {}
N 4700 190 4700 220 {}
N 4700 -310 4700 -280 {}
N 4700 -280 4700 -250 {}
N 4660 -220 4640 -220 {}
N 4640 -220 4640 -150 {}
N 4640 -150 4640 -80 {}
N 4640 -80 4660 -80 {}
N 4700 -190 4700 -150 {}
N 4700 -150 4700 -110 {}
N 4700 -50 4700 40 {}
N 4700 40 4700 130 {}
N 4700 -150 4780 -150 {}
N 4780 -150 4940 -150 {}
N 4780 -150 4780 -110 {}
N 4940 -90 4940 -60 {}
N 10480 -310 10480 -280 {}
N 10480 -280 10700 -280 {}
N 10480 -370 10480 -400 {}
N 10480 -340 10400 -340 {}
N 10520 -340 10600 -340 {}
N 10700 -220 10200 -220 {}
N 10200 -220 10020 -220 {}
N 10200 -250 10200 -220 {}
N 10200 -220 10200 -190 {}
N 10200 -310 10200 -340 {}
N 9980 -250 9980 -280 {}
N 9980 -220 9900 -220 {}
N 9980 -190 9980 -100 {}
N 9980 -100 9980 -30 {}
N 10200 -130 10200 -100 {}
N 10200 -100 10100 -100 {}
N 10100 -100 9980 -100 {}
N 10020 0 10100 0 {}
N 9980 0 9900 0 {}
N 9980 30 9980 60 {}
N 9480 -370 9480 -400 {}
N 9480 -340 9400 -340 {}
N 9520 -340 9600 -340 {}
N 9480 -310 9480 -150 {}
N 9480 -150 9480 -80 {}
N 9480 -80 9480 -30 {}
N 9520 0 9560 0 {}
N 9560 0 9560 -80 {}
N 9560 -80 9480 -80 {}
N 9480 0 9400 0 {}
N 9480 30 9480 60 {}
N 8480 -370 8480 -400 {}
N 8520 -340 8600 -340 {}
N 8480 -340 8400 -340 {}
N 8480 -220 8400 -220 {}
N 8480 -80 8400 -80 {}
N 8520 160 8600 160 {}
N 8480 160 8400 160 {}
N 8480 190 8480 220 {}
N 8480 -310 8480 -280 {}
N 8480 -280 8480 -250 {}
N 8520 -220 8540 -220 {}
N 8540 -220 8540 -150 {}
N 8540 -150 8540 -80 {}
N 8540 -80 8520 -80 {}
N 8480 -190 8480 -150 {}
N 8480 -150 8480 -110 {}
N 8480 -50 8480 -20 {}
N 8480 -20 8480 10 {}
N 8480 70 8480 100 {}
N 8480 100 8480 130 {}
N 8520 40 8600 40 {}
N 8480 40 8400 40 {}
N 8480 -280 8160 -280 {}
N 8160 -280 8160 -250 {}
N 8160 -190 8160 -150 {}
N 8200 -220 8240 -220 {}
N 8160 -220 8080 -220 {}
N 8540 -150 8580 -150 {}
N 8480 -150 8160 -150 {}
N 8160 -150 8060 -150 {}
N 8060 -150 7880 -150 {}
N 8060 -150 8060 -110 {}
N 7880 -90 7880 -60 {}
N 7880 -150 7660 -150 {}
N 7600 -370 7600 -400 {}
N 7640 -340 7720 -340 {}
N 7600 -340 7520 -340 {}
N 7600 -220 7520 -220 {}
N 7600 -80 7520 -80 {}
N 7640 160 7720 160 {}
N 7600 160 7520 160 {}
N 7600 190 7600 220 {}
N 7600 -310 7600 -280 {}
N 7600 -280 7600 -250 {}
N 7640 -220 7660 -220 {}
N 7660 -220 7660 -150 {}
N 7660 -150 7660 -80 {}
N 7660 -80 7640 -80 {}
N 7600 -190 7600 -150 {}
N 7600 -150 7600 -110 {}
N 7600 -50 7600 40 {}
N 7600 40 7600 130 {}
N 7600 -150 7520 -150 {}
N 7520 -150 7360 -150 {}
N 7520 -150 7520 -110 {}
N 7360 -90 7360 -60 {}
N 7360 -150 7160 -150 {}
N 7100 -370 7100 -400 {}
N 7140 -340 7220 -340 {}
N 7100 -340 7020 -340 {}
N 7100 -220 7020 -220 {}
N 7100 -80 7020 -80 {}
N 7140 160 7220 160 {}
N 7100 160 7020 160 {}
N 7100 190 7100 220 {}
N 7100 -310 7100 -280 {}
N 7100 -280 7100 -250 {}
N 7140 -220 7160 -220 {}
N 7160 -220 7160 -150 {}
N 7160 -150 7160 -80 {}
N 7160 -80 7140 -80 {}
N 7100 -190 7100 -150 {}
N 7100 -150 7100 -110 {}
N 7100 -50 7100 40 {}
N 7100 40 7100 130 {}
N 7100 -150 7020 -150 {}
N 7020 -150 6860 -150 {}
N 7020 -150 7020 -110 {}
N 6860 -90 6860 -60 {}
N 6860 -150 6660 -150 {}
N 6600 -370 6600 -400 {}
N 6640 -340 6720 -340 {}
N 6600 -340 6520 -340 {}
N 6600 -220 6520 -220 {}
N 6600 -80 6520 -80 {}
N 6640 160 6720 160 {}
N 6600 160 6520 160 {}
N 6600 190 6600 220 {}
N 6600 -310 6600 -280 {}
N 6600 -280 6600 -250 {}
N 6640 -220 6660 -220 {}
N 6660 -220 6660 -150 {}
N 6660 -150 6660 -80 {}
N 6660 -80 6640 -80 {}
N 6600 -190 6600 -150 {}
N 6600 -150 6600 -110 {}
N 6600 -50 6600 40 {}
N 6600 40 6600 130 {}
N 6600 -150 6520 -150 {}
N 6520 -150 6360 -150 {}
N 6520 -150 6520 -110 {}
N 6360 -90 6360 -60 {}
N 6360 -150 6160 -150 {}
N 6100 -370 6100 -400 {}
N 6140 -340 6220 -340 {}
N 6100 -340 6020 -340 {}
N 6100 -220 6020 -220 {}
N 6100 -80 6020 -80 {}
N 6140 160 6220 160 {}
N 6100 160 6020 160 {}
N 6100 190 6100 220 {}
N 6100 -310 6100 -280 {}
N 6100 -280 6100 -250 {}
N 6140 -220 6160 -220 {}
N 6160 -220 6160 -150 {}
N 6160 -150 6160 -80 {}
N 6160 -80 6140 -80 {}
N 6100 -190 6100 -150 {}
N 6100 -150 6100 -110 {}
N 6100 -50 6100 40 {}
N 6100 40 6100 130 {}
N 6100 -150 6020 -150 {}
N 6020 -150 5860 -150 {}
N 6020 -150 6020 -110 {}
N 5860 -90 5860 -60 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -80 0 0 {name=MRB1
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
C {sky130_fd_pr/pfet_01v8.sym} 5280 -220 0 0 {name=MRB2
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
C {sky130_fd_pr/nfet_01v8.sym} 5560 -80 0 0 {name=MRB3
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
C {sky130_fd_pr/pfet_01v8.sym} 5560 -220 0 0 {name=MRB4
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MLA
W=48
L=6
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=MFA
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MTA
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -160 0 0 {name=CCA
model=cap_mim_m3_1
W=28
L=28
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -280 2 0 {name=CDA
model=cap_mim_m3_1
W=54
L=54
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -340 0 0 {name=MCA
W=48
L=6
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MDA
W=12
L=6
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -340 0 0 {name=MSPA0
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -220 0 0 {name=MIPA0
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
C {sky130_fd_pr/pfet_01v8.sym} 2620 -220 0 0 {name=MRPA0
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -80 0 0 {name=MINA0
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 40 0 0 {name=MRNA0
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=MSNA0
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -120 0 0 {name=CLA0
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -340 0 0 {name=MSPA1
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 3180 -220 0 0 {name=MIPA1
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
C {sky130_fd_pr/nfet_01v8.sym} 3180 -80 0 0 {name=MINA1
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3180 160 0 0 {name=MSNA1
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3440 -120 0 0 {name=CLA1
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -340 0 0 {name=MSPA2
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 3680 -220 0 0 {name=MIPA2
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
C {sky130_fd_pr/nfet_01v8.sym} 3680 -80 0 0 {name=MINA2
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 3680 160 0 0 {name=MSNA2
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 3940 -120 0 0 {name=CLA2
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4180 -340 0 0 {name=MSPA3
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 4180 -220 0 0 {name=MIPA3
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
C {sky130_fd_pr/nfet_01v8.sym} 4180 -80 0 0 {name=MINA3
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4180 160 0 0 {name=MSNA3
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 4440 -120 0 0 {name=CLA3
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4680 -340 0 0 {name=MSPA4
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 4680 -220 0 0 {name=MIPA4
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
C {sky130_fd_pr/nfet_01v8.sym} 4680 -80 0 0 {name=MINA4
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 4680 160 0 0 {name=MSNA4
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 4940 -120 0 0 {name=CLA4
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 10500 -340 0 1 {name=MLB
W=48
L=6
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 10000 -220 0 1 {name=MFB
W=2
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 10000 0 0 1 {name=MTB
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 10200 -160 0 1 {name=CCB
model=cap_mim_m3_1
W=28
L=28
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 10200 -280 2 1 {name=CDB
model=cap_mim_m3_1
W=54
L=54
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 9500 -340 0 1 {name=MCB
W=48
L=6
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 9500 0 0 1 {name=MDB
W=12
L=6
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 8500 -340 0 1 {name=MSPB0
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 8500 -220 0 1 {name=MIPB0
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
C {sky130_fd_pr/pfet_01v8.sym} 8180 -220 0 1 {name=MRPB0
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
C {sky130_fd_pr/nfet_01v8.sym} 8500 -80 0 1 {name=MINB0
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 8500 40 0 1 {name=MRNB0
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 8500 160 0 1 {name=MSNB0
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 7880 -120 0 1 {name=CLB0
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 7620 -340 0 1 {name=MSPB1
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 7620 -220 0 1 {name=MIPB1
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
C {sky130_fd_pr/nfet_01v8.sym} 7620 -80 0 1 {name=MINB1
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 7620 160 0 1 {name=MSNB1
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 7360 -120 0 1 {name=CLB1
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 7120 -340 0 1 {name=MSPB2
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 7120 -220 0 1 {name=MIPB2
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
C {sky130_fd_pr/nfet_01v8.sym} 7120 -80 0 1 {name=MINB2
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 7120 160 0 1 {name=MSNB2
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 6860 -120 0 1 {name=CLB2
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6620 -340 0 1 {name=MSPB3
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 6620 -220 0 1 {name=MIPB3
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
C {sky130_fd_pr/nfet_01v8.sym} 6620 -80 0 1 {name=MINB3
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 6620 160 0 1 {name=MSNB3
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 6360 -120 0 1 {name=CLB3
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 6120 -340 0 1 {name=MSPB4
W=8
L=1
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 6120 -220 0 1 {name=MIPB4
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
C {sky130_fd_pr/nfet_01v8.sym} 6120 -80 0 1 {name=MINB4
W=1.5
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
C {sky130_fd_pr/nfet_01v8.sym} 6120 160 0 1 {name=MSNB4
W=5
L=1
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 5860 -120 0 1 {name=CLB4
model=cap_mim_m3_1
W=1.95
L=1.95
MF=1
spiceprefix=X
}
C {ipin.sym} 5160 -150 0 0 {name=p1 lab=RUN}
C {iopin.sym} 100 -280 0 1 {name=p2 lab=IA}
C {iopin.sym} 100 -220 0 1 {name=p3 lab=FA}
C {opin.sym} 2740 -110 0 0 {name=p4 lab=PA0}
C {opin.sym} 3280 -110 0 0 {name=p5 lab=PA1}
C {opin.sym} 3780 -110 0 0 {name=p6 lab=PA2}
C {opin.sym} 4280 -110 0 0 {name=p7 lab=PA3}
C {opin.sym} 4780 -110 0 0 {name=p8 lab=PA4}
C {iopin.sym} 10700 -280 0 0 {name=p9 lab=IB}
C {iopin.sym} 10700 -220 0 0 {name=p10 lab=FB}
C {opin.sym} 8060 -110 0 1 {name=p11 lab=PB0}
C {opin.sym} 7520 -110 0 1 {name=p12 lab=PB1}
C {opin.sym} 7020 -110 0 1 {name=p13 lab=PB2}
C {opin.sym} 6520 -110 0 1 {name=p14 lab=PB3}
C {opin.sym} 6020 -110 0 1 {name=p15 lab=PB4}
C {ipin.sym} 100 -860 0 0 {name=p16 lab=VBN}
C {iopin.sym} 100 -820 0 1 {name=p17 lab=VDD}
C {iopin.sym} 100 -780 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 5300 -280 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5380 -220 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5300 -20 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5580 -280 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5660 -220 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5580 -20 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5660 -80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5460 -150 0 0 {name=l9 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 5660 -150 0 1 {name=l10 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 320 -400 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -340 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -340 0 0 {name=l13 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 600 -340 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -280 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -220 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -100 0 0 {name=l17 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 700 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 900 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -400 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -340 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -340 0 0 {name=l23 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 1320 -150 0 0 {name=l24 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 1400 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 60 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -400 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 -340 0 0 {name=l28 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 2400 -340 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -220 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 160 0 0 {name=l32 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 2400 160 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 220 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -280 0 0 {name=l35 sig_type=std_logic lab=SAP0}
C {lab_pin.sym} 2320 -20 0 0 {name=l36 sig_type=std_logic lab=SAR0}
C {lab_pin.sym} 2320 100 0 0 {name=l37 sig_type=std_logic lab=SAN0}
C {lab_pin.sym} 2200 40 0 0 {name=l38 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 2400 40 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -220 0 0 {name=l40 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 2720 -220 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -150 0 0 {name=l42 sig_type=std_logic lab=PA4}
C {lab_pin.sym} 2920 -60 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 -400 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 -340 0 0 {name=l45 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 3280 -340 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -220 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -80 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 160 0 0 {name=l49 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 3280 160 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 220 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3200 -280 0 0 {name=l52 sig_type=std_logic lab=SAP1}
C {lab_pin.sym} 3200 40 0 0 {name=l53 sig_type=std_logic lab=SAN1}
C {lab_pin.sym} 3440 -60 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 -400 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -340 0 0 {name=l56 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 3780 -340 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 -220 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3780 -80 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 160 0 0 {name=l60 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 3780 160 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 220 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 -280 0 0 {name=l63 sig_type=std_logic lab=SAP2}
C {lab_pin.sym} 3700 40 0 0 {name=l64 sig_type=std_logic lab=SAN2}
C {lab_pin.sym} 3940 -60 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 -400 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4080 -340 0 0 {name=l67 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 4280 -340 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 -220 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4280 -80 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 160 0 0 {name=l71 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 4280 160 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 220 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4200 -280 0 0 {name=l74 sig_type=std_logic lab=SAP3}
C {lab_pin.sym} 4200 40 0 0 {name=l75 sig_type=std_logic lab=SAN3}
C {lab_pin.sym} 4440 -60 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 -400 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4580 -340 0 0 {name=l78 sig_type=std_logic lab=VPA}
C {lab_pin.sym} 4780 -340 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -220 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -80 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 160 0 0 {name=l82 sig_type=std_logic lab=VNA}
C {lab_pin.sym} 4780 160 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 220 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4700 -280 0 0 {name=l85 sig_type=std_logic lab=SAP4}
C {lab_pin.sym} 4700 40 0 0 {name=l86 sig_type=std_logic lab=SAN4}
C {lab_pin.sym} 4940 -60 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10480 -400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10400 -340 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10600 -340 0 1 {name=l90 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 10200 -340 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9980 -280 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9900 -220 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10100 -100 0 1 {name=l94 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 10100 0 0 1 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 9900 0 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9980 60 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9480 -400 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9400 -340 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9600 -340 0 1 {name=l100 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 9480 -150 0 1 {name=l101 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 9400 0 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9480 60 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8480 -400 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8600 -340 0 1 {name=l105 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 8400 -340 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8400 -220 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8400 -80 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8600 160 0 1 {name=l109 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 8400 160 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8480 220 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8480 -280 0 1 {name=l112 sig_type=std_logic lab=SBP0}
C {lab_pin.sym} 8480 -20 0 1 {name=l113 sig_type=std_logic lab=SBR0}
C {lab_pin.sym} 8480 100 0 1 {name=l114 sig_type=std_logic lab=SBN0}
C {lab_pin.sym} 8600 40 0 1 {name=l115 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 8400 40 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8240 -220 0 1 {name=l117 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 8080 -220 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8580 -150 0 1 {name=l119 sig_type=std_logic lab=PB4}
C {lab_pin.sym} 7880 -60 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7600 -400 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7720 -340 0 1 {name=l122 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 7520 -340 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7520 -220 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7520 -80 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7720 160 0 1 {name=l126 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 7520 160 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7600 220 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7600 -280 0 1 {name=l129 sig_type=std_logic lab=SBP1}
C {lab_pin.sym} 7600 40 0 1 {name=l130 sig_type=std_logic lab=SBN1}
C {lab_pin.sym} 7360 -60 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7100 -400 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7220 -340 0 1 {name=l133 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 7020 -340 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7020 -220 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7020 -80 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 160 0 1 {name=l137 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 7020 160 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7100 220 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7100 -280 0 1 {name=l140 sig_type=std_logic lab=SBP2}
C {lab_pin.sym} 7100 40 0 1 {name=l141 sig_type=std_logic lab=SBN2}
C {lab_pin.sym} 6860 -60 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6600 -400 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6720 -340 0 1 {name=l144 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 6520 -340 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6520 -220 0 0 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6520 -80 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6720 160 0 1 {name=l148 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 6520 160 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6600 220 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6600 -280 0 1 {name=l151 sig_type=std_logic lab=SBP3}
C {lab_pin.sym} 6600 40 0 1 {name=l152 sig_type=std_logic lab=SBN3}
C {lab_pin.sym} 6360 -60 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 -400 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6220 -340 0 1 {name=l155 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 6020 -340 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6020 -220 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6020 -80 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6220 160 0 1 {name=l159 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 6020 160 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 220 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 -280 0 1 {name=l162 sig_type=std_logic lab=SBP4}
C {lab_pin.sym} 6100 40 0 1 {name=l163 sig_type=std_logic lab=SBN4}
C {lab_pin.sym} 5860 -60 0 1 {name=l164 sig_type=std_logic lab=VSS}
