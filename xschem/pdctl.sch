v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down control and release sequence} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=PD_N}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=CK}
C {opin.sym} -400 -480 0 0 {name=p5 lab=PD}
C {opin.sym} -400 -450 0 0 {name=p6 lab=PDB}
C {opin.sym} -400 -420 0 0 {name=p7 lab=HX}
C {opin.sym} -400 -390 0 0 {name=p8 lab=HXB}
C {opin.sym} -400 -360 0 0 {name=p9 lab=HVY}
C {opin.sym} -400 -330 0 0 {name=p10 lab=HVYB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MPOR L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 -560 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 120 -530 0 0 {name=l3 lab=UP}
C {lab_pin.sym} 120 -560 0 0 {name=l4 lab=VDDA}
T {POR pull-up, beats MNOR near |Vtp| + 0.2 V} 160 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -560 0 0 {name=MNOR1 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -590 0 0 {name=l5 lab=UP}
C {lab_pin.sym} 500 -560 0 0 {name=l6 lab=UPB}
C {lab_pin.sym} 540 -530 0 0 {name=l7 lab=UPS}
C {lab_pin.sym} 540 -560 0 0 {name=l8 lab=VSS}
T {POR pull-down, lvt holds UP low at low VDDA} 580 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -560 0 0 {name=MNOR2 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -590 0 0 {name=l9 lab=UPS}
C {lab_pin.sym} 920 -560 0 0 {name=l10 lab=UPB}
C {lab_pin.sym} 960 -530 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 -560 0 0 {name=l12 lab=VSS}
T {stacked, two off once up} 1000 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -560 0 0 {name=MPPOR L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -590 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 1340 -560 0 0 {name=l14 lab=UP}
C {lab_pin.sym} 1380 -530 0 0 {name=l15 lab=UPB}
C {lab_pin.sym} 1380 -560 0 0 {name=l16 lab=VDDA}
T {POR feedback, standard Vt keeps UPB up at low VDDA} 1420 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -560 0 0 {name=MNPOR L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -590 0 0 {name=l17 lab=UPB}
C {lab_pin.sym} 1760 -560 0 0 {name=l18 lab=UP}
C {lab_pin.sym} 1800 -530 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1800 -560 0 0 {name=l20 lab=VSS}
T {POR feedback} 1840 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -560 0 0 {name=CUP W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 -590 0 0 {name=l21 lab=UP}
C {lab_pin.sym} 2200 -530 0 0 {name=l22 lab=VSS}
T {32 fF, UP starts low} 2260 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -390 0 0 {name=CUPB W=4 L=4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 -420 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 100 -360 0 0 {name=l24 lab=UPB}
T {32 fF, UPB starts high} 160 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -390 0 0 {name=MPPDGA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 -420 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 500 -390 0 0 {name=l26 lab=PD_N}
C {lab_pin.sym} 540 -360 0 0 {name=l27 lab=PD0}
C {lab_pin.sym} 540 -390 0 0 {name=l28 lab=VDDA}
T {PD unless PD_N and UP} 580 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -390 0 0 {name=MPPDGB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 -420 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 920 -390 0 0 {name=l30 lab=UP}
C {lab_pin.sym} 960 -360 0 0 {name=l31 lab=PD0}
C {lab_pin.sym} 960 -390 0 0 {name=l32 lab=VDDA}
T {PD unless PD_N and UP} 1000 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -390 0 0 {name=MNPDGA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -420 0 0 {name=l33 lab=PD0}
C {lab_pin.sym} 1340 -390 0 0 {name=l34 lab=PD_N}
C {lab_pin.sym} 1380 -360 0 0 {name=l35 lab=PDG_M}
C {lab_pin.sym} 1380 -390 0 0 {name=l36 lab=VSS}
T {PD unless PD_N and UP} 1420 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -390 0 0 {name=MNPDGB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -420 0 0 {name=l37 lab=PDG_M}
C {lab_pin.sym} 1760 -390 0 0 {name=l38 lab=UP}
C {lab_pin.sym} 1800 -360 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1800 -390 0 0 {name=l40 lab=VSS}
T {PD unless PD_N and UP} 1840 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -390 0 0 {name=MPPDB L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 -420 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 2180 -390 0 0 {name=l42 lab=PD0}
C {lab_pin.sym} 2220 -360 0 0 {name=l43 lab=PDB}
C {lab_pin.sym} 2220 -390 0 0 {name=l44 lab=VDDA}
T {PDB driver} 2260 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -220 0 0 {name=MNPDB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -250 0 0 {name=l45 lab=PDB}
C {lab_pin.sym} 80 -220 0 0 {name=l46 lab=PD0}
C {lab_pin.sym} 120 -190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 120 -220 0 0 {name=l48 lab=VSS}
T {PDB driver} 160 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -220 0 0 {name=MPPD L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 -250 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 500 -220 0 0 {name=l50 lab=PDB}
C {lab_pin.sym} 540 -190 0 0 {name=l51 lab=PD}
C {lab_pin.sym} 540 -220 0 0 {name=l52 lab=VDDA}
T {PD driver} 580 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -220 0 0 {name=MNPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -250 0 0 {name=l53 lab=PD}
C {lab_pin.sym} 920 -220 0 0 {name=l54 lab=PDB}
C {lab_pin.sym} 960 -190 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 960 -220 0 0 {name=l56 lab=VSS}
T {PD driver} 1000 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -220 0 0 {name=MPCKB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 1340 -220 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 1380 -190 0 0 {name=l59 lab=CKB}
C {lab_pin.sym} 1380 -220 0 0 {name=l60 lab=VDDA}
T {CK complement} 1420 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -220 0 0 {name=MNCKB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -250 0 0 {name=l61 lab=CKB}
C {lab_pin.sym} 1760 -220 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 1800 -190 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1800 -220 0 0 {name=l64 lab=VSS}
T {CK complement} 1840 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -220 0 0 {name=MPGLB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 2180 -220 0 0 {name=l66 lab=PHD}
C {lab_pin.sym} 2220 -190 0 0 {name=l67 lab=GL_M}
C {lab_pin.sym} 2220 -220 0 0 {name=l68 lab=VDDA}
T {low phase, waits for PH to end} 2260 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -50 0 0 {name=MPGLA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=l69 lab=GL_M}
C {lab_pin.sym} 80 -50 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 120 -20 0 0 {name=l71 lab=PL}
C {lab_pin.sym} 120 -50 0 0 {name=l72 lab=VDDA}
T {low phase, waits for PH to end} 160 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -50 0 0 {name=MNGLA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -80 0 0 {name=l73 lab=PL}
C {lab_pin.sym} 500 -50 0 0 {name=l74 lab=CK}
C {lab_pin.sym} 540 -20 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 540 -50 0 0 {name=l76 lab=VSS}
T {low phase, waits for PH to end} 580 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -50 0 0 {name=MNGLB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -80 0 0 {name=l77 lab=PL}
C {lab_pin.sym} 920 -50 0 0 {name=l78 lab=PHD}
C {lab_pin.sym} 960 -20 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 960 -50 0 0 {name=l80 lab=VSS}
T {low phase, waits for PH to end} 1000 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -50 0 0 {name=MPGHB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 -80 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 1340 -50 0 0 {name=l82 lab=PLD}
C {lab_pin.sym} 1380 -20 0 0 {name=l83 lab=GH_M}
C {lab_pin.sym} 1380 -50 0 0 {name=l84 lab=VDDA}
T {high phase, waits for PL to end} 1420 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 -50 0 0 {name=MPGHA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 -80 0 0 {name=l85 lab=GH_M}
C {lab_pin.sym} 1760 -50 0 0 {name=l86 lab=CKB}
C {lab_pin.sym} 1800 -20 0 0 {name=l87 lab=PH}
C {lab_pin.sym} 1800 -50 0 0 {name=l88 lab=VDDA}
T {high phase, waits for PL to end} 1840 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -50 0 0 {name=MNGHA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -80 0 0 {name=l89 lab=PH}
C {lab_pin.sym} 2180 -50 0 0 {name=l90 lab=CKB}
C {lab_pin.sym} 2220 -20 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2220 -50 0 0 {name=l92 lab=VSS}
T {high phase, waits for PL to end} 2260 -95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=MNGHB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l93 lab=PH}
C {lab_pin.sym} 80 120 0 0 {name=l94 lab=PLD}
C {lab_pin.sym} 120 150 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 120 120 0 0 {name=l96 lab=VSS}
T {high phase, waits for PL to end} 160 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 120 0 0 {name=MPPLB L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 90 0 0 {name=l97 lab=VDDA}
C {lab_pin.sym} 500 120 0 0 {name=l98 lab=PL}
C {lab_pin.sym} 540 150 0 0 {name=l99 lab=PLB}
C {lab_pin.sym} 540 120 0 0 {name=l100 lab=VDDA}
T {low phase complement, 6 gates} 580 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 0 {name=MNPLB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 90 0 0 {name=l101 lab=PLB}
C {lab_pin.sym} 920 120 0 0 {name=l102 lab=PL}
C {lab_pin.sym} 960 150 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 960 120 0 0 {name=l104 lab=VSS}
T {low phase complement, 6 gates} 1000 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 120 0 0 {name=MPPHB L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 90 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 1340 120 0 0 {name=l106 lab=PH}
C {lab_pin.sym} 1380 150 0 0 {name=l107 lab=PHB}
C {lab_pin.sym} 1380 120 0 0 {name=l108 lab=VDDA}
T {high phase complement, 6 gates} 1420 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 120 0 0 {name=MNPHB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 90 0 0 {name=l109 lab=PHB}
C {lab_pin.sym} 1760 120 0 0 {name=l110 lab=PH}
C {lab_pin.sym} 1800 150 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1800 120 0 0 {name=l112 lab=VSS}
T {high phase complement, 6 gates} 1840 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 120 0 0 {name=MPPLD L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=l113 lab=VDDA}
C {lab_pin.sym} 2180 120 0 0 {name=l114 lab=PLB}
C {lab_pin.sym} 2220 150 0 0 {name=l115 lab=PLD}
C {lab_pin.sym} 2220 120 0 0 {name=l116 lab=VDDA}
T {gap delay} 2260 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 290 0 0 {name=MNPLD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 260 0 0 {name=l117 lab=PLD}
C {lab_pin.sym} 80 290 0 0 {name=l118 lab=PLB}
C {lab_pin.sym} 120 320 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 120 290 0 0 {name=l120 lab=VSS}
T {gap delay} 160 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 290 0 0 {name=MPPHD L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 260 0 0 {name=l121 lab=VDDA}
C {lab_pin.sym} 500 290 0 0 {name=l122 lab=PHB}
C {lab_pin.sym} 540 320 0 0 {name=l123 lab=PHD}
C {lab_pin.sym} 540 290 0 0 {name=l124 lab=VDDA}
T {gap delay} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 290 0 0 {name=MNPHD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 260 0 0 {name=l125 lab=PHD}
C {lab_pin.sym} 920 290 0 0 {name=l126 lab=PHB}
C {lab_pin.sym} 960 320 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 960 290 0 0 {name=l128 lab=VSS}
T {gap delay} 1000 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 290 0 0 {name=MNF1T1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 260 0 0 {name=l129 lab=F1_A}
C {lab_pin.sym} 1340 290 0 0 {name=l130 lab=PL}
C {lab_pin.sym} 1380 320 0 0 {name=l131 lab=PDB}
C {lab_pin.sym} 1380 290 0 0 {name=l132 lab=VSS}
T {flop 1 master in} 1420 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 290 0 0 {name=MPF1T1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 260 0 0 {name=l133 lab=PDB}
C {lab_pin.sym} 1760 290 0 0 {name=l134 lab=PLB}
C {lab_pin.sym} 1800 320 0 0 {name=l135 lab=F1_A}
C {lab_pin.sym} 1800 290 0 0 {name=l136 lab=VDDA}
T {flop 1 master in} 1840 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 290 0 0 {name=MPF1G1A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 260 0 0 {name=l137 lab=VDDA}
C {lab_pin.sym} 2180 290 0 0 {name=l138 lab=F1_A}
C {lab_pin.sym} 2220 320 0 0 {name=l139 lab=F1_B}
C {lab_pin.sym} 2220 290 0 0 {name=l140 lab=VDDA}
T {flop 1 master, reset} 2260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 460 0 0 {name=MPF1G1B L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l141 lab=VDDA}
C {lab_pin.sym} 80 460 0 0 {name=l142 lab=PDB}
C {lab_pin.sym} 120 490 0 0 {name=l143 lab=F1_B}
C {lab_pin.sym} 120 460 0 0 {name=l144 lab=VDDA}
T {flop 1 master, reset} 160 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 460 0 0 {name=MNF1G1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l145 lab=F1_B}
C {lab_pin.sym} 500 460 0 0 {name=l146 lab=F1_A}
C {lab_pin.sym} 540 490 0 0 {name=l147 lab=F1G1_M}
C {lab_pin.sym} 540 460 0 0 {name=l148 lab=VSS}
T {flop 1 master, reset} 580 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 460 0 0 {name=MNF1G1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 430 0 0 {name=l149 lab=F1G1_M}
C {lab_pin.sym} 920 460 0 0 {name=l150 lab=PDB}
C {lab_pin.sym} 960 490 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 960 460 0 0 {name=l152 lab=VSS}
T {flop 1 master, reset} 1000 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 460 0 0 {name=MPF1I1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 430 0 0 {name=l153 lab=VDDA}
C {lab_pin.sym} 1340 460 0 0 {name=l154 lab=F1_B}
C {lab_pin.sym} 1380 490 0 0 {name=l155 lab=F1_AF}
C {lab_pin.sym} 1380 460 0 0 {name=l156 lab=VDDA}
T {flop 1 master keep} 1420 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 460 0 0 {name=MNF1I1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 430 0 0 {name=l157 lab=F1_AF}
C {lab_pin.sym} 1760 460 0 0 {name=l158 lab=F1_B}
C {lab_pin.sym} 1800 490 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1800 460 0 0 {name=l160 lab=VSS}
T {flop 1 master keep} 1840 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 460 0 0 {name=MNF1T2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 0 {name=l161 lab=F1_A}
C {lab_pin.sym} 2180 460 0 0 {name=l162 lab=PLB}
C {lab_pin.sym} 2220 490 0 0 {name=l163 lab=F1_AF}
C {lab_pin.sym} 2220 460 0 0 {name=l164 lab=VSS}
T {flop 1 master keep} 2260 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 630 0 0 {name=MPF1T2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 600 0 0 {name=l165 lab=F1_AF}
C {lab_pin.sym} 80 630 0 0 {name=l166 lab=PL}
C {lab_pin.sym} 120 660 0 0 {name=l167 lab=F1_A}
C {lab_pin.sym} 120 630 0 0 {name=l168 lab=VDDA}
T {flop 1 master keep} 160 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 630 0 0 {name=MNF1T3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 600 0 0 {name=l169 lab=F1_C}
C {lab_pin.sym} 500 630 0 0 {name=l170 lab=PH}
C {lab_pin.sym} 540 660 0 0 {name=l171 lab=F1_B}
C {lab_pin.sym} 540 630 0 0 {name=l172 lab=VSS}
T {flop 1 slave in} 580 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 630 0 0 {name=MPF1T3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 600 0 0 {name=l173 lab=F1_B}
C {lab_pin.sym} 920 630 0 0 {name=l174 lab=PHB}
C {lab_pin.sym} 960 660 0 0 {name=l175 lab=F1_C}
C {lab_pin.sym} 960 630 0 0 {name=l176 lab=VDDA}
T {flop 1 slave in} 1000 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 630 0 0 {name=MPF1G2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l177 lab=VDDA}
C {lab_pin.sym} 1340 630 0 0 {name=l178 lab=PD}
C {lab_pin.sym} 1380 660 0 0 {name=l179 lab=F1G2_M}
C {lab_pin.sym} 1380 630 0 0 {name=l180 lab=VDDA}
T {flop 1 slave, reset} 1420 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 630 0 0 {name=MPF1G2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 600 0 0 {name=l181 lab=F1G2_M}
C {lab_pin.sym} 1760 630 0 0 {name=l182 lab=F1_C}
C {lab_pin.sym} 1800 660 0 0 {name=l183 lab=Q1}
C {lab_pin.sym} 1800 630 0 0 {name=l184 lab=VDDA}
T {flop 1 slave, reset} 1840 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 630 0 0 {name=MNF1G2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 600 0 0 {name=l185 lab=Q1}
C {lab_pin.sym} 2180 630 0 0 {name=l186 lab=F1_C}
C {lab_pin.sym} 2220 660 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 2220 630 0 0 {name=l188 lab=VSS}
T {flop 1 slave, reset} 2260 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MNF1G2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l189 lab=Q1}
C {lab_pin.sym} 80 800 0 0 {name=l190 lab=PD}
C {lab_pin.sym} 120 830 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 120 800 0 0 {name=l192 lab=VSS}
T {flop 1 slave, reset} 160 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 800 0 0 {name=MPF1I2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l193 lab=VDDA}
C {lab_pin.sym} 500 800 0 0 {name=l194 lab=Q1}
C {lab_pin.sym} 540 830 0 0 {name=l195 lab=F1_CF}
C {lab_pin.sym} 540 800 0 0 {name=l196 lab=VDDA}
T {flop 1 slave keep} 580 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=MNF1I2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l197 lab=F1_CF}
C {lab_pin.sym} 920 800 0 0 {name=l198 lab=Q1}
C {lab_pin.sym} 960 830 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 960 800 0 0 {name=l200 lab=VSS}
T {flop 1 slave keep} 1000 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 800 0 0 {name=MNF1T4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 770 0 0 {name=l201 lab=F1_C}
C {lab_pin.sym} 1340 800 0 0 {name=l202 lab=PHB}
C {lab_pin.sym} 1380 830 0 0 {name=l203 lab=F1_CF}
C {lab_pin.sym} 1380 800 0 0 {name=l204 lab=VSS}
T {flop 1 slave keep} 1420 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 800 0 0 {name=MPF1T4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l205 lab=F1_CF}
C {lab_pin.sym} 1760 800 0 0 {name=l206 lab=PH}
C {lab_pin.sym} 1800 830 0 0 {name=l207 lab=F1_C}
C {lab_pin.sym} 1800 800 0 0 {name=l208 lab=VDDA}
T {flop 1 slave keep} 1840 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MNF2T1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l209 lab=F2_A}
C {lab_pin.sym} 2180 800 0 0 {name=l210 lab=PL}
C {lab_pin.sym} 2220 830 0 0 {name=l211 lab=Q1}
C {lab_pin.sym} 2220 800 0 0 {name=l212 lab=VSS}
T {flop 2 master in} 2260 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 970 0 0 {name=MPF2T1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 940 0 0 {name=l213 lab=Q1}
C {lab_pin.sym} 80 970 0 0 {name=l214 lab=PLB}
C {lab_pin.sym} 120 1000 0 0 {name=l215 lab=F2_A}
C {lab_pin.sym} 120 970 0 0 {name=l216 lab=VDDA}
T {flop 2 master in} 160 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 970 0 0 {name=MPF2G1A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 940 0 0 {name=l217 lab=VDDA}
C {lab_pin.sym} 500 970 0 0 {name=l218 lab=F2_A}
C {lab_pin.sym} 540 1000 0 0 {name=l219 lab=F2_B}
C {lab_pin.sym} 540 970 0 0 {name=l220 lab=VDDA}
T {flop 2 master, reset} 580 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 970 0 0 {name=MPF2G1B L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 940 0 0 {name=l221 lab=VDDA}
C {lab_pin.sym} 920 970 0 0 {name=l222 lab=PDB}
C {lab_pin.sym} 960 1000 0 0 {name=l223 lab=F2_B}
C {lab_pin.sym} 960 970 0 0 {name=l224 lab=VDDA}
T {flop 2 master, reset} 1000 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 970 0 0 {name=MNF2G1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 940 0 0 {name=l225 lab=F2_B}
C {lab_pin.sym} 1340 970 0 0 {name=l226 lab=F2_A}
C {lab_pin.sym} 1380 1000 0 0 {name=l227 lab=F2G1_M}
C {lab_pin.sym} 1380 970 0 0 {name=l228 lab=VSS}
T {flop 2 master, reset} 1420 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 970 0 0 {name=MNF2G1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 940 0 0 {name=l229 lab=F2G1_M}
C {lab_pin.sym} 1760 970 0 0 {name=l230 lab=PDB}
C {lab_pin.sym} 1800 1000 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 1800 970 0 0 {name=l232 lab=VSS}
T {flop 2 master, reset} 1840 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 970 0 0 {name=MPF2I1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 940 0 0 {name=l233 lab=VDDA}
C {lab_pin.sym} 2180 970 0 0 {name=l234 lab=F2_B}
C {lab_pin.sym} 2220 1000 0 0 {name=l235 lab=F2_AF}
C {lab_pin.sym} 2220 970 0 0 {name=l236 lab=VDDA}
T {flop 2 master keep} 2260 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1140 0 0 {name=MNF2I1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1110 0 0 {name=l237 lab=F2_AF}
C {lab_pin.sym} 80 1140 0 0 {name=l238 lab=F2_B}
C {lab_pin.sym} 120 1170 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 120 1140 0 0 {name=l240 lab=VSS}
T {flop 2 master keep} 160 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1140 0 0 {name=MNF2T2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1110 0 0 {name=l241 lab=F2_A}
C {lab_pin.sym} 500 1140 0 0 {name=l242 lab=PLB}
C {lab_pin.sym} 540 1170 0 0 {name=l243 lab=F2_AF}
C {lab_pin.sym} 540 1140 0 0 {name=l244 lab=VSS}
T {flop 2 master keep} 580 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 1140 0 0 {name=MPF2T2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 1110 0 0 {name=l245 lab=F2_AF}
C {lab_pin.sym} 920 1140 0 0 {name=l246 lab=PL}
C {lab_pin.sym} 960 1170 0 0 {name=l247 lab=F2_A}
C {lab_pin.sym} 960 1140 0 0 {name=l248 lab=VDDA}
T {flop 2 master keep} 1000 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1140 0 0 {name=MNF2T3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1110 0 0 {name=l249 lab=F2_C}
C {lab_pin.sym} 1340 1140 0 0 {name=l250 lab=PH}
C {lab_pin.sym} 1380 1170 0 0 {name=l251 lab=F2_B}
C {lab_pin.sym} 1380 1140 0 0 {name=l252 lab=VSS}
T {flop 2 slave in} 1420 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 1140 0 0 {name=MPF2T3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 1110 0 0 {name=l253 lab=F2_B}
C {lab_pin.sym} 1760 1140 0 0 {name=l254 lab=PHB}
C {lab_pin.sym} 1800 1170 0 0 {name=l255 lab=F2_C}
C {lab_pin.sym} 1800 1140 0 0 {name=l256 lab=VDDA}
T {flop 2 slave in} 1840 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 1140 0 0 {name=MPF2G2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 1110 0 0 {name=l257 lab=VDDA}
C {lab_pin.sym} 2180 1140 0 0 {name=l258 lab=PD}
C {lab_pin.sym} 2220 1170 0 0 {name=l259 lab=F2G2_M}
C {lab_pin.sym} 2220 1140 0 0 {name=l260 lab=VDDA}
T {flop 2 slave, reset} 2260 1095 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1310 0 0 {name=MPF2G2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1280 0 0 {name=l261 lab=F2G2_M}
C {lab_pin.sym} 80 1310 0 0 {name=l262 lab=F2_C}
C {lab_pin.sym} 120 1340 0 0 {name=l263 lab=Q2}
C {lab_pin.sym} 120 1310 0 0 {name=l264 lab=VDDA}
T {flop 2 slave, reset} 160 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1310 0 0 {name=MNF2G2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1280 0 0 {name=l265 lab=Q2}
C {lab_pin.sym} 500 1310 0 0 {name=l266 lab=F2_C}
C {lab_pin.sym} 540 1340 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 540 1310 0 0 {name=l268 lab=VSS}
T {flop 2 slave, reset} 580 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1310 0 0 {name=MNF2G2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1280 0 0 {name=l269 lab=Q2}
C {lab_pin.sym} 920 1310 0 0 {name=l270 lab=PD}
C {lab_pin.sym} 960 1340 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 960 1310 0 0 {name=l272 lab=VSS}
T {flop 2 slave, reset} 1000 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 1310 0 0 {name=MPF2I2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 1280 0 0 {name=l273 lab=VDDA}
C {lab_pin.sym} 1340 1310 0 0 {name=l274 lab=Q2}
C {lab_pin.sym} 1380 1340 0 0 {name=l275 lab=F2_CF}
C {lab_pin.sym} 1380 1310 0 0 {name=l276 lab=VDDA}
T {flop 2 slave keep} 1420 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1310 0 0 {name=MNF2I2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1280 0 0 {name=l277 lab=F2_CF}
C {lab_pin.sym} 1760 1310 0 0 {name=l278 lab=Q2}
C {lab_pin.sym} 1800 1340 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1800 1310 0 0 {name=l280 lab=VSS}
T {flop 2 slave keep} 1840 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1310 0 0 {name=MNF2T4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1280 0 0 {name=l281 lab=F2_C}
C {lab_pin.sym} 2180 1310 0 0 {name=l282 lab=PHB}
C {lab_pin.sym} 2220 1340 0 0 {name=l283 lab=F2_CF}
C {lab_pin.sym} 2220 1310 0 0 {name=l284 lab=VSS}
T {flop 2 slave keep} 2260 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1480 0 0 {name=MPF2T4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1450 0 0 {name=l285 lab=F2_CF}
C {lab_pin.sym} 80 1480 0 0 {name=l286 lab=PH}
C {lab_pin.sym} 120 1510 0 0 {name=l287 lab=F2_C}
C {lab_pin.sym} 120 1480 0 0 {name=l288 lab=VDDA}
T {flop 2 slave keep} 160 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1480 0 0 {name=MNF3T1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1450 0 0 {name=l289 lab=F3_A}
C {lab_pin.sym} 500 1480 0 0 {name=l290 lab=PH}
C {lab_pin.sym} 540 1510 0 0 {name=l291 lab=Q2}
C {lab_pin.sym} 540 1480 0 0 {name=l292 lab=VSS}
T {flop 3, falling master in} 580 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 1480 0 0 {name=MPF3T1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 1450 0 0 {name=l293 lab=Q2}
C {lab_pin.sym} 920 1480 0 0 {name=l294 lab=PHB}
C {lab_pin.sym} 960 1510 0 0 {name=l295 lab=F3_A}
C {lab_pin.sym} 960 1480 0 0 {name=l296 lab=VDDA}
T {flop 3, falling master in} 1000 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 1480 0 0 {name=MPF3G1A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 1450 0 0 {name=l297 lab=VDDA}
C {lab_pin.sym} 1340 1480 0 0 {name=l298 lab=F3_A}
C {lab_pin.sym} 1380 1510 0 0 {name=l299 lab=F3_B}
C {lab_pin.sym} 1380 1480 0 0 {name=l300 lab=VDDA}
T {flop 3, falling master, reset} 1420 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 1480 0 0 {name=MPF3G1B L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 1450 0 0 {name=l301 lab=VDDA}
C {lab_pin.sym} 1760 1480 0 0 {name=l302 lab=PDB}
C {lab_pin.sym} 1800 1510 0 0 {name=l303 lab=F3_B}
C {lab_pin.sym} 1800 1480 0 0 {name=l304 lab=VDDA}
T {flop 3, falling master, reset} 1840 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1480 0 0 {name=MNF3G1A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1450 0 0 {name=l305 lab=F3_B}
C {lab_pin.sym} 2180 1480 0 0 {name=l306 lab=F3_A}
C {lab_pin.sym} 2220 1510 0 0 {name=l307 lab=F3G1_M}
C {lab_pin.sym} 2220 1480 0 0 {name=l308 lab=VSS}
T {flop 3, falling master, reset} 2260 1435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1650 0 0 {name=MNF3G1B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1620 0 0 {name=l309 lab=F3G1_M}
C {lab_pin.sym} 80 1650 0 0 {name=l310 lab=PDB}
C {lab_pin.sym} 120 1680 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 120 1650 0 0 {name=l312 lab=VSS}
T {flop 3, falling master, reset} 160 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 1650 0 0 {name=MPF3I1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 1620 0 0 {name=l313 lab=VDDA}
C {lab_pin.sym} 500 1650 0 0 {name=l314 lab=F3_B}
C {lab_pin.sym} 540 1680 0 0 {name=l315 lab=F3_AF}
C {lab_pin.sym} 540 1650 0 0 {name=l316 lab=VDDA}
T {flop 3, falling master keep} 580 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1650 0 0 {name=MNF3I1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1620 0 0 {name=l317 lab=F3_AF}
C {lab_pin.sym} 920 1650 0 0 {name=l318 lab=F3_B}
C {lab_pin.sym} 960 1680 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 960 1650 0 0 {name=l320 lab=VSS}
T {flop 3, falling master keep} 1000 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1650 0 0 {name=MNF3T2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1620 0 0 {name=l321 lab=F3_A}
C {lab_pin.sym} 1340 1650 0 0 {name=l322 lab=PHB}
C {lab_pin.sym} 1380 1680 0 0 {name=l323 lab=F3_AF}
C {lab_pin.sym} 1380 1650 0 0 {name=l324 lab=VSS}
T {flop 3, falling master keep} 1420 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 1650 0 0 {name=MPF3T2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 1620 0 0 {name=l325 lab=F3_AF}
C {lab_pin.sym} 1760 1650 0 0 {name=l326 lab=PH}
C {lab_pin.sym} 1800 1680 0 0 {name=l327 lab=F3_A}
C {lab_pin.sym} 1800 1650 0 0 {name=l328 lab=VDDA}
T {flop 3, falling master keep} 1840 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1650 0 0 {name=MNF3T3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1620 0 0 {name=l329 lab=F3_C}
C {lab_pin.sym} 2180 1650 0 0 {name=l330 lab=PL}
C {lab_pin.sym} 2220 1680 0 0 {name=l331 lab=F3_B}
C {lab_pin.sym} 2220 1650 0 0 {name=l332 lab=VSS}
T {flop 3, falling slave in} 2260 1605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1820 0 0 {name=MPF3T3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1790 0 0 {name=l333 lab=F3_B}
C {lab_pin.sym} 80 1820 0 0 {name=l334 lab=PLB}
C {lab_pin.sym} 120 1850 0 0 {name=l335 lab=F3_C}
C {lab_pin.sym} 120 1820 0 0 {name=l336 lab=VDDA}
T {flop 3, falling slave in} 160 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 1820 0 0 {name=MPF3G2B L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 1790 0 0 {name=l337 lab=VDDA}
C {lab_pin.sym} 500 1820 0 0 {name=l338 lab=PD}
C {lab_pin.sym} 540 1850 0 0 {name=l339 lab=F3G2_M}
C {lab_pin.sym} 540 1820 0 0 {name=l340 lab=VDDA}
T {flop 3, falling slave, reset} 580 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 1820 0 0 {name=MPF3G2A L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 1790 0 0 {name=l341 lab=F3G2_M}
C {lab_pin.sym} 920 1820 0 0 {name=l342 lab=F3_C}
C {lab_pin.sym} 960 1850 0 0 {name=l343 lab=Q3}
C {lab_pin.sym} 960 1820 0 0 {name=l344 lab=VDDA}
T {flop 3, falling slave, reset} 1000 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1820 0 0 {name=MNF3G2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1790 0 0 {name=l345 lab=Q3}
C {lab_pin.sym} 1340 1820 0 0 {name=l346 lab=F3_C}
C {lab_pin.sym} 1380 1850 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1380 1820 0 0 {name=l348 lab=VSS}
T {flop 3, falling slave, reset} 1420 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1820 0 0 {name=MNF3G2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1790 0 0 {name=l349 lab=Q3}
C {lab_pin.sym} 1760 1820 0 0 {name=l350 lab=PD}
C {lab_pin.sym} 1800 1850 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1800 1820 0 0 {name=l352 lab=VSS}
T {flop 3, falling slave, reset} 1840 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 1820 0 0 {name=MPF3I2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 1790 0 0 {name=l353 lab=VDDA}
C {lab_pin.sym} 2180 1820 0 0 {name=l354 lab=Q3}
C {lab_pin.sym} 2220 1850 0 0 {name=l355 lab=F3_CF}
C {lab_pin.sym} 2220 1820 0 0 {name=l356 lab=VDDA}
T {flop 3, falling slave keep} 2260 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1990 0 0 {name=MNF3I2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1960 0 0 {name=l357 lab=F3_CF}
C {lab_pin.sym} 80 1990 0 0 {name=l358 lab=Q3}
C {lab_pin.sym} 120 2020 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 120 1990 0 0 {name=l360 lab=VSS}
T {flop 3, falling slave keep} 160 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1990 0 0 {name=MNF3T4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1960 0 0 {name=l361 lab=F3_C}
C {lab_pin.sym} 500 1990 0 0 {name=l362 lab=PLB}
C {lab_pin.sym} 540 2020 0 0 {name=l363 lab=F3_CF}
C {lab_pin.sym} 540 1990 0 0 {name=l364 lab=VSS}
T {flop 3, falling slave keep} 580 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 1990 0 0 {name=MPF3T4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 1960 0 0 {name=l365 lab=F3_CF}
C {lab_pin.sym} 920 1990 0 0 {name=l366 lab=PL}
C {lab_pin.sym} 960 2020 0 0 {name=l367 lab=F3_C}
C {lab_pin.sym} 960 1990 0 0 {name=l368 lab=VDDA}
T {flop 3, falling slave keep} 1000 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 1990 0 0 {name=MPHVY L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 1960 0 0 {name=l369 lab=VDDA}
C {lab_pin.sym} 1340 1990 0 0 {name=l370 lab=Q2}
C {lab_pin.sym} 1380 2020 0 0 {name=l371 lab=HVY}
C {lab_pin.sym} 1380 1990 0 0 {name=l372 lab=VDDA}
T {HVY driver, park gates} 1420 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1990 0 0 {name=MNHVY L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1960 0 0 {name=l373 lab=HVY}
C {lab_pin.sym} 1760 1990 0 0 {name=l374 lab=Q2}
C {lab_pin.sym} 1800 2020 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 1800 1990 0 0 {name=l376 lab=VSS}
T {HVY driver, park gates} 1840 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 1990 0 0 {name=MPHVYB L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 1960 0 0 {name=l377 lab=VDDA}
C {lab_pin.sym} 2180 1990 0 0 {name=l378 lab=HVY}
C {lab_pin.sym} 2220 2020 0 0 {name=l379 lab=HVYB}
C {lab_pin.sym} 2220 1990 0 0 {name=l380 lab=VDDA}
T {HVYB driver} 2260 1945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2160 0 0 {name=MNHVYB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2130 0 0 {name=l381 lab=HVYB}
C {lab_pin.sym} 80 2160 0 0 {name=l382 lab=HVY}
C {lab_pin.sym} 120 2190 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 120 2160 0 0 {name=l384 lab=VSS}
T {HVYB driver} 160 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 2160 0 0 {name=MPHX L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 2130 0 0 {name=l385 lab=VDDA}
C {lab_pin.sym} 500 2160 0 0 {name=l386 lab=Q3}
C {lab_pin.sym} 540 2190 0 0 {name=l387 lab=HX}
C {lab_pin.sym} 540 2160 0 0 {name=l388 lab=VDDA}
T {HX driver, park gates} 580 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2160 0 0 {name=MNHX L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2130 0 0 {name=l389 lab=HX}
C {lab_pin.sym} 920 2160 0 0 {name=l390 lab=Q3}
C {lab_pin.sym} 960 2190 0 0 {name=l391 lab=VSS}
C {lab_pin.sym} 960 2160 0 0 {name=l392 lab=VSS}
T {HX driver, park gates} 1000 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 2160 0 0 {name=MPHXB L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 2130 0 0 {name=l393 lab=VDDA}
C {lab_pin.sym} 1340 2160 0 0 {name=l394 lab=HX}
C {lab_pin.sym} 1380 2190 0 0 {name=l395 lab=HXB}
C {lab_pin.sym} 1380 2160 0 0 {name=l396 lab=VDDA}
T {HXB driver} 1420 2115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2160 0 0 {name=MNHXB L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2130 0 0 {name=l397 lab=HXB}
C {lab_pin.sym} 1760 2160 0 0 {name=l398 lab=HX}
C {lab_pin.sym} 1800 2190 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 1800 2160 0 0 {name=l400 lab=VSS}
T {HXB driver} 1840 2115 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2160 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 2130 0 0 {name=l401 lab=UP}
C {lab_pin.sym} 2200 2190 0 0 {name=l402 lab=VSS}
T {wire} 2260 2115 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 2330 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 2300 0 0 {name=l403 lab=PD0}
C {lab_pin.sym} 100 2360 0 0 {name=l404 lab=VSS}
T {wire} 160 2285 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2330 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2300 0 0 {name=l405 lab=CKB}
C {lab_pin.sym} 520 2360 0 0 {name=l406 lab=VSS}
T {wire} 580 2285 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 2330 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 2300 0 0 {name=l407 lab=PL}
C {lab_pin.sym} 940 2360 0 0 {name=l408 lab=VSS}
T {wire} 1000 2285 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 2330 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 2300 0 0 {name=l409 lab=PH}
C {lab_pin.sym} 1360 2360 0 0 {name=l410 lab=VSS}
T {wire} 1420 2285 0 0 0.2 0.2 {}
C {devices/capa.sym} 1780 2330 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1780 2300 0 0 {name=l411 lab=Q1}
C {lab_pin.sym} 1780 2360 0 0 {name=l412 lab=VSS}
T {wire} 1840 2285 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 2330 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 2300 0 0 {name=l413 lab=Q2}
C {lab_pin.sym} 2200 2360 0 0 {name=l414 lab=VSS}
T {wire} 2260 2285 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 2500 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 2470 0 0 {name=l415 lab=Q3}
C {lab_pin.sym} 100 2530 0 0 {name=l416 lab=VSS}
T {wire} 160 2455 0 0 0.2 0.2 {}
