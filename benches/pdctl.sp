pdctl release sequence with clkbuf

* supplies
vctl vddc 0 pwl(0 0 0.2u {vdd})
vpark vdda 0 pwl(0 0 0.2u {vdd})
vlevel vsup 0 {vdd}
emid mid 0 vol='v(vdda)/2'

* CLK at 2 MHz, rising at 0.25 us + k 0.5 us
vclk clks 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clks clk 1k

* PD_N follows the supply, so that RDY makes the first release, and is low from 9.4 us;
* then releases 10 ns after a rise, 10 ns after a fall, mid-high and mid-low, and a 50 ns low pulse.
* The fast supply ramp lets the power-on latch go near 0.1 us, far from the falling CLK edges that
* the power-on count takes.
vpdn pdns 0 pwl(0 0 0.2u {vdd} 9.4u {vdd} 9.402u 0
+ 12.26u 0 12.262u {vdd} 14.9u {vdd} 14.902u 0
+ 15.51u 0 15.512u {vdd} 16.9u {vdd} 16.902u 0
+ 17.375u 0 17.377u {vdd} 18.9u {vdd} 18.902u 0
+ 19.625u 0 19.627u {vdd} 21.21u {vdd} 21.212u 0
+ 21.26u 0 21.262u {vdd})
rpdn pdns pd_n 1k

* devices under test
xclk vddc 0 clk pd ck clkbuf
xctl vddc 0 pd_n ck clk pd pdb hx hxb hvy hvyb pdctl

* loads: park gates, the diode's switches on HX and HXB, and the StrongARM clocked devices
xpark vdda 0 hx hxb hvy hvyb mid mid mid mid mid park
xdh vdda hx vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xds3 0 hx 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds1 vdda hxb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xds2 vdda hxb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsat 0 ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsap1 vdda ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap2 vdda ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(pdns) v(hvy) v(hx) v(ck) i(vctl) v(vsup) v(vddc) v(xctl.rdy)

* releases and the power-down after each; the first release time is RDY rising
compose starts values 0 12.261u 15.511u 17.376u 19.626u 21.261u
compose ends values 9.401u 14.901u 16.901u 18.901u 21.211u 22.7u
let releases = length(starts)
let hvy_ref = vector(releases)
let hx_ref = vector(releases)
let hvy_times = vector(releases)
let hx_times = vector(releases)
let errors = 0
let runs = 0
let hvy_late = 0
let hvy_early = 1
let hx_late = 0
let gap_short = 1
let gap_long = 0
let ready_late = 0
let skew = 0
let skew_1n = 0
let skew_2n = 0
let skew_5n = 0
let t_ready_us = 0
let idd_pd_na = 0
let idd_run_ua = 0
let ck_rise_ps = 0
let ck_fall_ps = 0

