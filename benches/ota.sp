HESCRO ota: transconductance, output conductance, range and offset of the gyrator's OTA

* supplies and power-down released
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bias and mid-rail as in the core
xb vdda 0 pd pdb vdda 0 mid mid mid vbn vbp nrcore
xmid vdda 0 pd pdb vbp mid midbuf

* INP swept about MID, OUT held at MID, its current read
ein inp_dc 0 mid 0 1
vin inp inp_dc 0
eout out_dc 0 mid 0 1
vout out out_dc 0
xota vdda 0 pd pdb vbn inp mid out ota

.control
set num_threads=1
dc vin -0.3 0.3 1m
let vdiff = v(inp) - v(mid)
let iout = i(vout)
let gm = deriv(iout)
meas dc gm_peak max gm
meas dc vos find vdiff when iout=0
let gm_us = gm_peak * 1e6
let offset_mv = vos * 1e3
let edge = 0.9 * gm_peak
meas dc v_low find vdiff when gm=edge cross=1
meas dc v_high find vdiff when gm=edge cross=last
let range_mv = min(abs(v_low), abs(v_high)) * 1e3
echo "gm_us = $&gm_us"
echo "offset_mv = $&offset_mv"
echo "range_mv = $&range_mv"
dc vout -0.05 0.05 1m
let gout = deriv(i(vout))
meas dc gout_at find gout at=0
let gout_us = abs(gout_at) * 1e6
echo "gout_us = $&gout_us"
.endc
.end
