HESCRO xcap: admittance at X with the macro's load, diode lag and capacitance

* supplies and power-down released, CK held
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vck ck 0 0

* every block on X as in spice/core.spice and spice/hescro.spice: diode and R (nrcore), servo
* input, park switch open, comparator and C1
xnr vdda 0 pd pdb pd pdb x v2 refq vbn vbp nrcore
xmid vdda 0 pd pdb vbp mid midbuf
eyq yq 0 mid 0 1
xpark vdda 0 pd pdb pd pdb x vbp v2 yq mid park
xservo vdda 0 pd pdb pd pdb vbn x midg refq servo
xsa vdda 0 ck x mid raw strongarm

* The diode's reference is REF, on the servo's CS to MIDG behind the gyrator's filter as in the
* core. A 1 H inductor holds REF on MIDG at DC, where the servo has no loop here, and leaves it
* free over the band of the fit.
xf1 mid f1 0 sky130_fd_pr__res_high_po w=1 l=2.7
xf2 f1 f2 0 sky130_fd_pr__res_high_po w=1 l=2.7
xf3 f2 f3 0 sky130_fd_pr__res_high_po w=1 l=2.7
xf4 f3 midg 0 sky130_fd_pr__res_high_po w=1 l=2.7
xcf midg 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1
lrefq refq midg 1

* C1 as drawn in the core
xc1 x 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1

* X held on MID with the AC probe, V2 on MID, so that R's current can be taken out again
ex xdc 0 mid 0 1
vx x xdc dc 0 ac 1
ev2 v2dc 0 mid 0 1
vv2 v2 v2dc dc 0

* a lone copy of C1 for its own share
xcm xm 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 mf=1
vxm xm xdc dc 0 ac 1

.control
set num_threads=1
op
let supply = v(vdda)

* Keep the sums in variables, because every ac run makes a new current plot.
set lag_sum = 0
set c_sum = 0
set g0_sum = 0
set r_sum = 0
set cmim_sum = 0
set worst_residual = 0

* Fit Y = g0 / (1 + j w t_d) + j w C with the comparator resetting and then deciding. For each
* lag on a 10 ps grid g0 and C follow by least squares, and the lag with the least residual wins.
foreach level 0 $&supply
  alter vck dc = $level
  ac lin 56 5meg 60meg
  let w = 2 * pi * real(frequency)
  let npoints = length(w)
  let yr = -real(i(vx) + i(vv2))
  let yi = -imag(i(vx) + i(vv2))
  let best = -1
  let k = 0
  while k < 501
    let t = k * 1e-11
    let a = 1 / (1 + (w * t)^2)
    let s11 = mean(a) * npoints
    let s12 = -mean(w * w * t * a) * npoints
    let s22 = mean(w * w) * npoints
    let r1 = mean(a * yr - w * t * a * yi) * npoints
    let r2 = mean(w * yi) * npoints
    let det = s11 * s22 - s12 * s12
    let g0 = (r1 * s22 - r2 * s12) / det
    let cfit = (s11 * r2 - s12 * r1) / det
    let residual = mean((g0 * a - yr)^2 + (cfit * w - g0 * w * t * a - yi)^2)
    if best < 0 | residual < best
      let best = residual
      let best_lag = t
      let best_g0 = g0
      let best_c = cfit
    end
    let k = k + 1
  end
  let relative = sqrt(best / mean(yr * yr + yi * yi))
  let sum = max($worst_residual, relative)
  set worst_residual = "$&sum"
  let sum = $lag_sum + best_lag
  set lag_sum = "$&sum"
  let sum = $c_sum + best_c
  set c_sum = "$&sum"
  let sum = $g0_sum + best_g0
  set g0_sum = "$&sum"
  let sum = $r_sum + mean(1 / real(i(vv2)))
  set r_sum = "$&sum"
  let sum = $cmim_sum - mean(imag(i(vxm)) / w)
  set cmim_sum = "$&sum"
end

* figures: the mean of the two clock states
let diode_lag_ns = $lag_sum / 2 * 1e9
let c_x_ff = $c_sum / 2 * 1e15
let c_x_mim_ff = $cmim_sum / 2 * 1e15
let c_x_devices_ff = c_x_ff - c_x_mim_ff
let c_x_lag_ff = -$g0_sum / 2 * $lag_sum / 2 * 1e15
let c_x_total_ff = c_x_ff + c_x_lag_ff
let mim_fraction = c_x_mim_ff / c_x_total_ff
let ga_r_ac = $g0_sum / 2 * $r_sum / 2
let fit_residual = $worst_residual
echo "diode_lag_ns = $&diode_lag_ns"
echo "c_x_devices_ff = $&c_x_devices_ff"
echo "c_x_mim_ff = $&c_x_mim_ff"
echo "c_x_lag_ff = $&c_x_lag_ff"
echo "c_x_ff = $&c_x_ff"
echo "c_x_total_ff = $&c_x_total_ff"
echo "mim_fraction = $&mim_fraction"
echo "ga_r_ac = $&ga_r_ac"
echo "fit_residual = $&fit_residual"
.endc
.end
