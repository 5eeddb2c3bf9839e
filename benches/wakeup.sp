HESCRO wakeup: whole macro from PD_N release

.include ../spice/core.spice
.include ../spice/nrcore.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* PD_N released 10 ns after a rising CLK edge, the latest phase for the release sequence, then
* pulsed low for 50 ns at the same phase
vpdn pdn_src 0 pwl(0 0 260n 0 262n {vdd} 2260n {vdd} 2262n 0 2310n 0 2312n {vdd})
rpdn pdn_src pd_n 1k
vclk clk_src 0 pulse(0 {vddd} 250n 2n 2n 248n 500n)
rclk clk_src clk 1k

* macro and its load
xdut vdda vddd 0 clk pd_n raw health_fail valid hescro
craw raw 0 20f
cvalid valid 0 5f
chf health_fail 0 5f

.control
set num_threads=1
save v(xdut.x) v(xdut.mid) v(pd_n) v(xdut.hvy) v(xdut.hx) v(vdda)
tran 1n 4.6u
let half = v(vdda)[0] / 2
meas tran t_hvy when v(xdut.hvy)=$&half fall=1
meas tran t_hx when v(xdut.hx)=$&half fall=1
meas tran t_hvy2 when v(xdut.hvy)=$&half fall=2
meas tran t_hx2 when v(xdut.hx)=$&half fall=2
let t_hvy_ns = (t_hvy - 261n) * 1e9
let t_hx_ns = (t_hx - 261n) * 1e9
let t_hvy_pulse_ns = (t_hvy2 - 2311n) * 1e9
let t_hx_pulse_ns = (t_hx2 - 2311n) * 1e9
echo "t_hvy_ns = $&t_hvy_ns"
echo "t_hx_ns = $&t_hx_ns"
echo "t_hvy_pulse_ns = $&t_hvy_pulse_ns"
echo "t_hx_pulse_ns = $&t_hx_pulse_ns"
linearize v(xdut.x) v(xdut.mid) v(pd_n)
wrdata wakeup.txt v(xdut.x) v(xdut.mid) v(pd_n)
.endc
.end
