pdctl release sequence with clkbuf

* supplies
vctl vddc 0 pwl(0 0 1u {vdd})
vpark vdda 0 pwl(0 0 1u {vdd})
vlevel vsup 0 {vdd}
emid mid 0 vol='v(vdda)/2'

* CLK at 2 MHz, rising at 0.25 us + k 0.5 us
vclk clks 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclk clks clk 1k

* PD_N: release just after a CLK rise, then a 50 ns low pulse
vpdn pdns 0 pwl(0 0 4.26u 0 4.262u {vdd} 7.21u {vdd} 7.212u 0 7.26u 0 7.262u {vdd})
rpdn pdns pd_n 1k

* devices under test
xclk vddc 0 clk pd ck clkbuf
xctl vddc 0 pd_n ck pd pdb hx hxb hvy hvyb pdctl

* loads: park gates and the StrongARM clocked devices
xpark vdda 0 hx hxb hvy hvyb mid mid mid mid mid park
xsat 0 ck 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsap1 vdda ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap2 vdda ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(pdns) v(hvy) v(hx) v(ck) v(pd) i(vctl) v(vsup)
tran 0.1n 9u 0 0.1n
let half = v(vsup)[0]/2
let low = v(vsup)[0]*0.1
let high = v(vsup)[0]*0.9

* release after a long power-down
meas tran hvy_release trig v(pdns) val=$&half rise=1 targ v(hvy) val=$&half fall=1
meas tran hx_release trig v(pdns) val=$&half rise=1 targ v(hx) val=$&half fall=1

* release after the short pulse
meas tran hvy_pulse trig v(pdns) val=$&half rise=2 targ v(hvy) val=$&half fall=2
meas tran hx_pulse trig v(pdns) val=$&half rise=2 targ v(hx) val=$&half fall=2
meas tran hvy_parked find v(hvy) at=7.25u
meas tran hx_parked find v(hx) at=7.25u

* CK edges after release
meas tran ck_rise trig v(ck) val=$&low td=5.5u rise=1 targ v(ck) val=$&high td=5.5u rise=1
meas tran ck_fall trig v(ck) val=$&high td=5.5u fall=1 targ v(ck) val=$&low td=5.5u fall=1

* supply current parked with CLK running, and running after release
meas tran ipd avg i(vctl) from=2u to=4u
meas tran irun avg i(vctl) from=6u to=7u

let t_hvy_ns = hvy_release*1e9
let t_hx_ns = hx_release*1e9
let t_hvy_pulse_ns = hvy_pulse*1e9
let t_hx_pulse_ns = hx_pulse*1e9
let idd_pd_na = -ipd*1e9
let ck_rise_ps = ck_rise*1e12
let ck_fall_ps = ck_fall*1e12
let idd_run_ua = -irun*1e6
echo "t_hvy_ns = $&t_hvy_ns"
echo "t_hx_ns = $&t_hx_ns"
echo "t_hvy_pulse_ns = $&t_hvy_pulse_ns"
echo "t_hx_pulse_ns = $&t_hx_pulse_ns"
echo "idd_pd_na = $&idd_pd_na"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "idd_run_ua = $&idd_run_ua"
.endc
.end
