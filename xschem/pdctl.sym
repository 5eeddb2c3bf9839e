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
B 5 -2.5 -142.5 2.5 -137.5 {name=VDDA dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=PD_N dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CK dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=CLK dir=in}
B 5 97.5 -92.5 102.5 -87.5 {name=PD dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=PDB dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=HX dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=HXB dir=out}
B 5 97.5 27.5 102.5 32.5 {name=HVY dir=out}
B 5 97.5 57.5 102.5 62.5 {name=HVYB dir=out}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
L 7 -100 -90 -80 -90 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -30 -80 -30 {}
L 7 80 -90 100 -90 {}
L 7 80 -60 100 -60 {}
L 7 80 -30 100 -30 {}
L 7 80 0 100 0 {}
L 7 80 30 100 30 {}
L 7 80 60 100 60 {}
T {@symname} -30 -110 0 0 0.3 0.3 {}
T {@name} 40 125 0 0 0.2 0.2 {}
T {VDDA} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 105 0 0 0.15 0.15 {}
T {PD_N} -75 -96 0 0 0.15 0.15 {}
T {CK} -75 -66 0 0 0.15 0.15 {}
T {CLK} -75 -36 0 0 0.15 0.15 {}
T {PD} 55 -96 0 0 0.15 0.15 {}
T {PDB} 45 -66 0 0 0.15 0.15 {}
T {HX} 55 -36 0 0 0.15 0.15 {}
T {HXB} 45 -6 0 0 0.15 0.15 {}
T {HVY} 45 24 0 0 0.15 0.15 {}
T {HVYB} 35 54 0 0 0.15 0.15 {}
