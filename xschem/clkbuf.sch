v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer gated by PD} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=PD}
C {opin.sym} -400 -480 0 0 {name=p5 lab=CK}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -560 0 0 {name=MPSETB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 -560 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 120 -530 0 0 {name=l3 lab=SET_M}
C {lab_pin.sym} 120 -560 0 0 {name=l4 lab=VDDA}
T {set while CLK low, PD at the supply} 160 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -560 0 0 {name=MPSETA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 -590 0 0 {name=l5 lab=SET_M}
C {lab_pin.sym} 500 -560 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 540 -530 0 0 {name=l7 lab=SET}
C {lab_pin.sym} 540 -560 0 0 {name=l8 lab=VDDA}
T {set while CLK low, PD at the supply} 580 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -560 0 0 {name=MNSETA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -590 0 0 {name=l9 lab=SET}
C {lab_pin.sym} 920 -560 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 960 -530 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 -560 0 0 {name=l12 lab=VSS}
T {set while CLK low, PD at the supply} 1000 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -560 0 0 {name=MNSETB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -590 0 0 {name=l13 lab=SET}
C {lab_pin.sym} 1340 -560 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1380 -530 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 -560 0 0 {name=l16 lab=VSS}
T {set while CLK low, PD at the supply} 1420 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 -560 0 0 {name=MPLQB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 -590 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 1760 -560 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1800 -530 0 0 {name=l19 lab=LQ_M}
C {lab_pin.sym} 1800 -560 0 0 {name=l20 lab=VDDA}
T {latched enable, PD clears at once} 1840 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -560 0 0 {name=MPLQA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 0 {name=l21 lab=LQ_M}
C {lab_pin.sym} 2180 -560 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 2220 -530 0 0 {name=l23 lab=EN}
C {lab_pin.sym} 2220 -560 0 0 {name=l24 lab=VDDA}
T {latched enable, PD clears at once} 2260 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -390 0 0 {name=MNLQA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -420 0 0 {name=l25 lab=EN}
C {lab_pin.sym} 80 -390 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 120 -360 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 -390 0 0 {name=l28 lab=VSS}
T {latched enable, PD clears at once} 160 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -390 0 0 {name=MNLQB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -420 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 500 -390 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 540 -360 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 -390 0 0 {name=l32 lab=VSS}
T {latched enable, PD clears at once} 580 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -390 0 0 {name=MPLNB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 -420 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 920 -390 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 960 -360 0 0 {name=l35 lab=LN_M}
C {lab_pin.sym} 960 -390 0 0 {name=l36 lab=VDDA}
T {latch feedback} 1000 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -390 0 0 {name=MPLNA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -420 0 0 {name=l37 lab=LN_M}
C {lab_pin.sym} 1340 -390 0 0 {name=l38 lab=SET}
C {lab_pin.sym} 1380 -360 0 0 {name=l39 lab=ENB}
C {lab_pin.sym} 1380 -390 0 0 {name=l40 lab=VDDA}
T {latch feedback} 1420 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -390 0 0 {name=MNLNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -420 0 0 {name=l41 lab=ENB}
C {lab_pin.sym} 1760 -390 0 0 {name=l42 lab=SET}
C {lab_pin.sym} 1800 -360 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1800 -390 0 0 {name=l44 lab=VSS}
T {latch feedback} 1840 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -390 0 0 {name=MNLNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -420 0 0 {name=l45 lab=ENB}
C {lab_pin.sym} 2180 -390 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 2220 -360 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 -390 0 0 {name=l48 lab=VSS}
T {latch feedback} 2260 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -220 0 0 {name=MPGATEA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 -250 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 80 -220 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 120 -190 0 0 {name=l51 lab=CKN}
C {lab_pin.sym} 120 -220 0 0 {name=l52 lab=VDDA}
T {CK gate, CLK device at VSS} 160 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -220 0 0 {name=MPGATEB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 -250 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 500 -220 0 0 {name=l54 lab=CLK}
C {lab_pin.sym} 540 -190 0 0 {name=l55 lab=CKN}
C {lab_pin.sym} 540 -220 0 0 {name=l56 lab=VDDA}
T {CK gate, CLK device at VSS} 580 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -220 0 0 {name=MNGATEA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -250 0 0 {name=l57 lab=CKN}
C {lab_pin.sym} 920 -220 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 960 -190 0 0 {name=l59 lab=GATE_M}
C {lab_pin.sym} 960 -220 0 0 {name=l60 lab=VSS}
T {CK gate, CLK device at VSS} 1000 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -220 0 0 {name=MNGATEB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 0 {name=l61 lab=GATE_M}
C {lab_pin.sym} 1340 -220 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 1380 -190 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1380 -220 0 0 {name=l64 lab=VSS}
T {CK gate, CLK device at VSS} 1420 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 -220 0 0 {name=MPB0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 -250 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1760 -220 0 0 {name=l66 lab=CKN}
C {lab_pin.sym} 1800 -190 0 0 {name=l67 lab=CK1}
C {lab_pin.sym} 1800 -220 0 0 {name=l68 lab=VDDA}
T {gate output} 1840 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -220 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 0 {name=l69 lab=CK1}
C {lab_pin.sym} 2180 -220 0 0 {name=l70 lab=CKN}
C {lab_pin.sym} 2220 -190 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2220 -220 0 0 {name=l72 lab=VSS}
T {gate output} 2260 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -50 0 0 {name=MPB1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 80 -50 0 0 {name=l74 lab=CK1}
C {lab_pin.sym} 120 -20 0 0 {name=l75 lab=CK2}
C {lab_pin.sym} 120 -50 0 0 {name=l76 lab=VDDA}
T {taper} 160 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -50 0 0 {name=MNB1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -80 0 0 {name=l77 lab=CK2}
C {lab_pin.sym} 500 -50 0 0 {name=l78 lab=CK1}
C {lab_pin.sym} 540 -20 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 540 -50 0 0 {name=l80 lab=VSS}
T {taper} 580 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -50 0 0 {name=MPB2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 -80 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 920 -50 0 0 {name=l82 lab=CK2}
C {lab_pin.sym} 960 -20 0 0 {name=l83 lab=CK}
C {lab_pin.sym} 960 -50 0 0 {name=l84 lab=VDDA}
T {drives about 35 fF} 1000 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -50 0 0 {name=MNB2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 0 {name=l85 lab=CK}
C {lab_pin.sym} 1340 -50 0 0 {name=l86 lab=CK2}
C {lab_pin.sym} 1380 -20 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1380 -50 0 0 {name=l88 lab=VSS}
T {drives about 35 fF} 1420 -95 0 0 0.2 0.2 {}
C {devices/capa.sym} 1780 -50 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1780 -80 0 0 {name=l89 lab=SET}
C {lab_pin.sym} 1780 -20 0 0 {name=l90 lab=VSS}
T {wire} 1840 -95 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -50 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -80 0 0 {name=l91 lab=EN}
C {lab_pin.sym} 2200 -20 0 0 {name=l92 lab=VSS}
T {wire} 2260 -95 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 120 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 90 0 0 {name=l93 lab=ENB}
C {lab_pin.sym} 100 150 0 0 {name=l94 lab=VSS}
T {wire} 160 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 120 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 90 0 0 {name=l95 lab=CKN}
C {lab_pin.sym} 520 150 0 0 {name=l96 lab=VSS}
T {wire} 580 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 120 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 90 0 0 {name=l97 lab=CK1}
C {lab_pin.sym} 940 150 0 0 {name=l98 lab=VSS}
T {wire} 1000 75 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 120 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 90 0 0 {name=l99 lab=CK2}
C {lab_pin.sym} 1360 150 0 0 {name=l100 lab=VSS}
T {wire} 1420 75 0 0 0.2 0.2 {}
