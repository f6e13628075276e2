v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* noriq_cross.sym  Symbol of the crossing switches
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
L 7 -100 -30 -80 -30 {}
L 7 -100 -10 -80 -10 {}
L 7 -100 10 -80 10 {}
L 7 -100 30 -80 30 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 80 10 100 10 {}
L 7 80 30 100 30 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OA dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=OB dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=IA dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=IB dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=SAA dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SBB dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=SAB dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=SBA dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {SAA} -75 -36 0 0 0.2 0.2 {}
T {SBB} -75 -16 0 0 0.2 0.2 {}
T {SAB} -75 4 0 0 0.2 0.2 {}
T {SBA} -75 24 0 0 0.2 0.2 {}
T {OA} 75 -36 0 1 0.2 0.2 {}
T {OB} 75 -16 0 1 0.2 0.2 {}
T {IA} 75 4 0 1 0.2 0.2 {}
T {IB} 75 24 0 1 0.2 0.2 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -80 -110 0 0 0.25 0.25 {}
T {@name} -80 -92 0 0 0.2 0.2 {}
