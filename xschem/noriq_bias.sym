v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_bias.sym  Symbol of the high-swing cascode bias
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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 7 -100 0 -80 0 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VBNC dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VMID dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IREF} -75 -6 0 0 0.2 0.2 {}
T {VBN} 75 -26 0 1 0.2 0.2 {}
T {VBNC} 75 -6 0 1 0.2 0.2 {}
T {VMID} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.25 0.25 {}
T {@name} -80 -92 0 0 0.2 0.2 {}
