pdctl release sequence with clkbuf

* supplies
vctl vddc 0 pwl(0 0 1u {vdd})
vpark vdda 0 pwl(0 0 1u {vdd})
vlevel vsup 0 {vdd}
emid mid 0 vol='v(vdda)/2'

* CLK at 2 MHz, rising at 0.25 us + k 0.5 us
vclk clks 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clks clk 1k

* PD_N low through the power-on count, then releases 10 ns after a rise, 10 ns after a fall,
* mid-high and mid-low, then a 50 ns low pulse
vpdn pdns 0 pwl(0 0
+ 12.26u 0 12.262u {vdd} 14.9u {vdd} 14.902u 0
+ 15.51u 0 15.512u {vdd} 16.9u {vdd} 16.902u 0
+ 17.375u 0 17.377u {vdd} 18.9u {vdd} 18.902u 0
+ 19.625u 0 19.627u {vdd} 21.21u {vdd} 21.212u 0
+ 21.26u 0 21.262u {vdd})
rpdn pdns pd_n 1k

* devices under test
xclk vddc 0 clk pd ck clkbuf
xctl vddc 0 pd_n ck clk pd pdb hx hxb hvy hvyb pdctl

* loads: park gates and the StrongARM clocked devices
xpark vdda 0 hx hxb hvy hvyb mid mid mid mid mid park
xsat 0 ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsap1 vdda ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap2 vdda ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(pdns) v(hvy) v(hx) v(ck) i(vctl) v(vsup) v(vddc) v(xctl.rdy)

* results kept across both runs
let runs = 0
let failed = 0
let coarse = 0
let skew = 0
let hvy_late = 0
let hvy_early = 1
let hx_late = 0
let gap_short = 1
let gap_long = 0
let pulse_hvy = 0
let pulse_hx = 0

* same deck at a 1 ns and a 0.1 ns step ceiling
foreach step 1n 0.1n
  tran $step 22.7u 0 $step
  let half = v(vsup)[0]/2
  let low = v(vsup)[0]*0.1
  let high = v(vsup)[0]*0.9

  * preset every measure, so that a failed one cannot leave the other step's value
  let hvy_rise = -1
  let hvy_fall = -1
  let hvy_high = -1
  let hvy_low = -1
  let hvy_pulse = -1
  let hx_rise = -1
  let hx_fall = -1
  let hx_high = -1
  let hx_low = -1
  let hx_pulse = -1

  * HVY and HX after each release
  meas tran hvy_rise trig v(pdns) val=$&half td=12.2u rise=1 targ v(hvy) val=$&half td=12.2u fall=1
  meas tran hx_rise trig v(pdns) val=$&half td=12.2u rise=1 targ v(hx) val=$&half td=12.2u fall=1
  meas tran hvy_fall trig v(pdns) val=$&half td=15.4u rise=1 targ v(hvy) val=$&half td=15.4u fall=1
  meas tran hx_fall trig v(pdns) val=$&half td=15.4u rise=1 targ v(hx) val=$&half td=15.4u fall=1
  meas tran hvy_high trig v(pdns) val=$&half td=17.3u rise=1 targ v(hvy) val=$&half td=17.3u fall=1
  meas tran hx_high trig v(pdns) val=$&half td=17.3u rise=1 targ v(hx) val=$&half td=17.3u fall=1
  meas tran hvy_low trig v(pdns) val=$&half td=19.55u rise=1 targ v(hvy) val=$&half td=19.55u fall=1
  meas tran hx_low trig v(pdns) val=$&half td=19.55u rise=1 targ v(hx) val=$&half td=19.55u fall=1
  meas tran hvy_pulse trig v(pdns) val=$&half td=21.23u rise=1 targ v(hvy) val=$&half td=21.23u fall=1
  meas tran hx_pulse trig v(pdns) val=$&half td=21.23u rise=1 targ v(hx) val=$&half td=21.23u fall=1
  compose hvy_times values $&hvy_rise $&hvy_fall $&hvy_high $&hvy_low
  compose hx_times values $&hx_rise $&hx_fall $&hx_high $&hx_low
  compose times values $&hvy_rise $&hvy_fall $&hvy_high $&hvy_low $&hvy_pulse $&hx_rise $&hx_fall $&hx_high $&hx_low $&hx_pulse
  let gap = hx_times - hvy_times
  echo "step $step: HVY after release $&hvy_times s, HX after HVY $&gap s"

  * worst over phases and steps
  if vecmax(hvy_times) gt const.hvy_late
    let const.hvy_late = vecmax(hvy_times)
  end
  if vecmin(hvy_times) lt const.hvy_early
    let const.hvy_early = vecmin(hvy_times)
  end
  if vecmax(hx_times) gt const.hx_late
    let const.hx_late = vecmax(hx_times)
  end
  if vecmin(gap) lt const.gap_short
    let const.gap_short = vecmin(gap)
  end
  if vecmax(gap) gt const.gap_long
    let const.gap_long = vecmax(gap)
  end
  if hvy_pulse gt const.pulse_hvy
    let const.pulse_hvy = hvy_pulse
  end
  if hx_pulse gt const.pulse_hx
    let const.pulse_hx = hx_pulse
  end

  * a failed measure spoils the whole run
  if vecmin(times) lt 0
    let const.failed = 1
  end

  * compare with the first run
  let const.runs = const.runs + 1
  if const.runs eq 1
    let const.coarse = times
  else
    let const.skew = vecmax(abs(times - const.coarse))
  end
