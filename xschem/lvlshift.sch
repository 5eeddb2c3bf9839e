v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Level shifter, VDDA to VDDD} 0 -420 0 0 0.5 0.5 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=IN}
C {opin.sym} -300 -180 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MIN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=INB}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=VSS}
T {input inverter on VDDA, L 1 to cut its leakage in power-down at ff and 125 C} 140 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MIP L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 480 -300 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 520 -270 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 520 -300 0 0 {name=l8 lab=VDDA}
T {input inverter on VDDA, L 1 as MIN} 540 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 880 -300 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 920 -270 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 -300 0 0 {name=l12 lab=VSS}
T {pulls NB down, W 1 overpowers MP1 at VDDA 1.62 V and VDDD 1.98 V} 940 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l13 lab=NA}
C {lab_pin.sym} 1280 -300 0 0 {name=l14 lab=INB}
C {lab_pin.sym} 1320 -270 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1320 -300 0 0 {name=l16 lab=VSS}
T {matches MN1} 1340 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -50 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 80 -50 0 0 {name=l18 lab=NA}
C {lab_pin.sym} 120 -20 0 0 {name=l19 lab=VDDD}
C {lab_pin.sym} 120 -50 0 0 {name=l20 lab=VDDD}
T {weak cross-coupled load, L 0.5 lets the NMOS win} 140 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l21 lab=NA}
C {lab_pin.sym} 480 -50 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 520 -20 0 0 {name=l23 lab=VDDD}
C {lab_pin.sym} 520 -50 0 0 {name=l24 lab=VDDD}
T {matches MP1} 540 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -80 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 880 -50 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 920 -20 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -50 0 0 {name=l28 lab=VSS}
T {output inverter on VDDD} 940 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -50 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1280 -50 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1320 -20 0 0 {name=l31 lab=VDDD}
C {lab_pin.sym} 1320 -50 0 0 {name=l32 lab=VDDD}
T {output inverter on VDDD} 1340 -10 0 0 0.15 0.15 {}
