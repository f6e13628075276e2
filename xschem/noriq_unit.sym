v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_unit.sym  Symbol of the cascoded NMOS unit source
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
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 80 0 100 0 {}
L 7 0 40 0 60 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SELN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VBNC dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {SELN} -75 -26 0 0 0.2 0.2 {}
T {VBN} -75 -6 0 0 0.2 0.2 {}
T {VBNC} -75 14 0 0 0.2 0.2 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -80 -70 0 0 0.25 0.25 {}
T {@name} -80 -52 0 0 0.2 0.2 {}
