* midbuf: loop gain, MID level, release and supply current

* supplies and stimulus
VDD VDDA 0 {vdd}
VMB VDDA VDDM 0
VREF XREF 0 {vdd/2}
VPD PDS 0 PWL(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
RPD PDS PD 1k
VPDB PDBS 0 PWL(0 {vdd} 2u {vdd} 2.002u 0 5u 0 5.002u {vdd})
RPDB PDBS PDB 1k
* The loop bench opens the buffers' gate switches by pulling their own PDB low with PD still low.
VOPEN PDBM PDB 0
VHVY HVY 0 {vdd}
VHVYB HVYB 0 0
VHX HX 0 {vdd}
VHXB HXB 0 0
VCK CK 0 0

* bias (inside nrcore, diode held off) and buffer
XBIAS VDDA 0 PD PDB VDDA 0 XREF XREF XREF VBN VBP nrcore
XDUT VDDM 0 PD PDBM VBP MID midbuf

* core gates on MID: eight lvt pairs with unit tails
.subckt gatepair VDDA VSS MID XREF VBN
XA VDDA MID TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XB VDDA XREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
XT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
.ends
XG1 VDDA 0 MID XREF VBN gatepair
XG2 VDDA 0 MID XREF VBN gatepair
XG3 VDDA 0 MID XREF VBN gatepair
XG4 VDDA 0 MID XREF VBN gatepair
XG5 VDDA 0 MID XREF VBN gatepair
XG6 VDDA 0 MID XREF VBN gatepair
XG7 VDDA 0 MID XREF VBN gatepair
XG8 VDDA 0 MID XREF VBN gatepair
XSA VDDA 0 CK XREF MID RAW strongarm

* hold load through the park switches
XPARK VDDA 0 HX HXB HVY HVYB X VBP V2 Y MID park
XC2 V2 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XRZ Y YC 0 sky130_fd_pr__res_high_po W=1 L=3.5 mult=1 m=1
XCL YC 0 sky130_fd_pr__cap_mim_m3_1 W=18.4 L=18.4 MF=1 m=1
XC1 X 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XR X V2 0 sky130_fd_pr__res_high_po W=1 L=10.8 mult=1 m=1

* the gyrator's filtered reference, and the servo's REF held on it
XF1 MID F1 0 sky130_fd_pr__res_high_po W=1 L=2.7 mult=1 m=1
XF2 F1 F2 0 sky130_fd_pr__res_high_po W=1 L=2.7 mult=1 m=1
XF3 F2 F3 0 sky130_fd_pr__res_high_po W=1 L=2.7 mult=1 m=1
XF4 F3 MIDG 0 sky130_fd_pr__res_high_po W=1 L=2.7 mult=1 m=1
XCF MIDG 0 sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
XSERVO VDDA 0 PD PDB HX HXB VBN X MIDG REF servo

* loop breaks at the shunt gates
LB XDUT.D XDUT.G 1e6
CB XDUT.G INJ 1
VINJ INJ 0 DC 0 AC 0

.control
set num_threads=1
save v(mid) v(pd) v(vdda) i(vmb) v(xdut.d) v(xdut.g)
op
let vd = v(vdda)
let negvd = -v(vdda)
set vdd_v = $&vd
set open_v = $&negvd
alter vopen dc = $open_v

* run state: MID drives gates only
alter vhvy dc = 0
alter vhvyb dc = $vdd_v
alter vhx dc = 0
alter vhxb dc = $vdd_v
alter vinj acmag = 1
ac dec 40 1k 1g
let loop = -v(xdut.d)/v(xdut.g)
let loop_db = db(loop)
let loop_ph = 180 + cph(loop)*180/pi
meas ac ugf_run_hz WHEN loop_db=0 FALL=1
meas ac pm_run_deg FIND loop_ph WHEN loop_db=0 FALL=1
set pm_run = $&pm_run_deg

* hold state: V2 and Y on MID through the park switches
alter vhvy dc = $vdd_v
alter vhvyb dc = 0
alter vhx dc = $vdd_v
alter vhxb dc = 0
ac dec 40 1k 1g
let loop = -v(xdut.d)/v(xdut.g)
let loop_db = db(loop)
let loop_ph = 180 + cph(loop)*180/pi
meas ac ugf_hold_hz WHEN loop_db=0 FALL=1
meas ac pm_hold_deg FIND loop_ph WHEN loop_db=0 FALL=1
set pm_hold = $&pm_hold_deg

let pm_deg = min($pm_run, $pm_hold)
echo "pm_run_deg = $pm_run"
echo "pm_hold_deg = $pm_hold"
echo "pm_deg = $&pm_deg"

* Close the loop for the transient: the break capacitor would freeze the gate.
alter vopen dc = 0
alter cb = 1e-21
tran 2n 7u
let final = v(mid)[length(v(mid))-1]
let band = abs(v(mid) - final) - 0.02*final
let half = $vdd_v/2
meas tran t_release WHEN v(pd)=half FALL=LAST
meas tran t_settle WHEN band=0 FALL=LAST
let t_mid_ns = (t_settle - t_release)*1e9
echo "t_mid_ns = $&t_mid_ns"

* overshoot and current once the start-up boosts have let go
meas tran mid_peak MAX v(mid) FROM=5u TO=7u
meas tran i_woken AVG i(vmb) FROM=6.5u TO=7u
let mid_over_mv = (mid_peak - final)*1e3
let i_woken_ua = i_woken*1e6
echo "mid_over_mv = $&mid_over_mv"
echo "i_woken_ua = $&i_woken_ua"

* levels in the hold state and current, before power-down
meas tran mid_v FIND v(mid) AT=1.9u
meas tran i_run AVG i(vmb) FROM=1u TO=2u
meas tran i_pd AVG i(vmb) FROM=4.5u TO=5u
let mid_err_mv = (mid_v - half)*1e3
let i_midbuf_ua = i_run*1e6
let idd_pd_na = i_pd*1e9
echo "mid_err_mv = $&mid_err_mv"
echo "i_midbuf_ua = $&i_midbuf_ua"
echo "idd_pd_na = $&idd_pd_na"
.endc
.end
