HESCRO diode_iv: I-V of the Chua diode in nrcore, MID from the buffer


* supplies and power-down released
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* nrcore with MID from midbuf, which runs from the bias VBP
xnr vdda 0 pd pdb pd pdb x v2 mid vbn vbp nrcore
xmid vdda 0 pd pdb vbp mid midbuf

* X swept; the far end of R held at VDDA/2, its current subtracted
vx x 0 {vdd/2}
vr v2 0 {vdd/2}

.control
set num_threads=1
dc vx 0.35 1.45 1m
let idiode = i(vx) + i(vr)
let slope = deriv(idiode)
let offset = v(x) - v(mid)
meas dc x_center find v(x) when idiode=0
meas dc mid_center find v(mid) when idiode=0
meas dc g_center find slope when idiode=0
meas dc ir find i(vr) at=1.2
meas dc v2r find v(v2) at=1.2
let r_ohm = (1.2 - v2r) / ir
let ga_r = -g_center * r_ohm
let v_center_mv = (x_center - mid_center) * 1e3
echo "r_ohm = $&r_ohm"
echo "ga_r = $&ga_r"
echo "v_center_mv = $&v_center_mv"
meas dc i_peak_ua max idiode

* I-V for the normalized core sweep
wrdata diode_iv.txt idiode offset
.endc
.end
