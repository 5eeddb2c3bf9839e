HESCRO bits: whole macro, 64 samples at 2 MHz

.include ../spice/core.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies, up in 1 us so that the power-on latch and count start cleanly
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PD_N released at 10.1 us, after the power-on count; CLK at 2 MHz, both through 1 kOhm with 2 ns edges
vpdn pdn_src 0 pwl(0 0 10.1u 0 10.102u {vdd})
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
save v(vdda) v(xdut.x) v(xdut.v2) v(xdut.mid) v(xdut.xcore.ref) v(xdut.xcore.midg) v(xdut.refout) v(raw) v(clk) v(pd_n) v(valid) v(health_fail) i(vdda)
tran 1n 44.6u
meas tran idd_avg avg i(vdda) from=12.25u to=44.25u
let idd_active_ma = -idd_avg * 1e3
echo "idd_active_ma = $&idd_active_ma"

* health test outputs from the release on, inside its start-up window
meas tran valid_max_v max v(valid) from=10.1u to=44.6u
meas tran health_fail_max_v max v(health_fail) from=10.1u to=44.6u
echo "valid_max_v = $&valid_max_v"
echo "health_fail_max_v = $&health_fail_max_v"

* REF window output from the 16th sample on, and its time high from the release on. The window's
* first stage takes 0.5 to 1.6 us to recover from MIDG's rise, which can reach past the first
* samples but is too short for the health test's 16-sample hold.
meas tran ref_alarm_max_v max v(xdut.refout) from=20.25u to=44.6u
let last = length(time) - 1
set last = "$&last"
let step = time[1,$last] - time[0,$last - 1]
let alarm = v(xdut.refout)
let supply = v(vdda)
let alarm_high = alarm[1,$last] gt supply[1,$last]/2
let released = time[1,$last] gt 10.1u
let ref_alarm_high_us = mean(step * alarm_high * released) * length(step) * 1e6
echo "ref_alarm_max_v = $&ref_alarm_max_v"
echo "ref_alarm_high_us = $&ref_alarm_high_us"

* diode reference against MID where the samples start and end
let ref_offset = v(xdut.xcore.ref) - v(xdut.mid)
meas tran ref_start find ref_offset at=12.25u
meas tran ref_end find ref_offset at=44.25u
let ref_start_mv = ref_start * 1e3
let ref_end_mv = ref_end * 1e3
echo "ref_start_mv = $&ref_start_mv"
echo "ref_end_mv = $&ref_end_mv"
linearize v(xdut.x) v(xdut.v2) v(xdut.mid) v(xdut.xcore.ref) v(xdut.xcore.midg) v(raw) v(clk) v(pd_n)
wrdata bits.txt v(xdut.x) v(xdut.mid) v(raw) v(clk) v(pd_n)

* tank nodes and the diode's reference for the trace plot
wrdata trace.txt v(xdut.x) v(xdut.v2) v(xdut.xcore.ref) v(xdut.xcore.midg) v(xdut.mid)

* phase portrait for the datasheet
wrdata phase.txt v(xdut.x) v(xdut.v2) v(xdut.mid)
.endc
.end