* same deck at a 0.1 ns step ceiling, the reference, then at 1, 2 and 5 ns
foreach step 0.1n 1n 2n 5n
  tran $step 22.7u 0 $step
  echo "step $step: done"
  let half = v(vsup)[0]/2
  let last = length(time) - 1
  let releases = const.releases

  * HVY and HX falls, each counted at the sample after the crossing
  let t_next = time[1,last]
  let hvy_up = v(hvy) gt half
  let hx_up = v(hx) gt half
  let hvy_falls = hvy_up[0,last-1] and not(hvy_up[1,last])
  let hx_falls = hx_up[0,last-1] and not(hx_up[1,last])
  let after_ramp = t_next gt 0.3u
  let hvy_total = mean(hvy_falls and after_ramp)*last
  let hx_total = mean(hx_falls and after_ramp)*last
  if abs(hvy_total - releases) gt 0.5 or abs(hx_total - releases) gt 0.5
    echo "step $step: HVY fell $&hvy_total times and HX $&hx_total times in $&releases releases"
    let const.errors = const.errors + 1
  end

  meas tran rdy_rise when v(xctl.rdy)=$&half rise=1
  let const.starts[0] = rdy_rise
  let k = 0
  while k lt releases
    let start = const.starts[k]
    let until = const.ends[k]

    * preset both measures, so that a failed one cannot leave the last value
    let hvy_fall = -1
    let hx_fall = -1
    meas tran hvy_fall when v(hvy)=$&half fall=1 td=$&start
    meas tran hx_fall when v(hx)=$&half fall=1 td=$&start
    let const.hvy_times[k] = hvy_fall - start
    let const.hx_times[k] = hx_fall - start

    * exactly one fall of each before the next power-down
    let window = (t_next gt start) and (t_next lt until)
    let hvy_count = mean(hvy_falls and window)*last
    let hx_count = mean(hx_falls and window)*last

    * HVY on the first falling CK edge after the first rising one, HX 5 to 10 ns later
    let rise_edge = 0.25u + 0.5u*ceil((start - 0.25u)/0.5u)
    let edge_lag = hvy_fall - rise_edge - 0.25u
    let gap = hx_fall - hvy_fall
    let wrong = (abs(hvy_count - 1) gt 0.5) or (abs(hx_count - 1) gt 0.5)
    let wrong = wrong or (edge_lag lt 0) or (edge_lag gt 0.2u)
    let wrong = wrong or (gap lt 5n) or (gap gt 10n) or (hvy_fall lt 0) or (hx_fall lt 0)
    if wrong
      echo "step $step: release $&k wrong: HVY falls $&hvy_count, HX falls $&hx_count, HVY $&edge_lag s after the expected CK edge, HX $&gap s after HVY"
      let const.errors = const.errors + 1
    end
    let k = k + 1
  end
  let hvy_times = const.hvy_times
  let hx_times = const.hx_times
  echo "step $step: HVY after release $&hvy_times s"
  echo "step $step: HX after release $&hx_times s"

  * worst over the PD_N releases
  let pdn_hvy = hvy_times[1,releases-1]
  let pdn_gap = hx_times[1,releases-1] - pdn_hvy
  if vecmax(pdn_hvy) gt const.hvy_late
    let const.hvy_late = vecmax(pdn_hvy)
  end
  if vecmin(pdn_hvy) lt const.hvy_early
    let const.hvy_early = vecmin(pdn_hvy)
  end
  if vecmax(hx_times[1,releases-1]) gt const.hx_late
    let const.hx_late = vecmax(hx_times[1,releases-1])
  end
  if vecmin(pdn_gap) lt const.gap_short
    let const.gap_short = vecmin(pdn_gap)
  end
  if vecmax(pdn_gap) gt const.gap_long
    let const.gap_long = vecmax(pdn_gap)
  end
  if hvy_times[0] gt const.ready_late
    let const.ready_late = hvy_times[0]
  end

  * keep the reference run, compare the others with it
  let const.runs = const.runs + 1
  if const.runs eq 1
    let const.hvy_ref = hvy_times
    let const.hx_ref = hx_times

    * power-on delay, from the supply at 90% to RDY
    let high = v(vsup)[0]*0.9
    let low = v(vsup)[0]*0.1
    meas tran ready trig v(vddc) val=$&high rise=1 targ v(xctl.rdy) val=$&half rise=1
    let const.t_ready_us = ready*1e6

    * supply current parked with CLK running, and running after release
    meas tran ipd avg i(vctl) from=10u to=12u
    meas tran irun avg i(vctl) from=13.75u to=14.75u
    let const.idd_pd_na = -ipd*1e9
    let const.idd_run_ua = -irun*1e6

    * CK edges after release
    meas tran ck_rise trig v(ck) val=$&low td=13.5u rise=1 targ v(ck) val=$&high td=13.5u rise=1
    meas tran ck_fall trig v(ck) val=$&high td=13.5u fall=1 targ v(ck) val=$&low td=13.5u fall=1
    let const.ck_rise_ps = ck_rise*1e12
    let const.ck_fall_ps = ck_fall*1e12

    * outputs held during the pulse
    meas tran hvy_parked find v(hvy) at=21.25u
    meas tran hx_parked find v(hx) at=21.25u
    if hvy_parked lt half or hx_parked lt half
      echo "step $step: HVY or HX not held during the PD_N pulse"
      let const.errors = const.errors + 1
    end
  else
    let hvy_diff = hvy_times - const.hvy_ref
    let hx_diff = hx_times - const.hx_ref
    echo "step $step: HVY against 0.1n $&hvy_diff s"
    echo "step $step: HX against 0.1n $&hx_diff s"
    let diff = vecmax(abs(hvy_diff))
    if vecmax(abs(hx_diff)) gt diff
      let diff = vecmax(abs(hx_diff))
    end
    if diff gt const.skew
      let const.skew = diff
    end
    if const.runs eq 2
      let const.skew_1n = diff
    end
    if const.runs eq 3
      let const.skew_2n = diff
    end
    if const.runs eq 4
      let const.skew_5n = diff
    end
  end
  destroy $curplot
end

* release figures, worst over the PD_N releases and every step ceiling
setplot const
if runs lt 4
  echo "Error: a step run is missing"
end
let release_errors = errors
let t_hvy_ns = hvy_late*1e9
let t_hvy_min_ns = hvy_early*1e9
let t_hx_ns = hx_late*1e9
let t_hx_gap_min_ns = gap_short*1e9
let t_hx_gap_max_ns = gap_long*1e9
let t_hvy_pulse_ns = hvy_ref[releases-1]*1e9
let t_hx_pulse_ns = hx_ref[releases-1]*1e9
let t_hvy_ready_ns = ready_late*1e9
let step_diff_1n_ns = skew_1n*1e9
let step_diff_2n_ns = skew_2n*1e9
let step_diff_5n_ns = skew_5n*1e9
let step_skew_ns = skew*1e9
echo "t_ready_us = $&t_ready_us"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_run_ua = $&idd_run_ua"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "t_hvy_ns = $&t_hvy_ns"
echo "t_hvy_min_ns = $&t_hvy_min_ns"
echo "t_hx_ns = $&t_hx_ns"
echo "t_hx_gap_min_ns = $&t_hx_gap_min_ns"
echo "t_hx_gap_max_ns = $&t_hx_gap_max_ns"
echo "t_hvy_pulse_ns = $&t_hvy_pulse_ns"
echo "t_hx_pulse_ns = $&t_hx_pulse_ns"
echo "t_hvy_ready_ns = $&t_hvy_ready_ns"
echo "step_diff_1n_ns = $&step_diff_1n_ns"
echo "step_diff_2n_ns = $&step_diff_2n_ns"
echo "step_diff_5n_ns = $&step_diff_5n_ns"
echo "step_skew_ns = $&step_skew_ns"
echo "release_errors = $&release_errors"
.endc
.end
