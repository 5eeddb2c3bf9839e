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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -560 0 0 {name=MPG L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 -560 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 120 -530 0 0 {name=l3 lab=GM}
C {lab_pin.sym} 120 -560 0 0 {name=l4 lab=VDDA}
T {PD at the supply, CLK draws nothing parked} 160 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 -560 0 0 {name=MPC L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 -590 0 0 {name=l5 lab=GM}
C {lab_pin.sym} 500 -560 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 540 -530 0 0 {name=l7 lab=CKN}
C {lab_pin.sym} 540 -560 0 0 {name=l8 lab=VDDA}
T {input NOR, CLK side} 580 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 -560 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -590 0 0 {name=l9 lab=CKN}
C {lab_pin.sym} 920 -560 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 960 -530 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 960 -560 0 0 {name=l12 lab=VSS}
T {input NOR, CLK side} 1000 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -560 0 0 {name=MNG L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -590 0 0 {name=l13 lab=CKN}
C {lab_pin.sym} 1340 -560 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 1380 -530 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 -560 0 0 {name=l16 lab=VSS}
T {input NOR, PD side} 1420 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 -560 0 0 {name=MPG2B L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 -590 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 1760 -560 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1800 -530 0 0 {name=l19 lab=G2_M}
C {lab_pin.sym} 1800 -560 0 0 {name=l20 lab=VDDA}
T {second NOR, holds CK low parked} 1840 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -560 0 0 {name=MPG2A L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2220 -590 0 0 {name=l21 lab=G2_M}
C {lab_pin.sym} 2180 -560 0 0 {name=l22 lab=CKN}
C {lab_pin.sym} 2220 -530 0 0 {name=l23 lab=CK1}
C {lab_pin.sym} 2220 -560 0 0 {name=l24 lab=VDDA}
T {second NOR, holds CK low parked} 2260 -605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -390 0 0 {name=MNG2A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -420 0 0 {name=l25 lab=CK1}
C {lab_pin.sym} 80 -390 0 0 {name=l26 lab=CKN}
C {lab_pin.sym} 120 -360 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 -390 0 0 {name=l28 lab=VSS}
T {second NOR, holds CK low parked} 160 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -390 0 0 {name=MNG2B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -420 0 0 {name=l29 lab=CK1}
C {lab_pin.sym} 500 -390 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 540 -360 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 540 -390 0 0 {name=l32 lab=VSS}
T {second NOR, holds CK low parked} 580 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 -390 0 0 {name=MPB1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 -420 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 920 -390 0 0 {name=l34 lab=CK1}
C {lab_pin.sym} 960 -360 0 0 {name=l35 lab=CK2}
C {lab_pin.sym} 960 -390 0 0 {name=l36 lab=VDDA}
T {taper} 1000 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -390 0 0 {name=MNB1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -420 0 0 {name=l37 lab=CK2}
C {lab_pin.sym} 1340 -390 0 0 {name=l38 lab=CK1}
C {lab_pin.sym} 1380 -360 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1380 -390 0 0 {name=l40 lab=VSS}
T {taper} 1420 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1780 -390 0 0 {name=MPB2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1800 -420 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1760 -390 0 0 {name=l42 lab=CK2}
C {lab_pin.sym} 1800 -360 0 0 {name=l43 lab=CK}
C {lab_pin.sym} 1800 -390 0 0 {name=l44 lab=VDDA}
T {drives about 35 fF} 1840 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -390 0 0 {name=MNB2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -420 0 0 {name=l45 lab=CK}
C {lab_pin.sym} 2180 -390 0 0 {name=l46 lab=CK2}
C {lab_pin.sym} 2220 -360 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2220 -390 0 0 {name=l48 lab=VSS}
T {drives about 35 fF} 2260 -435 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 -220 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 -250 0 0 {name=l49 lab=CKN}
C {lab_pin.sym} 100 -190 0 0 {name=l50 lab=VSS}
T {wire} 160 -265 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 -220 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 -250 0 0 {name=l51 lab=CK1}
C {lab_pin.sym} 520 -190 0 0 {name=l52 lab=VSS}
T {wire} 580 -265 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 -220 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 -250 0 0 {name=l53 lab=CK2}
C {lab_pin.sym} 940 -190 0 0 {name=l54 lab=VSS}
T {wire} 1000 -265 0 0 0.2 0.2 {}
