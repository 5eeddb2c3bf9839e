bias operating point, I_unit and c = gm Rb

* supplies and power-down drive
vbias vddb 0 pwl(0 0 1u {vdd})
vload vdda 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vpdb pdb 0 pwl(0 0 2u 0 2.002u {vdd})

* device under test: the bias inside nrcore, with the diode held off and X, V2 and MID parked
vpark park 0 {vdd/2}
xbias vddb 0 pd pdb vddb 0 park park park vbn vbp nrcore

* VBN load: a tail of two units into a diode PMOS, and gates of 16 units
xtail1 tail vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail2 tail vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtailp tail tail vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgaten 0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

* VBP load: a PMOS unit into a diode unit, and gates of four PMOS units
xsrcp srcn vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrcn srcn srcn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgatep vdda vbp vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* unit replicas, drain at VBN, gate at VBN and VBN +-5 mV
erd rd 0 vol='v(vbn)'
egu gu 0 vol='v(vbn)+0.005'
egd gd 0 vol='v(vbn)-0.005'
vi0 rd d0 0
viu rd du 0
vid rd dd 0
xrep0 d0 vbn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrepu du gu 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrepd dd gd 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Rb replica at the voltage across Rb
erb rtop 0 vol='v(xbias.xbias.nr)'
vir rtop rb0 0
xrb1 rb0 rb1 0 sky130_fd_pr__res_high_po W=1 L=2.7
xrb2 rb1 rb2 0 sky130_fd_pr__res_high_po W=1 L=2.7
xrb3 rb2 rb3 0 sky130_fd_pr__res_high_po W=1 L=2.7
xrb4 rb3 0 0 sky130_fd_pr__res_high_po W=1 L=2.7

.control
set num_threads=1
save v(vbn) v(vbp) v(xbias.xbias.nr) i(vi0) i(viu) i(vid) i(vir) i(vbias)
tran 2n 6u

* average over the last microsecond
meas tran iu avg i(vi0) from=5u to=6u
meas tran iup avg i(viu) from=5u to=6u
meas tran idn avg i(vid) from=5u to=6u
meas tran vr avg v(xbias.xbias.nr) from=5u to=6u
meas tran ir avg i(vir) from=5u to=6u
meas tran vn avg v(vbn) from=5u to=6u
meas tran vp avg v(vbp) from=5u to=6u
meas tran ib avg i(vbias) from=5u to=6u

* parked supply current before the release
meas tran ibpd avg i(vbias) from=1.5u to=2u

let gm_unit = (iup - idn)/0.01
let rb = vr/ir
let i_unit_ua = iu*1e6
let gm_unit_us = gm_unit*1e6
let rb_kohm = rb/1e3
let c = gm_unit*rb
let vbn = vn
let vbp = vp
let idd_bias_ua = -ib*1e6
let idd_bias_pd_na = -ibpd*1e9
echo "i_unit_ua = $&i_unit_ua"
echo "gm_unit_us = $&gm_unit_us"
echo "rb_kohm = $&rb_kohm"
echo "c = $&c"
echo "vbn = $&vbn"
echo "vbp = $&vbp"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_bias_pd_na = $&idd_bias_pd_na"
.endc
.end
