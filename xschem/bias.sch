v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias, K = 4} 0 -700 0 0 0.5 0.5 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=PD}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=PDB}
C {opin.sym} -400 -480 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 -450 0 0 {name=p6 lab=VBP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -560 0 0 {name=M1 L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l1 lab=VBN}
C {lab_pin.sym} 80 -560 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 120 -530 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 -560 0 0 {name=l4 lab=VSS}
T {unit diode, W/L 8/1 at I_unit} 160 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -560 0 0 {name=M2a L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 -590 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 500 -560 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 540 -530 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 540 -560 0 0 {name=l8 lab=VSS}
T {K device 1 of 4, unit repeated} 580 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -560 0 0 {name=M2b L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 -590 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 920 -560 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 960 -530 0 0 {name=l11 lab=NR}
C {lab_pin.sym} 960 -560 0 0 {name=l12 lab=VSS}
T {K device 2 of 4, unit repeated} 1000 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -560 0 0 {name=M2c L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 -590 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 1340 -560 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1380 -530 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 1380 -560 0 0 {name=l16 lab=VSS}
T {K device 3 of 4, unit repeated} 1420 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -560 0 0 {name=M2d L=1 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 -590 0 0 {name=l17 lab=VBP}
C {lab_pin.sym} 1760 -560 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1800 -530 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 1800 -560 0 0 {name=l20 lab=VSS}
T {K device 4 of 4, unit repeated} 1840 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -560 0 0 {name=RB1 W=1 L=2.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -590 0 0 {name=l21 lab=NR}
C {lab_pin.sym} 2200 -530 0 0 {name=l22 lab=R1}
C {lab_pin.sym} 2180 -560 0 0 {name=l23 lab=VSS}
T {Rb segment 1 of 4, unit 1/2.7 shared with R} 2260 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -390 0 0 {name=RB2 W=1 L=2.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -420 0 0 {name=l24 lab=R1}
C {lab_pin.sym} 100 -360 0 0 {name=l25 lab=R2}
C {lab_pin.sym} 80 -390 0 0 {name=l26 lab=VSS}
T {Rb segment 2 of 4, unit 1/2.7 shared with R} 160 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -390 0 0 {name=RB3 W=1 L=2.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 -420 0 0 {name=l27 lab=R2}
C {lab_pin.sym} 520 -360 0 0 {name=l28 lab=R3}
C {lab_pin.sym} 500 -390 0 0 {name=l29 lab=VSS}
T {Rb segment 3 of 4, unit 1/2.7 shared with R} 580 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -390 0 0 {name=RB4 W=1 L=2.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 -420 0 0 {name=l30 lab=R3}
C {lab_pin.sym} 940 -360 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -390 0 0 {name=l32 lab=VSS}
T {Rb segment 4 of 4, unit 1/2.7 shared with R} 1000 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -390 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -420 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1340 -390 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 1380 -360 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 1380 -390 0 0 {name=l36 lab=VDDA}
T {mirror into diode, PMOS unit 4/1} 1420 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -390 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -420 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 1760 -390 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1800 -360 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 1800 -390 0 0 {name=l40 lab=VDDA}
T {VBP diode, PMOS unit 4/1} 1840 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -390 0 0 {name=MPDN L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -420 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 2180 -390 0 0 {name=l42 lab=PD}
C {lab_pin.sym} 2220 -360 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2220 -390 0 0 {name=l44 lab=VSS}
T {parks VBN at VSS} 2260 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=MPDP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -250 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 80 -220 0 0 {name=l46 lab=PDB}
C {lab_pin.sym} 120 -190 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 120 -220 0 0 {name=l48 lab=VDDA}
T {parks VBP at VDDA} 160 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -220 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -250 0 0 {name=l49 lab=VBP}
C {lab_pin.sym} 500 -220 0 0 {name=l50 lab=ST}
C {lab_pin.sym} 540 -190 0 0 {name=l51 lab=SU}
C {lab_pin.sym} 540 -220 0 0 {name=l52 lab=VSS}
T {start kick, L 1 limits the pull on VBP} 580 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -220 0 0 {name=MSE L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -250 0 0 {name=l53 lab=SU}
C {lab_pin.sym} 920 -220 0 0 {name=l54 lab=PDB}
C {lab_pin.sym} 960 -190 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 960 -220 0 0 {name=l56 lab=VSS}
T {opens the kick in power-down} 1000 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -220 0 0 {name=MSP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -250 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 1340 -220 0 0 {name=l58 lab=PDB}
C {lab_pin.sym} 1380 -190 0 0 {name=l59 lab=ST}
C {lab_pin.sym} 1380 -220 0 0 {name=l60 lab=VDDA}
T {arms ST in power-down} 1420 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -220 0 0 {name=MSD1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1800 -250 0 0 {name=l61 lab=ST}
C {lab_pin.sym} 1760 -220 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 1800 -190 0 0 {name=l63 lab=SD}
C {lab_pin.sym} 1800 -220 0 0 {name=l64 lab=VSS}
T {disarms ST once VBN is up} 1840 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -220 0 0 {name=MSD2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 0 {name=l65 lab=SD}
C {lab_pin.sym} 2180 -220 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 2220 -190 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2220 -220 0 0 {name=l68 lab=VSS}
T {stacked, two off in power-down} 2260 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -50 0 0 {name=CST W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 -80 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 100 -20 0 0 {name=l70 lab=ST}
T {50 fF, ST follows a ramp with PD low} 160 -95 0 0 0.2 0.2 {}
