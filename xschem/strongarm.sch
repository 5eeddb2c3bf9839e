v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} 0 -520 0 0 0.5 0.5 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=INP}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=INN}
C {opin.sym} -300 -150 0 0 {name=p6 lab=RAW}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINP L=0.5 W=2.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W/L 2.4/0.5, 1.2 um2 for 4.3 mV Vt sigma of the pair} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MINN L=0.5 W=2.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {matches MINP, INN side} 370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 150 0 0 {name=MTAIL L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 120 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 130 150 0 0 {name=l10 lab=CKD}
C {lab_pin.sym} 170 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 170 150 0 1 {name=l12 lab=VSS}
T {W/L 2/0.15, gate on CKD so the kick is spread over 1 ns} 220 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MKP L=0.5 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=CKD}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=CKD}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {W/L 1.6/0.5 hands back the pair's channel charge to INP} 70 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MKN L=0.5 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l17 lab=CKD}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 320 330 0 1 {name=l19 lab=CKD}
C {lab_pin.sym} 320 300 0 1 {name=l20 lab=VSS}
T {matches MKP, keeps INN loaded alike} 370 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MDAP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 450 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 20 480 0 1 {name=l23 lab=CKDB}
C {lab_pin.sym} 20 450 0 1 {name=l24 lab=VDDA}
T {minimum inverter, CK to CKDB} 70 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDAN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=CKDB}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
T {minimum inverter, CK to CKDB} 70 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MDBP L=0.7 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 280 450 0 0 {name=l30 lab=CKDB}
C {lab_pin.sym} 320 480 0 1 {name=l31 lab=CKD}
C {lab_pin.sym} 320 450 0 1 {name=l32 lab=VDDA}
T {L 0.7 slows the CKD rise to about 1 ns} 370 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MDBN L=0.7 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 lab=CKD}
C {lab_pin.sym} 280 600 0 0 {name=l34 lab=CKDB}
C {lab_pin.sym} 320 630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l36 lab=VSS}
T {L 0.7 slows the CKD fall alike} 370 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MLNS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l37 lab=SB}
C {lab_pin.sym} -20 -150 0 0 {name=l38 lab=RB}
C {lab_pin.sym} 20 -120 0 1 {name=l39 lab=DP}
C {lab_pin.sym} 20 -150 0 1 {name=l40 lab=VSS}
T {latch NMOS W/L 1/0.15, regenerates in 0.3 ns} 70 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MLNR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l41 lab=RB}
C {lab_pin.sym} 280 -150 0 0 {name=l42 lab=SB}
C {lab_pin.sym} 320 -120 0 1 {name=l43 lab=DN}
C {lab_pin.sym} 320 -150 0 1 {name=l44 lab=VSS}
T {matches MLNS} 370 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MLPS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l46 lab=RB}
C {lab_pin.sym} 20 -270 0 1 {name=l47 lab=SB}
C {lab_pin.sym} 20 -300 0 1 {name=l48 lab=VDDA}
T {latch PMOS W/L 1/0.15} 70 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MLPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 280 -300 0 0 {name=l50 lab=SB}
C {lab_pin.sym} 320 -270 0 1 {name=l51 lab=RB}
C {lab_pin.sym} 320 -300 0 1 {name=l52 lab=VDDA}
T {matches MLPS} 370 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MRSB L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 620 -270 0 1 {name=l55 lab=SB}
C {lab_pin.sym} 620 -300 0 1 {name=l56 lab=VDDA}
T {precharges SB while CK is low} 670 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MRRB L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 880 -300 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 920 -270 0 1 {name=l59 lab=RB}
C {lab_pin.sym} 920 -300 0 1 {name=l60 lab=VDDA}
T {precharges RB while CK is low} 970 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MRDP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 580 -150 0 0 {name=l62 lab=CK}
C {lab_pin.sym} 620 -120 0 1 {name=l63 lab=DP}
C {lab_pin.sym} 620 -150 0 1 {name=l64 lab=VDDA}
T {precharges DP, no memory between samples} 670 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MRDN L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 880 -150 0 0 {name=l66 lab=CK}
C {lab_pin.sym} 920 -120 0 1 {name=l67 lab=DN}
C {lab_pin.sym} 920 -150 0 1 {name=l68 lab=VDDA}
T {precharges DN, no memory between samples} 970 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MISP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1180 -300 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 1220 -270 0 1 {name=l71 lab=S}
C {lab_pin.sym} 1220 -300 0 1 {name=l72 lab=VDDA}
T {inverter keeps the latch state off SB} 1270 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MISN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l73 lab=S}
C {lab_pin.sym} 1180 -150 0 0 {name=l74 lab=SB}
C {lab_pin.sym} 1220 -120 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 -150 0 1 {name=l76 lab=VSS}
T {inverter keeps the latch state off SB} 1270 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MIRP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1480 -300 0 0 {name=l78 lab=RB}
C {lab_pin.sym} 1520 -270 0 1 {name=l79 lab=R}
C {lab_pin.sym} 1520 -300 0 1 {name=l80 lab=VDDA}
T {inverter keeps the latch state off RB} 1570 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=MIRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l81 lab=R}
C {lab_pin.sym} 1480 -150 0 0 {name=l82 lab=RB}
C {lab_pin.sym} 1520 -120 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 -150 0 1 {name=l84 lab=VSS}
T {inverter keeps the latch state off RB} 1570 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 1780 -300 0 0 {name=l86 lab=R}
C {lab_pin.sym} 1820 -270 0 1 {name=l87 lab=NQ}
C {lab_pin.sym} 1820 -300 0 1 {name=l88 lab=VDDA}
T {NOR latch, holds RAW while SB and RB reset} 1870 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l89 lab=NQ}
C {lab_pin.sym} 1780 -150 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1820 -120 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 1820 -150 0 1 {name=l92 lab=VDDA}
T {NOR latch, series PMOS} 1870 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 1780 0 0 0 {name=l94 lab=R}
C {lab_pin.sym} 1820 30 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l96 lab=VSS}
T {NOR latch, reset side} 1870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 1780 150 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 1820 180 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l100 lab=VSS}
T {NOR latch, feedback} 1870 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 2080 -300 0 0 {name=l102 lab=S}
C {lab_pin.sym} 2120 -270 0 1 {name=l103 lab=NB}
C {lab_pin.sym} 2120 -300 0 1 {name=l104 lab=VDDA}
T {NOR latch, series PMOS} 2170 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 1 {name=l105 lab=NB}
C {lab_pin.sym} 2080 -150 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 2120 -120 0 1 {name=l107 lab=QB}
C {lab_pin.sym} 2120 -150 0 1 {name=l108 lab=VDDA}
T {NOR latch, series PMOS} 2170 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 2080 0 0 0 {name=l110 lab=S}
C {lab_pin.sym} 2120 30 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l112 lab=VSS}
T {NOR latch, set side} 2170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 1 {name=l113 lab=QB}
C {lab_pin.sym} 2080 150 0 0 {name=l114 lab=Q}
C {lab_pin.sym} 2120 180 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2120 150 0 1 {name=l116 lab=VSS}
T {NOR latch, feedback} 2170 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 2380 -300 0 0 {name=l118 lab=QB}
C {lab_pin.sym} 2420 -270 0 1 {name=l119 lab=RAW}
C {lab_pin.sym} 2420 -300 0 1 {name=l120 lab=VDDA}
T {drives RAW: 20 fF and one flop input} 2470 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MON L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l121 lab=RAW}
C {lab_pin.sym} 2380 -150 0 0 {name=l122 lab=QB}
C {lab_pin.sym} 2420 -120 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2420 -150 0 1 {name=l124 lab=VSS}
T {drives RAW: 20 fF and one flop input} 2470 -170 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 150 0 0 {name=CwTAIL m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 120 0 1 {name=l125 lab=TAIL}
C {lab_pin.sym} 2700 180 0 1 {name=l126 lab=VSS}
C {devices/capa.sym} 2820 150 0 0 {name=CwDP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2820 120 0 1 {name=l127 lab=DP}
C {lab_pin.sym} 2820 180 0 1 {name=l128 lab=VSS}
C {devices/capa.sym} 2940 150 0 0 {name=CwDN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2940 120 0 1 {name=l129 lab=DN}
C {lab_pin.sym} 2940 180 0 1 {name=l130 lab=VSS}
C {devices/capa.sym} 3060 150 0 0 {name=CwSB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3060 120 0 1 {name=l131 lab=SB}
C {lab_pin.sym} 3060 180 0 1 {name=l132 lab=VSS}
C {devices/capa.sym} 3180 150 0 0 {name=CwRB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3180 120 0 1 {name=l133 lab=RB}
C {lab_pin.sym} 3180 180 0 1 {name=l134 lab=VSS}
C {devices/capa.sym} 3300 150 0 0 {name=CwS m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3300 120 0 1 {name=l135 lab=S}
C {lab_pin.sym} 3300 180 0 1 {name=l136 lab=VSS}
C {devices/capa.sym} 3420 150 0 0 {name=CwR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3420 120 0 1 {name=l137 lab=R}
C {lab_pin.sym} 3420 180 0 1 {name=l138 lab=VSS}
C {devices/capa.sym} 3540 150 0 0 {name=CwQ m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3540 120 0 1 {name=l139 lab=Q}
C {lab_pin.sym} 3540 180 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 3660 150 0 0 {name=CwQB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3660 120 0 1 {name=l141 lab=QB}
C {lab_pin.sym} 3660 180 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 3780 150 0 0 {name=CwCK m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3780 120 0 1 {name=l143 lab=CK}
C {lab_pin.sym} 3780 180 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 3900 150 0 0 {name=CwCKDB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3900 120 0 1 {name=l145 lab=CKDB}
C {lab_pin.sym} 3900 180 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 4020 150 0 0 {name=CwCKD m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4020 120 0 1 {name=l147 lab=CKD}
C {lab_pin.sym} 4020 180 0 1 {name=l148 lab=VSS}
T {Estimated wire loads, dropped once drawn} 2700 20 0 0 0.2 0.2 {}
