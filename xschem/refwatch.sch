v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REF window comparator} 0 -300 0 0 0.5 0.5 {}
T {OUT is high while REF - MIDG lies outside about +-40 mV. Each side is a weak-inversion pair with ratioed widths, so its threshold is n kT/q ln 2.68 and grows with temperature, from 34 mV at ss and -40 C to 51 mV at ff and 125 C.} 0 -260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=PDB}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=VBN}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=REF}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=MIDG}
C {opin.sym} -300 10 0 0 {name=p8 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MHA W=1.57 L=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=HA}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=HT}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {REF side, W 1.57 against three of 1.4, a ratio of 2.68 for +40 mV at tt} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MHB W=1.4 L=2.8 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=HD}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=MIDG}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=HT}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {MIDG side, three units, sized for 3 mV sigma within 50 fF a pin} 440 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MHT W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=HT}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {tail, 1/150 of the VBN unit, about 100 nA at tt} 840 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MHPD W=0.5 L=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=HD}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=HD}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VDDA}
T {mirror diode, eight units in weak inversion} 1240 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MHPO W=0.5 L=4 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=HD}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=HA}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VDDA}
T {mirror output, seven units} 1640 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MHPS W=0.5 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=HD}
C {lab_pin.sym} 2020 130 0 0 {name=l23 lab=HS}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VDDA}
T {eighth output unit, dropped while UH is high for about 5 mV of hysteresis} 2040 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MHSW W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=HS}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=UH}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=HA}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDDA}
T {hysteresis switch} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MHC W=0.5 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=HA}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=UH}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDDA}
T {second stage, small so that HA keeps up with a 2 mV/us ramp} 440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MHK W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=UH}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VSS}
T {second stage sink of about 50 nA, twice what MHC gives at balance} 840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MHU W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=PDB}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=HA}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VDDA}
T {pulls HA to VDDA in power-down, so MHC is off} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MHL W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=UH}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VSS}
T {pulls UH to VSS in power-down} 1640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 300 0 0 {name=MLA W=1.57 L=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=LA}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=MIDG}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=LT}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VSS}
T {MIDG side, as MHA, for -40 mV at tt} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=MLB W=1.4 L=2.8 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=LD}
C {lab_pin.sym} -20 500 0 0 {name=l50 lab=REF}
C {lab_pin.sym} 20 530 0 0 {name=l51 lab=LT}
C {lab_pin.sym} 20 500 0 0 {name=l52 lab=VSS}
T {REF side, as MHB} 40 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MLT W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l53 lab=LT}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 420 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l56 lab=VSS}
T {as MHT} 440 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MLPD W=0.5 L=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 780 500 0 0 {name=l58 lab=LD}
C {lab_pin.sym} 820 530 0 0 {name=l59 lab=LD}
C {lab_pin.sym} 820 500 0 0 {name=l60 lab=VDDA}
T {as MHPD} 840 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MLPO W=0.5 L=4 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=LD}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=LA}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=VDDA}
T {as MHPO} 1240 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MLPS W=0.5 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1580 500 0 0 {name=l66 lab=LD}
C {lab_pin.sym} 1620 530 0 0 {name=l67 lab=LS}
C {lab_pin.sym} 1620 500 0 0 {name=l68 lab=VDDA}
T {as MHPS, dropped while UL is high} 1640 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=MLSW W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l69 lab=LS}
C {lab_pin.sym} 1980 500 0 0 {name=l70 lab=UL}
C {lab_pin.sym} 2020 530 0 0 {name=l71 lab=LA}
C {lab_pin.sym} 2020 500 0 0 {name=l72 lab=VDDA}
T {as MHSW} 2040 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MLC W=0.5 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} -20 700 0 0 {name=l74 lab=LA}
C {lab_pin.sym} 20 730 0 0 {name=l75 lab=UL}
C {lab_pin.sym} 20 700 0 0 {name=l76 lab=VDDA}
T {as MHC} 40 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MLK W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l77 lab=UL}
C {lab_pin.sym} 380 700 0 0 {name=l78 lab=VBN}
C {lab_pin.sym} 420 730 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 700 0 0 {name=l80 lab=VSS}
T {as MHK} 440 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MLU W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l81 lab=VDDA}
C {lab_pin.sym} 780 700 0 0 {name=l82 lab=PDB}
C {lab_pin.sym} 820 730 0 0 {name=l83 lab=LA}
C {lab_pin.sym} 820 700 0 0 {name=l84 lab=VDDA}
T {as MHU} 840 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MLL W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l85 lab=UL}
C {lab_pin.sym} 1180 700 0 0 {name=l86 lab=PD}
C {lab_pin.sym} 1220 730 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 700 0 0 {name=l88 lab=VSS}
T {as MHL} 1240 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MO1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l89 lab=VDDA}
C {lab_pin.sym} 1580 700 0 0 {name=l90 lab=UH}
C {lab_pin.sym} 1620 730 0 0 {name=l91 lab=OP}
C {lab_pin.sym} 1620 700 0 0 {name=l92 lab=VDDA}
T {NOR of UH and UL, L 1 for leakage at ff and 125 C} 1640 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MO2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=l93 lab=OP}
C {lab_pin.sym} 1980 700 0 0 {name=l94 lab=UL}
C {lab_pin.sym} 2020 730 0 0 {name=l95 lab=NO}
C {lab_pin.sym} 2020 700 0 0 {name=l96 lab=VDDA}
T {NOR of UH and UL} 2040 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MO3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=NO}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=UH}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
T {NOR of UH and UL} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MO4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l101 lab=NO}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=UL}
C {lab_pin.sym} 420 930 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l104 lab=VSS}
T {NOR of UH and UL} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MO5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=VDDA}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=PD}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=OQ}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=VDDA}
T {NOR with PD, which holds OUT low in power-down} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MO6 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l109 lab=OQ}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=NO}
C {lab_pin.sym} 1220 930 0 0 {name=l111 lab=OUT}
C {lab_pin.sym} 1220 900 0 0 {name=l112 lab=VDDA}
T {NOR with PD} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MO7 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=OUT}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=PD}
C {lab_pin.sym} 1620 930 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=VSS}
T {NOR with PD} 1640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MO8 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l117 lab=OUT}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=NO}
C {lab_pin.sym} 2020 930 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l120 lab=VSS}
T {NOR with PD} 2040 940 0 0 0.15 0.15 {}
C {capa.sym} 0 1100 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 0 1070 0 0 {name=l121 lab=HA}
C {lab_pin.sym} 0 1130 0 0 {name=l122 lab=VSS}
T {wire} 40 1140 0 0 0.15 0.15 {}
C {capa.sym} 400 1100 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 400 1070 0 0 {name=l123 lab=LA}
C {lab_pin.sym} 400 1130 0 0 {name=l124 lab=VSS}
T {wire} 440 1140 0 0 0.15 0.15 {}
C {capa.sym} 800 1100 0 0 {name=Cw3 m=1 value=4f}
C {lab_pin.sym} 800 1070 0 0 {name=l125 lab=REF}
C {lab_pin.sym} 800 1130 0 0 {name=l126 lab=VSS}
T {wire from the servo} 840 1140 0 0 0.15 0.15 {}
C {capa.sym} 1200 1100 0 0 {name=Cw4 m=1 value=4f}
C {lab_pin.sym} 1200 1070 0 0 {name=l127 lab=MIDG}
C {lab_pin.sym} 1200 1130 0 0 {name=l128 lab=VSS}
T {wire from the MIDG capacitor} 1240 1140 0 0 0.15 0.15 {}
