v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -32.5 -82.5 -27.5 -77.5 {name=VDDA dir=inout}
B 5 27.5 -82.5 32.5 -77.5 {name=VDDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 7 -30 -80 -30 -60 {}
L 7 30 -80 30 -60 {}
L 7 0 60 0 80 {}
L 7 -100 0 -80 0 {}
L 7 80 0 100 0 {}
T {@symname} -35 -20 0 0 0.3 0.3 {}
T {@name} 40 65 0 0 0.2 0.2 {}
T {IN} -75 -6 0 0 0.15 0.15 {}
T {OUT} 50 -6 0 0 0.15 0.15 {}
T {VDDA} -45 -55 0 0 0.15 0.15 {}
T {VDDD} 15 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
