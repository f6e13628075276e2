v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_monitor.sym  Symbol of the divide-by-8 Johnson ring monitor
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
L 4 -90 -50 90 -50 {}
L 4 -90 50 90 50 {}
L 4 -90 -50 -90 50 {}
L 4 90 -50 90 50 {}
L 7 -110 -10 -90 -10 {}
L 7 -110 10 -90 10 {}
L 7 90 -30 110 -30 {}
L 7 90 -10 110 -10 {}
L 7 90 10 110 10 {}
L 7 90 30 110 30 {}
L 7 0 -70 0 -50 {}
L 7 0 50 0 70 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=IN dir=in}
B 5 -112.5 7.5 -107.5 12.5 {name=DUMMY dir=in}
B 5 107.5 -32.5 112.5 -27.5 {name=M0 dir=out}
B 5 107.5 -12.5 112.5 -7.5 {name=M1 dir=out}
B 5 107.5 7.5 112.5 12.5 {name=M2 dir=out}
B 5 107.5 27.5 112.5 32.5 {name=M3 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {IN} -85 -16 0 0 0.2 0.2 {}
T {DUMMY} -85 4 0 0 0.2 0.2 {}
T {M0} 85 -36 0 1 0.2 0.2 {}
T {M1} 85 -16 0 1 0.2 0.2 {}
T {M2} 85 4 0 1 0.2 0.2 {}
T {M3} 85 24 0 1 0.2 0.2 {}
T {VDD} 5 -70 0 0 0.2 0.2 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {@symname} -90 -100 0 0 0.25 0.25 {}
T {@name} -90 -78 0 0 0.2 0.2 {}
