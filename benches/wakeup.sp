HESCRO wakeup: whole macro from PD_N release

.include ../spice/core.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies, up in 1 us so that the power-on latch and count start cleanly
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PD_N released after the power-on count, 10 ns after a rising CLK edge, the latest phase for
* the release sequence, then pulsed low for 50 ns at the same phase, ending at tpulse. The run
* ends as long after the pulse as the pulse comes after the release, and 0.24 us more; a later
* tpulse gives both releases a longer window.
.param tpulse = 12310n
.csparam tpulse_end = {tpulse + 1n}
.csparam tstop = {2 * tpulse - 10020n}
vpdn pdn_src 0 pwl(0 0 10260n 0 10262n {vdd} {tpulse - 50n} {vdd} {tpulse - 48n} 0 {tpulse} 0
+ {tpulse + 2n} {vdd})
rpdn pdn_src pd_n 1k
vclk clk_src 0 pulse(0 {vddd} 1250n 2n 2n 248n 500n)
rclk clk_src clk 1k

* macro and its load
xdut vdda vddd 0 clk pd_n raw health_fail valid hescro
craw raw 0 20f
cvalid valid 0 5f
chf health_fail 0 5f

.control
set num_threads=1
save v(xdut.x) v(xdut.mid) v(pd_n) v(xdut.hvy) v(xdut.hx) v(vdda)
tran 1n $&tstop
let half = v(vdda)[length(v(vdda)) - 1] / 2
meas tran t_hvy when v(xdut.hvy)=$&half fall=1
meas tran t_hx when v(xdut.hx)=$&half fall=1
meas tran t_hvy2 when v(xdut.hvy)=$&half fall=2
meas tran t_hx2 when v(xdut.hx)=$&half fall=2
let t_hvy_ns = (t_hvy - 10261n) * 1e9
let t_hx_ns = (t_hx - 10261n) * 1e9
let t_hvy_pulse_ns = (t_hvy2 - tpulse_end) * 1e9
let t_hx_pulse_ns = (t_hx2 - tpulse_end) * 1e9
echo "t_hvy_ns = $&t_hvy_ns"
echo "t_hx_ns = $&t_hx_ns"
echo "t_hvy_pulse_ns = $&t_hvy_pulse_ns"
echo "t_hx_pulse_ns = $&t_hx_pulse_ns"

* X held off MID just before each let-go
let x_off = v(xdut.x) - v(xdut.mid)
let t_before = t_hx - 20n
let t_before2 = t_hx2 - 20n
meas tran x_hold find x_off at=$&t_before
meas tran x_hold2 find x_off at=$&t_before2
let x_hold_mv = min(x_hold, x_hold2) * 1e3
let x_hold_max_mv = max(x_hold, x_hold2) * 1e3
echo "x_hold_mv = $&x_hold_mv"
echo "x_hold_max_mv = $&x_hold_max_mv"
linearize v(xdut.x) v(xdut.mid) v(pd_n)
wrdata wakeup.txt v(xdut.x) v(xdut.mid) v(pd_n)
.endc
.end
