v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_vcopair.sym  Symbol of the ring VCO pair
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 7 -120 -50 -100 -50 {}
L 7 -120 -30 -100 -30 {}
L 7 -120 -10 -100 -10 {}
L 7 -120 10 -100 10 {}
L 7 -120 30 -100 30 {}
L 7 -120 50 -100 50 {}
L 7 100 -90 120 -90 {}
L 7 100 -70 120 -70 {}
L 7 100 -50 120 -50 {}
L 7 100 -30 120 -30 {}
L 7 100 -10 120 -10 {}
L 7 100 10 120 10 {}
L 7 100 30 120 30 {}
L 7 100 50 120 50 {}
L 7 100 70 120 70 {}
L 7 100 90 120 90 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=IA dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=FA dir=inout}
B 5 -122.5 -12.5 -117.5 -7.5 {name=IB dir=inout}
B 5 -122.5 7.5 -117.5 12.5 {name=FB dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=RUN dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=VBN dir=in}
B 5 117.5 -92.5 122.5 -87.5 {name=PA0 dir=out}
B 5 117.5 -72.5 122.5 -67.5 {name=PA1 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=PA2 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=PA3 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=PA4 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=PB0 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=PB1 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=PB2 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=PB3 dir=out}
B 5 117.5 87.5 122.5 92.5 {name=PB4 dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IA} -95 -56 0 0 0.2 0.2 {}
T {FA} -95 -36 0 0 0.2 0.2 {}
T {IB} -95 -16 0 0 0.2 0.2 {}
T {FB} -95 4 0 0 0.2 0.2 {}
T {RUN} -95 24 0 0 0.2 0.2 {}
T {VBN} -95 44 0 0 0.2 0.2 {}
T {PA0} 95 -96 0 1 0.2 0.2 {}
T {PA1} 95 -76 0 1 0.2 0.2 {}
T {PA2} 95 -56 0 1 0.2 0.2 {}
T {PA3} 95 -36 0 1 0.2 0.2 {}
T {PA4} 95 -16 0 1 0.2 0.2 {}
T {PB0} 95 4 0 1 0.2 0.2 {}
T {PB1} 95 24 0 1 0.2 0.2 {}
T {PB2} 95 44 0 1 0.2 0.2 {}
T {PB3} 95 64 0 1 0.2 0.2 {}
T {PB4} 95 84 0 1 0.2 0.2 {}
T {VDD} 5 -118 0 0 0.2 0.2 {}
T {VSS} 5 105 0 0 0.2 0.2 {}
T {@symname} -100 -170 0 0 0.25 0.25 {}
T {@name} -100 -152 0 0 0.2 0.2 {}
