HESCRO ota: transconductance, output conductance, range and offset of ota and otasym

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

* the same for the symmetric OTA (ota_a)
vins inps inp_dc 0
vouts outs out_dc 0
xotas vdda 0 pd pdb vbn inps mid outs otasym

.control
set num_threads=1
dc vin -0.3 0.3 1m vins -0.3 0.3 0.6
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
dc vins -0.3 0.3 1m vin -0.3 0.3 0.6
let vdiffs = v(inps) - v(mid)
let iouts = i(vouts)
let gms = deriv(iouts)
meas dc gms_peak max gms
meas dc voss find vdiffs when iouts=0
let gm_sym_us = gms_peak * 1e6
let offset_sym_mv = voss * 1e3
let edges = 0.9 * gms_peak
meas dc vs_low find vdiffs when gms=edges cross=1
meas dc vs_high find vdiffs when gms=edges cross=last
let range_sym_mv = min(abs(vs_low), abs(vs_high)) * 1e3
echo "gm_sym_us = $&gm_sym_us"
echo "offset_sym_mv = $&offset_sym_mv"
echo "range_sym_mv = $&range_sym_mv"
dc vout -0.05 0.05 1m
let gout = deriv(i(vout))
meas dc gout_at find gout at=0
let gout_us = abs(gout_at) * 1e6
echo "gout_us = $&gout_us"
dc vouts -0.05 0.05 1m
let gouts = deriv(i(vouts))
meas dc gouts_at find gouts at=0
let gout_sym_us = abs(gouts_at) * 1e6
echo "gout_sym_us = $&gout_sym_us"
.endc
.end
