HESCRO nrcore_iv: I-V of the Chua diode in the drawn nrcore

* supplies, power-down and hold released
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vhx hx 0 0
vhxb hxb 0 {vdd}

* MID from VDDA/2 through 2 kOhm, the mid-rail buffer's output impedance
vhalf half 0 {vdd/2}
rmid half mid 2k

xnr vdda 0 pd pdb hx hxb x v2 mid vbn vbp nrcore

* X swept, far end of R held at VDDA/2 and its current subtracted
vx x 0 {vdd/2}
vr v2 0 {vdd/2}

.control
set num_threads=1
dc vx 0.35 1.45 1m
let idiode = i(vx) + i(vr)
let slope = deriv(idiode)
meas dc g_center find slope when idiode=0
meas dc x_center find v(x) when idiode=0
meas dc mid_center find v(mid) when idiode=0
meas dc ir find i(vr) at=1.2
meas dc v2r find v(v2) at=1.2
let r_ohm = (1.2 - v2r) / ir
let ga_r = -g_center * r_ohm
let v_center_mv = (x_center - mid_center) * 1e3
echo "ga_r = $&ga_r"
echo "v_center_mv = $&v_center_mv"
.endc
.end
