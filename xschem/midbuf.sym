v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PD dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=PDB dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VBP dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=MID dir=out}
L 7 -100 -40 -80 -40 {}
L 7 -100 -10 -80 -10 {}
L 7 -100 30 -80 30 {}
L 7 80 -30 100 -30 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
T {@symname} -30 -60 0 0 0.3 0.3 {}
T {@name} 40 85 0 0 0.2 0.2 {}
T {PD} -75 -46 0 0 0.15 0.15 {}
T {PDB} -75 -16 0 0 0.15 0.15 {}
T {VBP} -75 24 0 0 0.15 0.15 {}
T {MID} 50 -36 0 0 0.15 0.15 {}
T {VDDA} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
