HESCRO ramp: whole macro through a supply ramp with PD_N high

.include ../spice/core.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies ramp together from 0 in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* PD_N tied high through 1 kOhm; CLK at 2 MHz from the VDDD domain, 2 ns edges
rpdn vdda pd_n 1k
vtick tick 0 pulse(0 1 250n 2n 2n 248n 500n)
bclk clk_src 0 v = v(tick) * v(vddd)
rclk clk_src clk 1k

* macro and its load
xdut vdda vddd 0 clk pd_n raw health_fail valid hescro
craw raw 0 20f
cvalid valid 0 5f
chf health_fail 0 5f

.control
set num_threads=1
save v(xdut.x) v(xdut.mid) v(vdda) v(xdut.pd) v(xdut.hx)
tran 1n 32u
* PD and HX against half the supply, which is still rising when PD falls
let pd_rel = v(xdut.pd) - v(vdda) / 2
let hx_rel = v(xdut.hx) - v(vdda) / 2
meas tran t_pd when pd_rel=0 fall=last
meas tran t_hx when hx_rel=0 fall=last
let t_pd_us = t_pd * 1e6
let t_hx_us = t_hx * 1e6
echo "t_pd_us = $&t_pd_us"
echo "t_hx_us = $&t_hx_us"
linearize v(xdut.x) v(xdut.mid) v(vdda)
wrdata ramp.txt v(xdut.x) v(xdut.mid) v(vdda)
.endc
.end
