* Gyrator-C inductor

* L = CL / (gm_a gm_b) with ota_a from V2 - MID into Y, ota_b from MID - Y into V2
.subckt gyrator VDDA VSS PD PDB VBN V2 Y MID MIDG

* Filtered MID for the OTA reference inputs and the diode's servo. Y couples into the reference
* through the six ota_b pairs, and the follower's resistive output impedance turned that into -1.1
* of g_p R; behind 5 kOhm and 3.2 pF the coupling only scales gm_b.
xf1 MID f1 VSS sky130_fd_pr__res_high_po w=1 l=2.7
xf2 f1 f2 VSS sky130_fd_pr__res_high_po w=1 l=2.7
xf3 f2 f3 VSS sky130_fd_pr__res_high_po w=1 l=2.7
xf4 f3 MIDG VSS sky130_fd_pr__res_high_po w=1 l=2.7
xcf MIDG VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1

* ota_a: one five-transistor cell, gm_a = gm_unit. Its single mirror pole keeps the lag that Rz
* cancels small, so g_p R follows the transistors and not the res and cap corners. The servo takes
* out its systematic offset with the diode's.
xa VDDA VSS PD PDB VBN V2 MIDG Y ota

* ota_b: six cells in parallel, since the inductor current peaks near 105 uA
xb1 VDDA VSS PD PDB VBN MIDG Y V2 ota
xb2 VDDA VSS PD PDB VBN MIDG Y V2 ota
xb3 VDDA VSS PD PDB VBN MIDG Y V2 ota
xb4 VDDA VSS PD PDB VBN MIDG Y V2 ota
xb5 VDDA VSS PD PDB VBN MIDG Y V2 ota
xb6 VDDA VSS PD PDB VBN MIDG Y V2 ota

* CL: 18.4 x 18.4 um MIM, 0.7 pF, for beta of 14.8 to 17.7 over the corners
xcl YC VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4 mf=1

* Rz in series with CL adds Rz gm_a gm_b across C2 against the negative conductance of the OTAs'
* mirror lag. 225 Ohm leaves g_p R near -0.28 at tt. With 190 Ohm the release at ss, 1.62 V and
* -40 C ended in the large orbit, and with 280 Ohm the core woke there in 2.5 us.
xrz Y YC VSS sky130_fd_pr__res_high_po w=2.5 l=0.5
.ends gyrator
