v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -75 80 -75 {}
L 4 80 -75 80 75 {}
L 4 80 75 -80 75 {}
L 4 -80 75 -80 -75 {}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 40 80 0 0 0.2 0.2 {}
B 5 -42.5 -97.5 -37.5 -92.5 {name=VDDA dir=inout}
L 7 -40 -95 -40 -75 {}
T {VDDA} -35 -70 0 0 0.15 0.15 {}
B 5 -42.5 92.5 -37.5 97.5 {name=VSS dir=inout}
L 7 -40 75 -40 95 {}
T {VSS} -35 55 0 0 0.15 0.15 {}
B 5 -102.5 -47.5 -97.5 -42.5 {name=PDB dir=in}
L 7 -100 -45 -80 -45 {}
T {PDB} -75 -51 0 0 0.15 0.15 {}
B 5 -102.5 -17.5 -97.5 -12.5 {name=VBN dir=in}
L 7 -100 -15 -80 -15 {}
T {VBN} -75 -21 0 0 0.15 0.15 {}
B 5 -102.5 12.5 -97.5 17.5 {name=INP dir=in}
L 7 -100 15 -80 15 {}
T {INP} -75 9 0 0 0.15 0.15 {}
B 5 -102.5 42.5 -97.5 47.5 {name=INN dir=in}
L 7 -100 45 -80 45 {}
T {INN} -75 39 0 0 0.15 0.15 {}
B 5 97.5 -47.5 102.5 -42.5 {name=OUT dir=inout}
L 7 80 -45 100 -45 {}
T {OUT} 40 -51 0 0 0.15 0.15 {}
