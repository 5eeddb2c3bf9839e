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
B 5 -102.5 -42.5 -97.5 -37.5 {name=CK dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RAW dir=out}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 0 -80 0 {}
L 7 -100 30 -80 30 {}
L 7 80 0 100 0 {}
T {@symname} -40 -70 0 0 0.3 0.3 {}
T {@name} 40 85 0 0 0.2 0.2 {}
T {VDDA} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {CK} -75 -46 0 0 0.15 0.15 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
T {INN} -75 24 0 0 0.15 0.15 {}
T {RAW} 50 -6 0 0 0.15 0.15 {}
