HESCRO shorthold: whole macro released 10 ns before a rising CLK edge, the shortest hold

.include ../spice/core.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies, up in 1 us so that the power-on latch and count start cleanly
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* PD_N released at 10.24 us, 10 ns before the rising CLK edge at 10.25 us, so that edge counts and
* the let-go follows on the next falling edge; both through 1 kOhm with 2 ns edges. A release
* moved by trel must stay before 10.75 us, or the run ends before the last sample.
.param trel = 10.24u
vpdn pdn_src 0 pwl(0 0 {trel - 1n} 0 {trel + 1n} {vdd})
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
save v(vdda) v(xdut.x) v(xdut.v2) v(xdut.mid) v(xdut.xcore.ref) v(xdut.xcore.midg) v(xdut.hx)
+ v(raw) v(clk) v(pd_n) v(health_fail)
tran 1n 44.8u

* hold from the release to the let-go of X
let half = v(vdda)[length(v(vdda)) - 1] / 2
meas tran t_release when v(pd_n)=$&half rise=1
meas tran t_hx when v(xdut.hx)=$&half fall=1
let t_letgo_ns = (t_hx - t_release) * 1e9
echo "t_letgo_ns = $&t_letgo_ns"

* MID against its value at the end, and REF against MIDG, at the let-go and 300 ns after it
let mid_error = v(xdut.mid) - v(xdut.mid)[length(v(xdut.mid)) - 1]
let ref_offset = v(xdut.xcore.ref) - v(xdut.xcore.midg)
let t_after = t_hx + 300n
meas tran mid_letgo find mid_error at=$&t_hx
meas tran ref_after find ref_offset at=$&t_after
let mid_letgo_mv = mid_letgo * 1e3
let ref_after_mv = ref_after * 1e3
echo "mid_letgo_mv = $&mid_letgo_mv"
echo "ref_after_mv = $&ref_after_mv"

* REF against MIDG over the samples, and the health flag
let t_samples = t_release + 2u
meas tran ref_low min ref_offset from=$&t_samples to=44.25u
meas tran ref_high max ref_offset from=$&t_samples to=44.25u
let ref_span_mv = max(abs(ref_low), abs(ref_high)) * 1e3
echo "ref_span_mv = $&ref_span_mv"
meas tran health_fail_max_v max v(health_fail) from=10.2u to=44.8u
echo "health_fail_max_v = $&health_fail_max_v"

linearize v(xdut.x) v(xdut.v2) v(xdut.mid) v(xdut.xcore.ref) v(xdut.xcore.midg) v(raw) v(clk) v(pd_n)
wrdata shorthold.txt v(xdut.x) v(xdut.mid) v(raw) v(clk) v(pd_n)
wrdata trace.txt v(xdut.x) v(xdut.v2) v(xdut.xcore.ref) v(xdut.xcore.midg) v(xdut.mid)
.endc
.end
