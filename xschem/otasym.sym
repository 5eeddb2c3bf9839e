v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 40 95 0 0 0.2 0.2 {}
B 5 -42.5 -112.5 -37.5 -107.5 {name=VDDA dir=inout}
L 7 -40 -110 -40 -90 {}
T {VDDA} -35 -85 0 0 0.15 0.15 {}
B 5 -42.5 107.5 -37.5 112.5 {name=VSS dir=inout}
L 7 -40 90 -40 110 {}
T {VSS} -35 70 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PD dir=in}
L 7 -100 -60 -80 -60 {}
T {PD} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=PDB dir=in}
L 7 -100 -30 -80 -30 {}
T {PDB} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
L 7 -100 0 -80 0 {}
T {VBN} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INP dir=in}
L 7 -100 30 -80 30 {}
T {INP} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=INN dir=in}
L 7 -100 60 -80 60 {}
T {INN} -75 54 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=inout}
L 7 80 -60 100 -60 {}
T {OUT} 40 -66 0 0 0.15 0.15 {}
