v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Scroll balance servo} 0 -300 0 0 0.5 0.5 {}
T {REF is the Chua diode's reference. The OTA integrates X - MIDG, low-passed by RF and CF, into CS, so the diode centre moves until the mean of X sits on MIDG.} 0 -260 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=PDB}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=HX}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=HXB}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=VBN}
C {ipin.sym} -300 10 0 0 {name=p8 lab=X}
C {ipin.sym} -300 40 0 0 {name=p9 lab=MID}
C {iopin.sym} -300 70 0 0 {name=p10 lab=REF}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=NM}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=XF}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=VSS}
T {W/L 1/1: the offset only shifts the mean of X by a few mV} 40 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l5 lab=REF}
C {lab_pin.sym} 380 100 0 0 {name=l6 lab=MID}
C {lab_pin.sym} 420 130 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 100 0 0 {name=l8 lab=VSS}
T {matched to M1} 440 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 100 0 0 {name=MT1 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 780 100 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 820 130 0 0 {name=l11 lab=T1}
C {lab_pin.sym} 820 100 0 0 {name=l12 lab=VSS}
T {tail: four W/L 0.42/16 in series, 1/1200 of the VBN unit} 840 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MT2 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 1180 100 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1220 130 0 0 {name=l15 lab=T2}
C {lab_pin.sym} 1220 100 0 0 {name=l16 lab=VSS}
T {tail, second of four} 1240 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=MT3 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l17 lab=T2}
C {lab_pin.sym} 1580 100 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1620 130 0 0 {name=l19 lab=T3}
C {lab_pin.sym} 1620 100 0 0 {name=l20 lab=VSS}
T {tail, third of four} 1640 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 100 0 0 {name=MT4 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l21 lab=T3}
C {lab_pin.sym} 1980 100 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 2020 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 100 0 0 {name=l24 lab=VSS}
T {tail, last of four} 2040 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=VDDM}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=NM}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=NM}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDDA}
T {mirror, long for matching at 5 nA} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M4 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=VDDM}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=NM}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=REF}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=VDDA}
T {as M3} 440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MH W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=VDDM}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=VDDA}
T {PD header: a non-lvt device off in the path} 840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=NM}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=PD}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
T {PD: NM to VSS. From VSS, M3 pulls NM up at once; from VDDA, 8 nA took 3 to 5 us and REF fell 10 to 20 mV. L 1 for leakage at 125 C} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MRN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=REF}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=HX}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=MID}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=VSS}
T {REF to the MID pin (MIDG in the core) while X is held: lvt for mid-rail at ss and -40 C, W 2 so REF follows it up} 1640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MRP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=MID}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=HXB}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=REF}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=VDDA}
T {complement of MRN} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CS W=40 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l49 lab=REF}
C {lab_pin.sym} 0 530 0 0 {name=l50 lab=MID}
T {1.6 pF: at most 6 mV/us at 10 nA, a loop time constant near 1 us. To MIDG, not VSS, so REF keeps its offset from MIDG while MID ends its settling or follows the supply} 40 540 0 0 0.15 0.15 {}
C {capa.sym} 400 500 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 400 470 0 0 {name=l51 lab=NM}
C {lab_pin.sym} 400 530 0 0 {name=l52 lab=VSS}
T {wire} 440 540 0 0 0.15 0.15 {}
C {capa.sym} 800 500 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 800 470 0 0 {name=l53 lab=TAIL}
C {lab_pin.sym} 800 530 0 0 {name=l54 lab=VSS}
T {wire} 840 540 0 0 0.15 0.15 {}
C {capa.sym} 1200 500 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 1200 470 0 0 {name=l55 lab=REF}
C {lab_pin.sym} 1200 530 0 0 {name=l56 lab=VSS}
T {wire to the diode} 1240 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=CF W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l57 lab=XF}
C {lab_pin.sym} 1600 530 0 0 {name=l58 lab=MID}
T {1 pF with RF: 0.45 us, so the pair sees the mean of X, not its 0.3 V swing at 30 MHz. To MIDG, so XF moves with it at once} 1640 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=RF1 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l100 lab=X}
C {lab_pin.sym} 0 730 0 0 {name=l101 lab=F1}
C {lab_pin.sym} -20 700 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=RF2 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l103 lab=F1}
C {lab_pin.sym} 300 730 0 0 {name=l104 lab=F2}
C {lab_pin.sym} 280 700 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RF3 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l106 lab=F2}
C {lab_pin.sym} 600 730 0 0 {name=l107 lab=F3}
C {lab_pin.sym} 580 700 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=RF4 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 0 {name=l109 lab=F3}
C {lab_pin.sym} 900 730 0 0 {name=l110 lab=F4}
C {lab_pin.sym} 880 700 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RF5 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l112 lab=F4}
C {lab_pin.sym} 1200 730 0 0 {name=l113 lab=F5}
C {lab_pin.sym} 1180 700 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 700 0 0 {name=RF6 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 670 0 0 {name=l115 lab=F5}
C {lab_pin.sym} 1500 730 0 0 {name=l116 lab=F6}
C {lab_pin.sym} 1480 700 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 700 0 0 {name=RF7 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 670 0 0 {name=l118 lab=F6}
C {lab_pin.sym} 1800 730 0 0 {name=l119 lab=F7}
C {lab_pin.sym} 1780 700 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 700 0 0 {name=RF8 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 670 0 0 {name=l121 lab=F7}
C {lab_pin.sym} 2100 730 0 0 {name=l122 lab=F8}
C {lab_pin.sym} 2080 700 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 700 0 0 {name=RF9 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 670 0 0 {name=l124 lab=F8}
C {lab_pin.sym} 2400 730 0 0 {name=l125 lab=F9}
C {lab_pin.sym} 2380 700 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 700 0 0 {name=RF10 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 670 0 0 {name=l127 lab=F9}
C {lab_pin.sym} 2700 730 0 0 {name=l128 lab=F10}
C {lab_pin.sym} 2680 700 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 700 0 0 {name=RF11 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 670 0 0 {name=l130 lab=F10}
C {lab_pin.sym} 3000 730 0 0 {name=l131 lab=F11}
C {lab_pin.sym} 2980 700 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 700 0 0 {name=RF12 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 670 0 0 {name=l133 lab=F11}
C {lab_pin.sym} 3300 730 0 0 {name=l134 lab=F12}
C {lab_pin.sym} 3280 700 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 700 0 0 {name=RF13 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 670 0 0 {name=l136 lab=F12}
C {lab_pin.sym} 3600 730 0 0 {name=l137 lab=F13}
C {lab_pin.sym} 3580 700 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3900 700 0 0 {name=RF14 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3900 670 0 0 {name=l139 lab=F13}
C {lab_pin.sym} 3900 730 0 0 {name=l140 lab=F14}
C {lab_pin.sym} 3880 700 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 700 0 0 {name=RF15 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4200 670 0 0 {name=l142 lab=F14}
C {lab_pin.sym} 4200 730 0 0 {name=l143 lab=F15}
C {lab_pin.sym} 4180 700 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4500 700 0 0 {name=RF16 W=0.35 L=27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4500 670 0 0 {name=l145 lab=F15}
C {lab_pin.sym} 4500 730 0 0 {name=l146 lab=XF}
C {lab_pin.sym} 4480 700 0 0 {name=l147 lab=VSS}
T {RF: sixteen 28 kOhm segments, 450 kOhm, which loads X by 1.1% of 1/R} 0 780 0 0 0.15 0.15 {}
