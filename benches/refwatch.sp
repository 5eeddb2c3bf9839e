HESCRO refwatch: window thresholds, hysteresis, edges and supply current

* supplies, with the cell's current through VMW
VDD VDDA 0 {vdd}
VMW VDDA VDDW 0
VREF XREF 0 {vdd/2}

* power-down from 222 us, through 1 kOhm
VPD PDS 0 PWL(0 0 222u 0 222.002u {vdd})
RPD PDS PD 1k
VPDB PDBS 0 PWL(0 {vdd} 222u {vdd} 222.002u 0)
RPDB PDBS PDB 1k

* bias (inside nrcore, diode held off)
XBIAS VDDA 0 PD PDB VDDA 0 XREF XREF XREF VBN VBP nrcore

* filtered mid-rail
RMID XREF MIDG 400k
CMID MIDG 0 10p

* REF ramp around MIDG, then a step out of the window before power-down
VRAMP REFS MIDG PWL(0 0 10u 0 60u 0.08 160u -0.08 210u 0 212u 0 214u 0.08)
RREF REFS REF 1k
CREF REF 0 1.6p

* device under test and its level shifter, with sources for the input load
VIR REF REFD DC 0 AC 0
VIM MIDG MIDGD DC 0 AC 0
XDUT VDDW 0 PD PDB VBN REFD MIDGD OUT refwatch
XLS VDDA VDDA 0 OUT OUTD lvlshift

.control
set num_threads=1
save v(ref) v(midg) v(out) v(vdda) i(vmw) v(refd) v(midgd) i(vir) i(vim)
tran 20n 250u

* thresholds at the edges of OUT
let dv = (v(ref) - v(midg))*1e3
let half = v(vdda)[0]/2
meas tran thr_hi_mv FIND dv WHEN v(out)=half RISE=1
meas tran rel_hi_mv FIND dv WHEN v(out)=half FALL=1
meas tran thr_lo_mv FIND dv WHEN v(out)=half RISE=2
meas tran rel_lo_mv FIND dv WHEN v(out)=half FALL=2
let hyst_mv = min(thr_hi_mv - rel_hi_mv, rel_lo_mv - thr_lo_mv)
echo "hyst_mv = $&hyst_mv"

* count edges of OUT, four on the ramp, one on the step and one at power-down
let high = v(out) gt half
let last = length(high) - 1
set last = "$&last"
let steps = abs(high[1,$last] - high[0,$last - 1])
let edges = mean(steps)*length(steps)
let out_chatter = edges - 6
echo "out_chatter = $&out_chatter"

* supply current over the ramp and in power-down
meas tran i_run AVG i(vmw) FROM=10u TO=210u
meas tran i_pd AVG i(vmw) FROM=235u TO=250u
meas tran out_pd_v MAX v(out) FROM=230u TO=250u
let i_run_ua = i_run*1e6
let i_pd_na = i_pd*1e9
echo "i_run_ua = $&i_run_ua"
echo "i_pd_na = $&i_pd_na"

* input load at 1 MHz, one pin driven at a time
alter vir acmag = 1
ac lin 1 1meg 1meg
let c_ref_ff = imag(i(vir)/v(refd))/(2*pi*1e6)*1e15
echo "c_ref_ff = $&c_ref_ff"
alter vir acmag = 0
alter vim acmag = 1
ac lin 1 1meg 1meg
let c_midg_ff = imag(i(vim)/v(midgd))/(2*pi*1e6)*1e15
echo "c_midg_ff = $&c_midg_ff"
.endc
.end
