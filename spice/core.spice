* Chua core: nrcore, tank, gyrator and park switches

.subckt core VDDA VSS PD PDB HX HXB HVY HVYB MID X V2 Y VBP REFOUT
xnr VDDA VSS PD PDB HX HXB X V2 REF VBN VBP nrcore
xgyr VDDA VSS PD PDB VBN V2 Y MID MIDG gyrator
xpark VDDA VSS HX HXB HVY HVYB X VBP V2 Y MID park

* The diode's reference is REF, not MID. The servo moves it until the mean of X sits on MIDG,
* so that random offsets of the diode and ota_a no longer tilt the attractor to one scroll. REF
* is held on MIDG with X, behind the filter, because held on MID it cost the buffer 4 degrees.
xservo VDDA VSS PD PDB HX HXB VBN X MIDG REF servo

* REF window: REFOUT rises when the servo has run REF to the end of its range, as it does for a
* core held in one scroll
xwatch VDDA VSS PD PDB VBN REF MIDG REFOUT refwatch

* C1: 8.5 x 8.5 um MIM, 0.15 pF; the diode, comparator, switch and wiring bring X near 0.3 pF
xc1 X VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1

* C2: 40 x 40 um, 3.2 pF
xc2 V2 VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1
.ends core
