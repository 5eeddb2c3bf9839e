* Nonlinear-resistor core: bias, Chua diode, R and Rb

* R is four res_high_po segments, the same unit as the four of Rb inside bias, so that the two
* can be interleaved segment by segment when drawn.
* The diode stays off while X is held (HX high, also in power-down). Held against the diode's
* negative conductance, X oscillated during the hold.
.subckt nrcore VDDA VSS PD PDB HX HXB X V2 MID VBN VBP
xbias VDDA VSS PD PDB VBN VBP bias
xdiode VDDA VSS HX HXB VBN X MID diode

* R: 4 x 1.25 kOhm from X to V2
xr1 X r1 VSS sky130_fd_pr__res_high_po w=1 l=2.7
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=1 l=2.7
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=1 l=2.7
xr4 r3 V2 VSS sky130_fd_pr__res_high_po w=1 l=2.7
.ends nrcore
