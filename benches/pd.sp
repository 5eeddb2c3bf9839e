HESCRO pd: analog supply current in power-down with CLK running

.include ../spice/core.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies, up in 1 us so that the power-on latch and count start cleanly
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PD_N held low through 1 kOhm; CLK at 2 MHz. The current is taken after the power-on count.
vpdn pdn_src 0 0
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
save i(vdda)
tran 1n 11u
meas tran idd_avg avg i(vdda) from=10u to=11u
let idd_pd_ua = -idd_avg * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
