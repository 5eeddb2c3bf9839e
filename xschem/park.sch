v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core park switches} 0 -420 0 0 0.5 0.5 {}
T {0.45 of a VBP unit, 5.7 uA into R holds X 22 to 56 mV above MID over the corners} 300 -330 0 0 0.2 0.2 {}
T {passes the hold current, L 0.15 keeps the let-go kick into C1 small} 300 -300 0 0 0.2 0.2 {}
T {V2 and Y to MID: lvt, on at mid-rail at ss and -40 C, small to keep the buffer margin in the hold} 300 -30 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=HX}
C {ipin.sym} -200 -190 0 0 {name=p4 lab=HXB}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=HVY}
C {ipin.sym} -200 -130 0 0 {name=p6 lab=HVYB}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=X}
C {ipin.sym} -200 -50 0 0 {name=p8 lab=VBP}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=V2}
C {iopin.sym} -200 10 0 0 {name=p10 lab=Y}
C {iopin.sym} -200 40 0 0 {name=p11 lab=MID}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MXS L=1 W=1.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 80 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 -270 0 0 {name=l3 lab=XS}
C {lab_pin.sym} 120 -300 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 220 -300 0 0 {name=MXP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l5 lab=XS}
C {lab_pin.sym} 200 -300 0 0 {name=l6 lab=HXB}
C {lab_pin.sym} 240 -270 0 0 {name=l7 lab=X}
C {lab_pin.sym} 240 -300 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -150 0 0 {name=MVN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -180 0 0 {name=l9 lab=V2}
C {lab_pin.sym} 80 -150 0 0 {name=l10 lab=HVY}
C {lab_pin.sym} 120 -120 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 120 -150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -150 0 0 {name=MVP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -180 0 0 {name=l13 lab=V2}
C {lab_pin.sym} 200 -150 0 0 {name=l14 lab=HVYB}
C {lab_pin.sym} 240 -120 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 240 -150 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MYN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=HVY}
C {lab_pin.sym} 120 30 0 0 {name=l19 lab=MID}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 0 0 0 {name=MYP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 200 0 0 0 {name=l22 lab=HVYB}
C {lab_pin.sym} 240 30 0 0 {name=l23 lab=MID}
C {lab_pin.sym} 240 0 0 0 {name=l24 lab=VDDA}
