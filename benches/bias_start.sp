bias start-up from PD_N release and from a slow supply ramp

.param t162={10u*min(1.62, vdd)/vdd}
vmark t162 0 {t162}

* release case: supply up in 1 us, PD_N rises at 11 us, after the power-on count
vdda vdda 0 pwl(0 0 1u {vdd})
vpdn pdns 0 pwl(0 0 11u 0 11.002u {vdd})
rpdn pdns pd_n 1k
vclka clksa 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclka clksa clka 1k
xctla vdda 0 pd_n cka clka pda pdba hxa hxba hvya hvyba pdctl
xclka vdda 0 clka pda cka clkbuf
xbiasa vdda 0 pda pdba vdda 0 parka parka parka vbna vbpa nrcore
epa parka 0 vol='v(vdda)/2'

* ramp case: 10 us ramp from 0, PD_N tied to the supply
vddr vddr 0 pwl(0 0 10u {vdd})
rpdnr vddr pd_nr 1k
vclkr clksr 0 pulse(0 {vdd} 0.25u 2n 2n 248n 500n)
rclkr clksr clkr 1k
xctlr vddr 0 pd_nr ckr clkr pdr pdbr hxr hxbr hvyr hvybr pdctl
xclkr vddr 0 clkr pdr ckr clkbuf
xbiasr vddr 0 pdr pdbr vddr 0 parkr parkr parkr vbnr vbpr nrcore
epr parkr 0 vol='v(vddr)/2'

* loads on each copy: a tail of two units into a diode PMOS, gates of 16 units,
* a PMOS unit into a diode unit, gates of four PMOS units, and the mirrored unit
xta1 ta vbna 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xta2 ta vbna 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtpa ta ta vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgna 0 vbna 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xspa sna vbpa vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsna sna sna 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgpa vdda vbpa vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vma vdda dma 0
xma dma vbna 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

xtr1 tr vbnr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtr2 tr vbnr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtpr tr tr vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgnr 0 vbnr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
xspr snr vbpr vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnr snr snr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgpr vddr vbpr vddr vddr sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmr vddr dmr 0
xmr dmr vbnr 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
set num_threads=1
save v(t162) v(vddr) v(pdns) v(hvyr) i(vma) i(vmr)
tran 1n 20u 0 1n

* release case, from the PD_N edge
let ia = i(vma)
let last = length(ia) - 1
let ifa = ia[last]
let bada = abs(ia - ifa) gt 0.1*abs(ifa)
let t_release_ns = (vecmax(time*bada) - 11.001u)*1e9

* ramp case, V2 and Y held on MID until the power-on count ends after the ramp
let half = v(vddr)[last]/2
meas tran hvy_fall when v(hvyr)=$&half fall=1
let t_hvy_ramp_us = (hvy_fall - 10u)*1e6

* ramp case, from VDDA reaching 1.62 V or its final value
let ir = i(vmr)
let ifr = ir[last]
let badr = abs(ir - ifr) gt 0.1*abs(ifr)
let t_ramp_ns = (vecmax(time*badr) - v(t162)[0])*1e9
if t_ramp_ns lt 0
  let t_ramp_ns = 0
end

let t_start_ns = t_release_ns
if t_ramp_ns gt t_release_ns
  let t_start_ns = t_ramp_ns
end
let i_final_ua = ifa*1e6
echo "t_release_ns = $&t_release_ns"
echo "t_ramp_ns = $&t_ramp_ns"
echo "t_hvy_ramp_us = $&t_hvy_ramp_us"
echo "t_start_ns = $&t_start_ns"
echo "i_final_ua = $&i_final_ua"
.endc
.end
