v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 40 125 0 0 0.2 0.2 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDDA dir=inout}
L 7 -40 -140 -40 -120 {}
T {VDDA} -35 -115 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=VSS dir=inout}
L 7 -40 120 -40 140 {}
T {VSS} -35 100 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=PD dir=in}
L 7 -100 -90 -80 -90 {}
T {PD} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=PDB dir=in}
L 7 -100 -60 -80 -60 {}
T {PDB} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VBN dir=in}
L 7 -100 -30 -80 -30 {}
T {VBN} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=REF dir=in}
L 7 -100 0 -80 0 {}
T {REF} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=MIDG dir=in}
L 7 -100 30 -80 30 {}
T {MIDG} -75 24 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=OUT dir=out}
L 7 80 -90 100 -90 {}
T {OUT} 50 -96 0 0 0.15 0.15 {}
