HESCRO pd: analog supply current in power-down with CLK running, after power-up and after runs

.include ../spice/core.spice
.include ../spice/gyrator.spice
.include ../spice/hescro.spice

* supplies, up in 1 us so that the power-on latch and count start cleanly
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* The comparator holds its last decision through power-down, so the current is taken in three
* windows: after power-up (10 to 11 us), after a run whose last raw bit is 0, and after a run
* whose last raw bit is 1. PD_N is released at 11.26 us and at 21.26 us; from 14.01 us and
* 24.01 us on, it falls in the first CLK low phase in which RAW is low, and high, so that CK
* is gated before the next rising edge.
vclk clk_src 0 pulse(0 {vddd} 1250n 2n 2n 248n 500n)
rclk clk_src clk 1k
ven1 en1 0 pwl(0 0 11.26u 0 11.262u 1 21u 1 21.002u 0)
ven2 en2 0 pwl(0 0 21.26u 0 21.262u 1)
varm1 arm1 0 pwl(0 0 14.01u 0 14.011u 1 21u 1 21.001u 0)
varm2 arm2 0 pwl(0 0 24.01u 0 24.011u 1)

* Stop flags: 1 mA into 2 kOhm and 1 pF once set, so a flag rises in about 2 ns and then holds
* itself at 2 V.
bstop1 0 stop1 i = 1m * ((v(arm1) > 0.5 && v(raw) < {vdd}/2 && v(clk) < {vddd}/2) || v(stop1) > 0.5)
rstop1 stop1 0 2k
cstop1 stop1 0 1p
bstop2 0 stop2 i = 1m * ((v(arm2) > 0.5 && v(raw) > {vdd}/2 && v(clk) < {vddd}/2) || v(stop2) > 0.5)
rstop2 stop2 0 2k
cstop2 stop2 0 1p

* PD_N through 1 kOhm, high while a run is enabled and its flag is not set
bpdn pdn_src 0 v = {vddd} * (v(en1) * (1 - min(v(stop1), 1)) + v(en2) * (1 - min(v(stop2), 1)))
rpdn pdn_src pd_n 1k

* macro and its load
xdut vdda vddd 0 clk pd_n raw health_fail valid hescro
craw raw 0 20f
cvalid valid 0 5f
chf health_fail 0 5f

.control
set num_threads=1
save i(vdda) v(vdda) v(raw) v(pd_n) v(stop1) v(stop2)
tran 1n 31u

* after power-up
meas tran idd_up avg i(vdda) from=10u to=11u
meas tran raw_up_v find v(raw) at=10.5u
let idd_pd_up_ua = -idd_up * 1e6

* after each run, 2.24 to 3.24 us after PD_N falls; a run that never ends leaves its figure out
meas tran t_stop_low when v(stop1)=1 rise=1 from=14u to=17.7u
meas tran t_stop_high when v(stop2)=1 rise=1 from=24u to=27.7u
let from_low = t_stop_low + 2.24u
let to_low = t_stop_low + 3.24u
let from_high = t_stop_high + 2.24u
let to_high = t_stop_high + 3.24u
meas tran idd_low avg i(vdda) from=$&from_low to=$&to_low
meas tran raw_low_v find v(raw) at=$&from_low
meas tran idd_high avg i(vdda) from=$&from_high to=$&to_high
meas tran raw_high_v find v(raw) at=$&from_high
let idd_pd_low_ua = -idd_low * 1e6
let idd_pd_high_ua = -idd_high * 1e6
let t_stop_low_us = t_stop_low * 1e6
let t_stop_high_us = t_stop_high * 1e6
echo "t_stop_low_us = $&t_stop_low_us"
echo "t_stop_high_us = $&t_stop_high_us"
echo "raw_up_v = $&raw_up_v"
echo "raw_low_v = $&raw_low_v"
echo "raw_high_v = $&raw_high_v"
echo "idd_pd_up_ua = $&idd_pd_up_ua"
echo "idd_pd_low_ua = $&idd_pd_low_ua"
echo "idd_pd_high_ua = $&idd_pd_high_ua"

* the worst of the three, printed only where RAW held the state that each window is for
meas tran vdda_v find v(vdda) at=10u
let half = vdda_v / 2
if raw_low_v < half
  if raw_high_v > half
    let windows = vector(3)
    let windows[0] = idd_pd_up_ua
    let windows[1] = idd_pd_low_ua
    let windows[2] = idd_pd_high_ua
    let idd_pd_ua = vecmax(windows)
    echo "idd_pd_ua = $&idd_pd_ua"
  else
    echo "error: RAW is low after the run that was to end high"
  end
else
  echo "error: RAW is high after the run that was to end low"
end
.endc
.end
