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
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MINP L=0.5 W=2.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {W/L 2.4/0.5, 1.2 um2 for the offset budget} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MINN L=0.5 W=2.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=DN}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=MIDF}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}
T {matches MINP, gate on the filtered MIDF} 50 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTAIL L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=CK}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {W/L 0.5/0.5, weak tail spreads the charge the pair draws} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MKP L=0.5 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=DPB}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=DPB}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {channel on INP empties as DP falls, cancels the pair} 50 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MKN L=0.5 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=DNB}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=MIDF}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=DNB}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {matches MKP on MIDF} 50 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MDPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 450 0 0 {name=l22 lab=DP}
C {lab_pin.sym} 20 480 0 1 {name=l23 lab=DPB}
C {lab_pin.sym} 20 450 0 1 {name=l24 lab=VDDA}
T {DP to DPB for MKP} 50 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=DPB}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=DP}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
T {DP to DPB for MKP} 50 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MDNP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} -20 750 0 0 {name=l30 lab=DN}
C {lab_pin.sym} 20 780 0 1 {name=l31 lab=DNB}
C {lab_pin.sym} 20 750 0 1 {name=l32 lab=VDDA}
T {DN to DNB for MKN} 50 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MDNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l33 lab=DNB}
C {lab_pin.sym} 580 -300 0 0 {name=l34 lab=DN}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=VSS}
T {DN to DNB for MKN} 650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=RF W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 1 {name=l37 lab=INN}
C {lab_pin.sym} 1200 -270 0 1 {name=l38 lab=MIDF}
C {lab_pin.sym} 1180 -300 0 0 {name=l39 lab=VSS}
T {about 20 kOhm keeps the kick off MID} 1250 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -150 0 0 {name=CF W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=l40 lab=MIDF}
C {lab_pin.sym} 1200 -120 0 1 {name=l41 lab=VSS}
T {about 1 pF takes the INN kick} 1250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CP W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l42 lab=CKP}
C {lab_pin.sym} 1200 30 0 1 {name=l43 lab=VSS}
T {about 0.1 pF, with MPN sets the CKP fall} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MLNS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l44 lab=SB}
C {lab_pin.sym} 1780 -300 0 0 {name=l45 lab=RB}
C {lab_pin.sym} 1820 -270 0 1 {name=l46 lab=DP}
C {lab_pin.sym} 1820 -300 0 1 {name=l47 lab=VSS}
T {latch NMOS W/L 1/0.15} 1850 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MLNR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l48 lab=RB}
C {lab_pin.sym} 1780 -150 0 0 {name=l49 lab=SB}
C {lab_pin.sym} 1820 -120 0 1 {name=l50 lab=DN}
C {lab_pin.sym} 1820 -150 0 1 {name=l51 lab=VSS}
T {matches MLNS} 1850 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MLPS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 1780 0 0 0 {name=l53 lab=RB}
C {lab_pin.sym} 1820 30 0 1 {name=l54 lab=SB}
C {lab_pin.sym} 1820 0 0 1 {name=l55 lab=VDDA}
T {latch PMOS W/L 1/0.15} 1850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MLPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l56 lab=VDDA}
C {lab_pin.sym} 1780 150 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 1820 180 0 1 {name=l58 lab=RB}
C {lab_pin.sym} 1820 150 0 1 {name=l59 lab=VDDA}
T {matches MLPS} 1850 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MRSB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l60 lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=l61 lab=CKP}
C {lab_pin.sym} 1820 330 0 1 {name=l62 lab=SB}
C {lab_pin.sym} 1820 300 0 1 {name=l63 lab=VDDA}
T {precharges SB as CKP falls} 1850 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MRRB L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 1 {name=l64 lab=VDDA}
C {lab_pin.sym} 1780 450 0 0 {name=l65 lab=CKP}
C {lab_pin.sym} 1820 480 0 1 {name=l66 lab=RB}
C {lab_pin.sym} 1820 450 0 1 {name=l67 lab=VDDA}
T {precharges RB as CKP falls} 1850 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 1780 600 0 0 {name=l69 lab=CKP}
C {lab_pin.sym} 1820 630 0 1 {name=l70 lab=DP}
C {lab_pin.sym} 1820 600 0 1 {name=l71 lab=VDDA}
T {precharges DP, no memory between samples} 1850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 720 0 1 {name=l72 lab=VDDA}
C {lab_pin.sym} 1780 750 0 0 {name=l73 lab=CKP}
C {lab_pin.sym} 1820 780 0 1 {name=l74 lab=DN}
C {lab_pin.sym} 1820 750 0 1 {name=l75 lab=VDDA}
T {precharges DN, no memory between samples} 1850 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MCKP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l76 lab=VDDA}
C {lab_pin.sym} 2380 -300 0 0 {name=l77 lab=CK}
C {lab_pin.sym} 2420 -270 0 1 {name=l78 lab=CKB}
C {lab_pin.sym} 2420 -300 0 1 {name=l79 lab=VDDA}
T {minimum inverter, CK to CKB} 2450 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=MCKN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l80 lab=CKB}
C {lab_pin.sym} 2380 -150 0 0 {name=l81 lab=CK}
C {lab_pin.sym} 2420 -120 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2420 -150 0 1 {name=l83 lab=VSS}
T {minimum inverter, CK to CKB} 2450 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l84 lab=VDDA}
C {lab_pin.sym} 2380 0 0 0 {name=l85 lab=CKB}
C {lab_pin.sym} 2420 30 0 1 {name=l86 lab=CKP}
C {lab_pin.sym} 2420 0 0 1 {name=l87 lab=VDDA}
T {W 4 lifts CKP and CP fast, precharge off early; L 0.35 cuts the cell's power-down current at ff and 125 C from 1.01 to 0.47 uA} 2450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MPN L=8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 1 {name=l88 lab=CKP}
C {lab_pin.sym} 2380 150 0 0 {name=l89 lab=CKB}
C {lab_pin.sym} 2420 180 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2420 150 0 1 {name=l91 lab=VSS}
T {L 8 with CP slows the CKP fall, DP and DN reset slowly} 2450 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MISP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l92 lab=VDDA}
C {lab_pin.sym} 2980 -300 0 0 {name=l93 lab=SB}
C {lab_pin.sym} 3020 -270 0 1 {name=l94 lab=S}
C {lab_pin.sym} 3020 -300 0 1 {name=l95 lab=VDDA}
T {inverter keeps the latch state off SB} 3050 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=MISN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=l96 lab=S}
C {lab_pin.sym} 2980 -150 0 0 {name=l97 lab=SB}
C {lab_pin.sym} 3020 -120 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 3020 -150 0 1 {name=l99 lab=VSS}
T {inverter keeps the latch state off SB} 3050 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MIRP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l100 lab=VDDA}
C {lab_pin.sym} 2980 0 0 0 {name=l101 lab=RB}
C {lab_pin.sym} 3020 30 0 1 {name=l102 lab=R}
C {lab_pin.sym} 3020 0 0 1 {name=l103 lab=VDDA}
T {inverter keeps the latch state off RB} 3050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 150 0 0 {name=MIRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l104 lab=R}
C {lab_pin.sym} 2980 150 0 0 {name=l105 lab=RB}
C {lab_pin.sym} 3020 180 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 3020 150 0 1 {name=l107 lab=VSS}
T {inverter keeps the latch state off RB} 3050 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l108 lab=VDDA}
C {lab_pin.sym} 2980 300 0 0 {name=l109 lab=R}
C {lab_pin.sym} 3020 330 0 1 {name=l110 lab=NQ}
C {lab_pin.sym} 3020 300 0 1 {name=l111 lab=VDDA}
T {NOR latch, holds RAW while SB and RB reset} 3050 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 450 0 0 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 420 0 1 {name=l112 lab=NQ}
C {lab_pin.sym} 2980 450 0 0 {name=l113 lab=QB}
C {lab_pin.sym} 3020 480 0 1 {name=l114 lab=Q}
C {lab_pin.sym} 3020 450 0 1 {name=l115 lab=VDDA}
T {NOR latch, series PMOS} 3050 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l116 lab=Q}
C {lab_pin.sym} 2980 600 0 0 {name=l117 lab=R}
C {lab_pin.sym} 3020 630 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 3020 600 0 1 {name=l119 lab=VSS}
T {NOR latch, reset side} 3050 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l120 lab=Q}
C {lab_pin.sym} 2980 750 0 0 {name=l121 lab=QB}
C {lab_pin.sym} 3020 780 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 3020 750 0 1 {name=l123 lab=VSS}
T {NOR latch, feedback} 3050 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l124 lab=VDDA}
C {lab_pin.sym} 3580 -300 0 0 {name=l125 lab=S}
C {lab_pin.sym} 3620 -270 0 1 {name=l126 lab=NB}
C {lab_pin.sym} 3620 -300 0 1 {name=l127 lab=VDDA}
T {NOR latch, series PMOS} 3650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -150 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -180 0 1 {name=l128 lab=NB}
C {lab_pin.sym} 3580 -150 0 0 {name=l129 lab=Q}
C {lab_pin.sym} 3620 -120 0 1 {name=l130 lab=QB}
C {lab_pin.sym} 3620 -150 0 1 {name=l131 lab=VDDA}
T {NOR latch, series PMOS} 3650 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l132 lab=QB}
C {lab_pin.sym} 3580 0 0 0 {name=l133 lab=S}
C {lab_pin.sym} 3620 30 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l135 lab=VSS}
T {NOR latch, set side} 3650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 150 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 120 0 1 {name=l136 lab=QB}
C {lab_pin.sym} 3580 150 0 0 {name=l137 lab=Q}
C {lab_pin.sym} 3620 180 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 3620 150 0 1 {name=l139 lab=VSS}
T {NOR latch, feedback} 3650 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 300 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 1 {name=l140 lab=VDDA}
C {lab_pin.sym} 3580 300 0 0 {name=l141 lab=QB}
C {lab_pin.sym} 3620 330 0 1 {name=l142 lab=RAW}
C {lab_pin.sym} 3620 300 0 1 {name=l143 lab=VDDA}
T {drives RAW: 20 fF and one flop input} 3650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 450 0 0 {name=MON L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 420 0 1 {name=l144 lab=RAW}
C {lab_pin.sym} 3580 450 0 0 {name=l145 lab=QB}
C {lab_pin.sym} 3620 480 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 3620 450 0 1 {name=l147 lab=VSS}
T {drives RAW: 20 fF and one flop input} 3650 430 0 0 0.2 0.2 {}
T {Estimated wire loads, dropped once drawn} 4200 20 0 0 0.2 0.2 {}
C {devices/capa.sym} 4200 150 0 0 {name=CwTAIL m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4200 120 0 1 {name=l148 lab=TAIL}
C {lab_pin.sym} 4200 180 0 1 {name=l149 lab=VSS}
C {devices/capa.sym} 4320 150 0 0 {name=CwDP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4320 120 0 1 {name=l150 lab=DP}
C {lab_pin.sym} 4320 180 0 1 {name=l151 lab=VSS}
C {devices/capa.sym} 4440 150 0 0 {name=CwDN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4440 120 0 1 {name=l152 lab=DN}
C {lab_pin.sym} 4440 180 0 1 {name=l153 lab=VSS}
C {devices/capa.sym} 4560 150 0 0 {name=CwSB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4560 120 0 1 {name=l154 lab=SB}
C {lab_pin.sym} 4560 180 0 1 {name=l155 lab=VSS}
C {devices/capa.sym} 4680 150 0 0 {name=CwRB m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4680 120 0 1 {name=l156 lab=RB}
C {lab_pin.sym} 4680 180 0 1 {name=l157 lab=VSS}
C {devices/capa.sym} 4800 150 0 0 {name=CwS m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4800 120 0 1 {name=l158 lab=S}
C {lab_pin.sym} 4800 180 0 1 {name=l159 lab=VSS}
C {devices/capa.sym} 4920 150 0 0 {name=CwR m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4920 120 0 1 {name=l160 lab=R}
C {lab_pin.sym} 4920 180 0 1 {name=l161 lab=VSS}
C {devices/capa.sym} 5040 150 0 0 {name=CwQ m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5040 120 0 1 {name=l162 lab=Q}
C {lab_pin.sym} 5040 180 0 1 {name=l163 lab=VSS}
C {devices/capa.sym} 5160 150 0 0 {name=CwQB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5160 120 0 1 {name=l164 lab=QB}
C {lab_pin.sym} 5160 180 0 1 {name=l165 lab=VSS}
C {devices/capa.sym} 5280 150 0 0 {name=CwCK m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5280 120 0 1 {name=l166 lab=CK}
C {lab_pin.sym} 5280 180 0 1 {name=l167 lab=VSS}
C {devices/capa.sym} 5400 150 0 0 {name=CwCKB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5400 120 0 1 {name=l168 lab=CKB}
C {lab_pin.sym} 5400 180 0 1 {name=l169 lab=VSS}
C {devices/capa.sym} 5520 150 0 0 {name=CwCKP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5520 120 0 1 {name=l170 lab=CKP}
C {lab_pin.sym} 5520 180 0 1 {name=l171 lab=VSS}
C {devices/capa.sym} 5640 150 0 0 {name=CwDPB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5640 120 0 1 {name=l172 lab=DPB}
C {lab_pin.sym} 5640 180 0 1 {name=l173 lab=VSS}
C {devices/capa.sym} 5760 150 0 0 {name=CwDNB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5760 120 0 1 {name=l174 lab=DNB}
C {lab_pin.sym} 5760 180 0 1 {name=l175 lab=VSS}
