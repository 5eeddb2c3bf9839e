HESCRO pd: analog supply current in power-down with CLK running

.include ../spice/core.spice
.include ../spice/nrcore.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* PD_N held low through 1 kOhm; CLK at 2 MHz. The current is taken after the power-on count.
vpdn pdn_src 0 0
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
save i(vdda)
tran 1n 10u
meas tran idd_avg avg i(vdda) from=9u to=10u
let idd_pd_ua = -idd_avg * 1e6
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
