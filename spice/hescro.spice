* HESCRO top level

.subckt hescro VDDA VDDD VSS CLK PD_N RAW HEALTH_FAIL VALID

* control and clock
xpdctl VDDA VSS PD_N CK CLK PD PDB HX HXB HVY HVYB pdctl
xclk VDDA VSS CLK PD CK clkbuf

* core, mid-rail and sampler
xcore VDDA VSS PD PDB HX HXB HVY HVYB MID X V2 Y VBP core
xmid VDDA VSS PD PDB VBP MID midbuf
xsa VDDA VSS CK X MID RAW strongarm

* The health test is not built yet: VALID and HEALTH_FAIL are held low, so no bit is marked
* fit for use.
xtv VALID VDDD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xth HEALTH_FAIL VDDD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends hescro
