v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail buffer} 0 -1020 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -840 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 -810 0 0 {name=p4 lab=PDB}
C {ipin.sym} -300 -780 0 0 {name=p5 lab=VBP}
C {opin.sym} -300 -750 0 0 {name=p6 lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MSW L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -870 0 0 {name=l3 lab=T}
C {lab_pin.sym} 20 -900 0 0 {name=l4 lab=VDDA}
T {W/L 3/1 leaks little at 125 C, its drop lowers the slow corner} 40 -945 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 -800 0 0 {name=R1 W=0.35 L=27.0 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=l5 lab=T}
C {lab_pin.sym} 20 -770 0 0 {name=l6 lab=H}
C {lab_pin.sym} 0 -800 0 0 {name=l7 lab=VSS}
T {upper half, 28 kOhm} 50 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 -700 0 0 {name=R2 W=0.35 L=27.0 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l8 lab=H}
C {lab_pin.sym} 20 -670 0 0 {name=l9 lab=B}
C {lab_pin.sym} 0 -700 0 0 {name=l10 lab=VSS}
T {lower half, matched to R1} 50 -745 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 20 -600 0 0 {name=R3 W=0.35 L=12.8 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l11 lab=B}
C {lab_pin.sym} 20 -570 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 0 -600 0 0 {name=l13 lab=VSS}
T {skew lifts H for the replica load and the tap drop} 50 -645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MPR L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -930 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 380 -900 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} 420 -870 0 0 {name=l16 lab=N}
C {lab_pin.sym} 420 -900 0 0 {name=l17 lab=VDDA}
T {VBP unit, 12.7 uA into the reference} 440 -945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -780 0 0 {name=MNR1 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -810 0 0 {name=l18 lab=N}
C {lab_pin.sym} 380 -780 0 0 {name=l19 lab=N}
C {lab_pin.sym} 420 -750 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 420 -780 0 0 {name=l21 lab=VSS}
T {reference unit, 1.6 uA} 440 -825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -780 0 0 {name=MNR2 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -810 0 0 {name=l22 lab=N}
C {lab_pin.sym} 580 -780 0 0 {name=l23 lab=N}
C {lab_pin.sym} 620 -750 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 620 -780 0 0 {name=l25 lab=VSS}
T {reference unit, 1.6 uA} 640 -825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -780 0 0 {name=MNR3 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -810 0 0 {name=l26 lab=N}
C {lab_pin.sym} 780 -780 0 0 {name=l27 lab=N}
C {lab_pin.sym} 820 -750 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 820 -780 0 0 {name=l29 lab=VSS}
T {reference unit, 1.6 uA} 840 -825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -780 0 0 {name=MNR4 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -810 0 0 {name=l30 lab=N}
C {lab_pin.sym} 980 -780 0 0 {name=l31 lab=N}
C {lab_pin.sym} 1020 -750 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 -780 0 0 {name=l33 lab=VSS}
T {reference unit, 1.6 uA} 1040 -825 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -670 0 0 {name=MNR5 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -700 0 0 {name=l34 lab=N}
C {lab_pin.sym} 380 -670 0 0 {name=l35 lab=N}
C {lab_pin.sym} 420 -640 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 420 -670 0 0 {name=l37 lab=VSS}
T {reference unit, 1.6 uA} 440 -715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -670 0 0 {name=MNR6 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -700 0 0 {name=l38 lab=N}
C {lab_pin.sym} 580 -670 0 0 {name=l39 lab=N}
C {lab_pin.sym} 620 -640 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 620 -670 0 0 {name=l41 lab=VSS}
T {reference unit, 1.6 uA} 640 -715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -670 0 0 {name=MNR7 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -700 0 0 {name=l42 lab=N}
C {lab_pin.sym} 780 -670 0 0 {name=l43 lab=N}
C {lab_pin.sym} 820 -640 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 820 -670 0 0 {name=l45 lab=VSS}
T {reference unit, 1.6 uA} 840 -715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -670 0 0 {name=MNR8 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -700 0 0 {name=l46 lab=N}
C {lab_pin.sym} 980 -670 0 0 {name=l47 lab=N}
C {lab_pin.sym} 1020 -640 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1020 -670 0 0 {name=l49 lab=VSS}
T {reference unit, 1.6 uA} 1040 -715 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -560 0 0 {name=MNPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -590 0 0 {name=l50 lab=N}
C {lab_pin.sym} 380 -560 0 0 {name=l51 lab=PD}
C {lab_pin.sym} 420 -530 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 420 -560 0 0 {name=l53 lab=VSS}
T {sinks off in power-down} 440 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -900 0 0 {name=MR L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 0 {name=l54 lab=H}
C {lab_pin.sym} 1280 -900 0 0 {name=l55 lab=VGX}
C {lab_pin.sym} 1320 -870 0 0 {name=l56 lab=VGX}
C {lab_pin.sym} 1320 -900 0 0 {name=l57 lab=H}
T {replica of one input unit at 1.6 uA, bulk on source} 1340 -945 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1320 -800 0 0 {name=RT W=0.35 L=24.0 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1320 -830 0 0 {name=l58 lab=VGX}
C {lab_pin.sym} 1320 -770 0 0 {name=l59 lab=VG}
C {lab_pin.sym} 1300 -800 0 0 {name=l60 lab=VSS}
T {25 kOhm at 1.6 uA sets VGX 40 mV above VG} 1350 -845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -690 0 0 {name=MSR L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -720 0 0 {name=l61 lab=VG}
C {lab_pin.sym} 1280 -690 0 0 {name=l62 lab=N}
C {lab_pin.sym} 1320 -660 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1320 -690 0 0 {name=l64 lab=VSS}
T {replica sink unit} 1340 -735 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MPM L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} -20 -420 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 20 -390 0 0 {name=l67 lab=MID}
C {lab_pin.sym} 20 -420 0 0 {name=l68 lab=VDDA}
T {VBP unit, 12.7 uA into MID} 40 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=M1A L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -450 0 0 {name=l69 lab=MID}
C {lab_pin.sym} 180 -420 0 0 {name=l70 lab=VG}
C {lab_pin.sym} 220 -390 0 0 {name=l71 lab=D}
C {lab_pin.sym} 220 -420 0 0 {name=l72 lab=MID}
T {input unit at 1.6 uA, bulk on MID} 240 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -420 0 0 {name=M1B L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -450 0 0 {name=l73 lab=MID}
C {lab_pin.sym} 380 -420 0 0 {name=l74 lab=VG}
C {lab_pin.sym} 420 -390 0 0 {name=l75 lab=D}
C {lab_pin.sym} 420 -420 0 0 {name=l76 lab=MID}
T {input unit at 1.6 uA, bulk on MID} 440 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -420 0 0 {name=M1C L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -450 0 0 {name=l77 lab=MID}
C {lab_pin.sym} 580 -420 0 0 {name=l78 lab=VG}
C {lab_pin.sym} 620 -390 0 0 {name=l79 lab=D}
C {lab_pin.sym} 620 -420 0 0 {name=l80 lab=MID}
T {input unit at 1.6 uA, bulk on MID} 640 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -420 0 0 {name=M1D L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -450 0 0 {name=l81 lab=MID}
C {lab_pin.sym} 780 -420 0 0 {name=l82 lab=VG}
C {lab_pin.sym} 820 -390 0 0 {name=l83 lab=D}
C {lab_pin.sym} 820 -420 0 0 {name=l84 lab=MID}
T {input unit at 1.6 uA, bulk on MID} 840 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -310 0 0 {name=MSD1 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -340 0 0 {name=l85 lab=D}
C {lab_pin.sym} 180 -310 0 0 {name=l86 lab=N}
C {lab_pin.sym} 220 -280 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 220 -310 0 0 {name=l88 lab=VSS}
T {drain sink unit, 1.6 uA} 240 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -310 0 0 {name=MSD2 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -340 0 0 {name=l89 lab=D}
C {lab_pin.sym} 380 -310 0 0 {name=l90 lab=N}
C {lab_pin.sym} 420 -280 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 -310 0 0 {name=l92 lab=VSS}
T {drain sink unit, 1.6 uA} 440 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -310 0 0 {name=MSD3 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -340 0 0 {name=l93 lab=D}
C {lab_pin.sym} 580 -310 0 0 {name=l94 lab=N}
C {lab_pin.sym} 620 -280 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 620 -310 0 0 {name=l96 lab=VSS}
T {drain sink unit, 1.6 uA} 640 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -310 0 0 {name=MSD4 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -340 0 0 {name=l97 lab=D}
C {lab_pin.sym} 780 -310 0 0 {name=l98 lab=N}
C {lab_pin.sym} 820 -280 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 820 -310 0 0 {name=l100 lab=VSS}
T {drain sink unit, 1.6 uA} 840 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=MPG L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -450 0 0 {name=l101 lab=D}
C {lab_pin.sym} 1080 -420 0 0 {name=l102 lab=PDB}
C {lab_pin.sym} 1120 -390 0 0 {name=l103 lab=G}
C {lab_pin.sym} 1120 -420 0 0 {name=l104 lab=VSS}
T {isolates the M2 gate in power-down, opened by the loop bench} 1140 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -310 0 0 {name=MGPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -340 0 0 {name=l105 lab=G}
C {lab_pin.sym} 1080 -310 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 1120 -280 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1120 -310 0 0 {name=l108 lab=VSS}
T {M2 off in power-down} 1140 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -310 0 0 {name=MDPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -340 0 0 {name=l109 lab=D}
C {lab_pin.sym} 1280 -310 0 0 {name=l110 lab=PD}
C {lab_pin.sym} 1320 -280 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1320 -310 0 0 {name=l112 lab=VSS}
T {D defined in power-down} 1340 -355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -420 0 0 {name=M2 L=1.5 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -450 0 0 {name=l113 lab=MID}
C {lab_pin.sym} 1280 -420 0 0 {name=l114 lab=G}
C {lab_pin.sym} 1320 -390 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1320 -420 0 0 {name=l116 lab=VSS}
T {W/L 3/1.5 keeps gm2 low against the hold load} 1340 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -420 0 0 {name=CC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 0 {name=l117 lab=DC}
C {lab_pin.sym} 1520 -390 0 0 {name=l118 lab=VSS}
T {3.2 pF dominant pole at D} 1550 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1720 -420 0 0 {name=RCC W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -450 0 0 {name=l300 lab=D}
C {lab_pin.sym} 1720 -390 0 0 {name=l301 lab=DC}
C {lab_pin.sym} 1700 -420 0 0 {name=l302 lab=VSS}
T {9 kOhm in series with CC: a zero near the 3 MHz crossover, for the C2, CL and MIDG loads in the hold} 1750 -465 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -310 0 0 {name=MPDM L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -340 0 0 {name=l119 lab=MID}
C {lab_pin.sym} 1480 -310 0 0 {name=l120 lab=PD}
C {lab_pin.sym} 1520 -280 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1520 -310 0 0 {name=l122 lab=VSS}
T {MID to VSS in power-down} 1540 -355 0 0 0.15 0.15 {}
T {start-up boost of the M2 gate} 0 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MBD1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} -20 260 0 0 {name=l166 lab=VBP}
C {lab_pin.sym} 20 290 0 0 {name=l167 lab=P}
C {lab_pin.sym} 20 260 0 0 {name=l168 lab=VDDA}
T {VBP unit into D while F is high} 40 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 260 0 0 {name=MBD2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l169 lab=VDDA}
C {lab_pin.sym} 180 260 0 0 {name=l170 lab=VBP}
C {lab_pin.sym} 220 290 0 0 {name=l171 lab=P}
C {lab_pin.sym} 220 260 0 0 {name=l172 lab=VDDA}
T {VBP unit into D while F is high} 240 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MBS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l173 lab=P}
C {lab_pin.sym} 380 260 0 0 {name=l174 lab=F}
C {lab_pin.sym} 420 290 0 0 {name=l175 lab=D}
C {lab_pin.sym} 420 260 0 0 {name=l176 lab=VSS}
T {lvt switch, opens once D passes the trip} 440 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MPPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l177 lab=P}
C {lab_pin.sym} 580 260 0 0 {name=l178 lab=PD}
C {lab_pin.sym} 620 290 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l180 lab=VSS}
T {P defined in power-down} 640 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 390 0 0 {name=MFU L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 360 0 0 {name=l181 lab=VDDA}
C {lab_pin.sym} -20 390 0 0 {name=l182 lab=VBP}
C {lab_pin.sym} 20 420 0 0 {name=l183 lab=F}
C {lab_pin.sym} 20 390 0 0 {name=l184 lab=VDDA}
T {W/L 0.5/1 pull-up, 2.7 uA at tt} 40 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 390 0 0 {name=MINV L=1.5 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 360 0 0 {name=l185 lab=F}
C {lab_pin.sym} 180 390 0 0 {name=l186 lab=D}
C {lab_pin.sym} 220 420 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 220 390 0 0 {name=l188 lab=VSS}
T {size of M2 at half its current, trips 44 to 78 mV below the idle D} 240 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 390 0 0 {name=MFPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 360 0 0 {name=l189 lab=F}
C {lab_pin.sym} 380 390 0 0 {name=l190 lab=PD}
C {lab_pin.sym} 420 420 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 420 390 0 0 {name=l192 lab=VSS}
T {F low in power-down} 440 345 0 0 0.15 0.15 {}
T {start-up boost of MID} 0 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MBM1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l193 lab=VDDA}
C {lab_pin.sym} -20 560 0 0 {name=l194 lab=VBP}
C {lab_pin.sym} 20 590 0 0 {name=l195 lab=Q}
C {lab_pin.sym} 20 560 0 0 {name=l196 lab=VDDA}
T {VBP unit into MID while FM is high} 40 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MBM2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l197 lab=VDDA}
C {lab_pin.sym} 180 560 0 0 {name=l198 lab=VBP}
C {lab_pin.sym} 220 590 0 0 {name=l199 lab=Q}
C {lab_pin.sym} 220 560 0 0 {name=l200 lab=VDDA}
T {VBP unit into MID while FM is high} 240 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 560 0 0 {name=MBSM L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l201 lab=Q}
C {lab_pin.sym} 380 560 0 0 {name=l202 lab=FM}
C {lab_pin.sym} 420 590 0 0 {name=l203 lab=MID}
C {lab_pin.sym} 420 560 0 0 {name=l204 lab=VSS}
T {lvt switch, opens once E rises} 440 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MQPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l205 lab=Q}
C {lab_pin.sym} 580 560 0 0 {name=l206 lab=PD}
C {lab_pin.sym} 620 590 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 620 560 0 0 {name=l208 lab=VSS}
T {Q defined in power-down} 640 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 690 0 0 {name=MDET L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 660 0 0 {name=l209 lab=MID}
C {lab_pin.sym} -20 690 0 0 {name=l210 lab=VG}
C {lab_pin.sym} 20 720 0 0 {name=l211 lab=E}
C {lab_pin.sym} 20 690 0 0 {name=l212 lab=MID}
T {input unit at a quarter of its current, trips 41 to 83 mV below MID} 40 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 690 0 0 {name=MSE L=2 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 660 0 0 {name=l213 lab=E}
C {lab_pin.sym} 180 690 0 0 {name=l214 lab=N}
C {lab_pin.sym} 220 720 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 220 690 0 0 {name=l216 lab=VSS}
T {W/L 1/2 sink, 0.4 uA} 240 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 690 0 0 {name=MEPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 660 0 0 {name=l217 lab=E}
C {lab_pin.sym} 380 690 0 0 {name=l218 lab=PD}
C {lab_pin.sym} 420 720 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 420 690 0 0 {name=l220 lab=VSS}
T {E defined in power-down} 440 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MFUM L=1 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 790 0 0 {name=l221 lab=VDDA}
C {lab_pin.sym} -20 820 0 0 {name=l222 lab=VBP}
C {lab_pin.sym} 20 850 0 0 {name=l223 lab=FM}
C {lab_pin.sym} 20 820 0 0 {name=l224 lab=VDDA}
T {W/L 0.5/1 pull-up, 2.7 uA at tt} 40 775 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=MINM L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l225 lab=FM}
C {lab_pin.sym} 180 820 0 0 {name=l226 lab=E}
C {lab_pin.sym} 220 850 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 220 820 0 0 {name=l228 lab=VSS}
T {pulls FM low once E rises} 240 775 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=MFMPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l229 lab=FM}
C {lab_pin.sym} 380 820 0 0 {name=l230 lab=PD}
C {lab_pin.sym} 420 850 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 420 820 0 0 {name=l232 lab=VSS}
T {FM low in power-down} 440 775 0 0 0.15 0.15 {}
T {estimated wire loads, dropped once drawn} 0 1000 0 0 0.2 0.2 {}
C {capa.sym} 0 1060 0 0 {name=CwT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1030 0 0 {name=l233 lab=T}
C {lab_pin.sym} 0 1090 0 0 {name=l234 lab=VSS}
C {capa.sym} 100 1060 0 0 {name=CwH m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1030 0 0 {name=l235 lab=H}
C {lab_pin.sym} 100 1090 0 0 {name=l236 lab=VSS}
C {capa.sym} 200 1060 0 0 {name=CwB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1030 0 0 {name=l237 lab=B}
C {lab_pin.sym} 200 1090 0 0 {name=l238 lab=VSS}
C {capa.sym} 300 1060 0 0 {name=CwN m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1030 0 0 {name=l239 lab=N}
C {lab_pin.sym} 300 1090 0 0 {name=l240 lab=VSS}
C {capa.sym} 400 1060 0 0 {name=CwVGX m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1030 0 0 {name=l241 lab=VGX}
C {lab_pin.sym} 400 1090 0 0 {name=l242 lab=VSS}
C {capa.sym} 500 1060 0 0 {name=CwVG m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1030 0 0 {name=l243 lab=VG}
C {lab_pin.sym} 500 1090 0 0 {name=l244 lab=VSS}
C {capa.sym} 600 1060 0 0 {name=CwD m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1030 0 0 {name=l245 lab=D}
C {lab_pin.sym} 600 1090 0 0 {name=l246 lab=VSS}
C {capa.sym} 700 1060 0 0 {name=CwG m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1030 0 0 {name=l247 lab=G}
C {lab_pin.sym} 700 1090 0 0 {name=l248 lab=VSS}
C {capa.sym} 1000 1060 0 0 {name=CwP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1030 0 0 {name=l253 lab=P}
C {lab_pin.sym} 1000 1090 0 0 {name=l254 lab=VSS}
C {capa.sym} 1100 1060 0 0 {name=CwF m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 1030 0 0 {name=l255 lab=F}
C {lab_pin.sym} 1100 1090 0 0 {name=l256 lab=VSS}
C {capa.sym} 1200 1060 0 0 {name=CwQ m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1030 0 0 {name=l257 lab=Q}
C {lab_pin.sym} 1200 1090 0 0 {name=l258 lab=VSS}
C {capa.sym} 1300 1060 0 0 {name=CwE m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1030 0 0 {name=l259 lab=E}
C {lab_pin.sym} 1300 1090 0 0 {name=l260 lab=VSS}
C {capa.sym} 1400 1060 0 0 {name=CwFM m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1030 0 0 {name=l261 lab=FM}
C {lab_pin.sym} 1400 1090 0 0 {name=l262 lab=VSS}
