HESCRO supply: whole macro through a 0.1 V supply step and back while the core runs

.include ../spice/core.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* both supplies move 0.1 V into the range and back: 1 us edges, 2 us away, from 2.5 us after the
* release, so the core runs chaotic before the change
.param vstep = {vdd > 1.7 ? vdd - 0.1 : vdd + 0.1}
.param dstep = {vddd > 1.7 ? vddd - 0.1 : vddd + 0.1}
.param edge = 1u
vdda vdda 0 pwl(0 0 1u {vdd} 12.6u {vdd} {12.6u + edge} {vstep} {14.6u + edge} {vstep} {14.6u + 2 * edge} {vdd})
vddd vddd 0 pwl(0 0 1u {vddd} 12.6u {vddd} {12.6u + edge} {dstep} {14.6u + edge} {dstep} {14.6u + 2 * edge} {vddd})

* PD_N released at 10.1 us and CLK at 2 MHz, each at the level of its own supply, through 1 kOhm
* with 2 ns edges
vgo go 0 pwl(0 0 10.099u 0 10.101u 1)
bpdn pdn_src 0 v = v(go) * v(vdda)
rpdn pdn_src pd_n 1k
vtick tick 0 pulse(0 1 1250n 2n 2n 248n 500n)
bclk clk_src 0 v = v(tick) * v(vddd)
rclk clk_src clk 1k

* macro and its load
xdut vdda vddd 0 clk pd_n raw health_fail valid hescro
craw raw 0 20f
cvalid valid 0 5f
chf health_fail 0 5f

.control
set num_threads=1
save v(vdda) v(xdut.x) v(xdut.v2) v(xdut.mid) v(xdut.xcore.ref) v(xdut.xcore.midg)
+ v(raw) v(clk) v(health_fail)
tran 1n 50.3u

* MID's move with the supply, and REF against MIDG from the change to 1 us after it
meas tran mid_before find v(xdut.mid) at=12.6u
meas tran mid_away find v(xdut.mid) at=14.6u
let mid_step_mv = (mid_away - mid_before) * 1e3
echo "mid_step_mv = $&mid_step_mv"
let ref_offset = v(xdut.xcore.ref) - v(xdut.xcore.midg)
meas tran ref_low min ref_offset from=12.6u to=17.6u
meas tran ref_high max ref_offset from=12.6u to=17.6u
let ref_step_mv = max(abs(ref_low), abs(ref_high)) * 1e3
echo "ref_step_mv = $&ref_step_mv"
meas tran ref_end find ref_offset at=49.75u
let ref_end_mv = ref_end * 1e3
echo "ref_end_mv = $&ref_end_mv"
meas tran health_fail_max_v max v(health_fail) from=10.1u to=50.3u
echo "health_fail_max_v = $&health_fail_max_v"

linearize v(xdut.x) v(xdut.v2) v(xdut.mid) v(xdut.xcore.ref) v(xdut.xcore.midg) v(raw) v(clk) v(vdda)
wrdata supply.txt v(xdut.x) v(xdut.mid) v(raw) v(clk) v(vdda)
wrdata trace.txt v(xdut.x) v(xdut.v2) v(xdut.xcore.ref) v(xdut.xcore.midg) v(xdut.mid)
.endc
.end