end

* power-on delay, from the supply at 90% to RDY
meas tran ready trig v(vddc) val=$&high rise=1 targ v(xctl.rdy) val=$&half rise=1

* outputs held during the pulse
meas tran hvy_parked find v(hvy) at=21.25u
meas tran hx_parked find v(hx) at=21.25u

* CK edges after release
meas tran ck_rise trig v(ck) val=$&low td=13.5u rise=1 targ v(ck) val=$&high td=13.5u rise=1
meas tran ck_fall trig v(ck) val=$&high td=13.5u fall=1 targ v(ck) val=$&low td=13.5u fall=1

* supply current parked with CLK running, and running after release
meas tran ipd avg i(vctl) from=10u to=12u
meas tran irun avg i(vctl) from=13.75u to=14.75u

let ck_rise_ps = ck_rise*1e12
let ck_fall_ps = ck_fall*1e12
let t_ready_us = ready*1e6
let idd_pd_na = -ipd*1e9
let idd_run_ua = -irun*1e6
echo "t_ready_us = $&t_ready_us"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_run_ua = $&idd_run_ua"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"

* release figures, worst over phases and both steps
setplot const
* a failed release measure voids the run rather than printing a stand-in value
if failed or runs lt 2
  echo "Error: a release measure failed or a step run is missing"
end
let t_hvy_ns = hvy_late*1e9
let t_hvy_min_ns = hvy_early*1e9
let t_hx_ns = hx_late*1e9
let t_hx_gap_min_ns = gap_short*1e9
let t_hx_gap_max_ns = gap_long*1e9
let t_hvy_pulse_ns = pulse_hvy*1e9
let t_hx_pulse_ns = pulse_hx*1e9
let step_skew_ns = skew*1e9
echo "t_hvy_ns = $&t_hvy_ns"
echo "t_hvy_min_ns = $&t_hvy_min_ns"
echo "t_hx_ns = $&t_hx_ns"
echo "t_hx_gap_min_ns = $&t_hx_gap_min_ns"
echo "t_hx_gap_max_ns = $&t_hx_gap_max_ns"
echo "t_hvy_pulse_ns = $&t_hvy_pulse_ns"
echo "t_hx_pulse_ns = $&t_hx_pulse_ns"
echo "step_skew_ns = $&step_skew_ns"
.endc
.end
