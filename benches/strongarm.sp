StrongARM comparator bench

* supplies and power-down released
VDUT vdda 0 {vdd}
VAUX vaux 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}

* clock through 1 kOhm and a two-inverter buffer
VCLK clksrc 0 PULSE(0 {vdd} 98n 2n 2n 248n 500n)
RCLK clksrc clkin 1k
XB1N ckb clkin 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XB1P ckb clkin vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XB2N ck ckb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XB2P ck ckb vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* MID from the bias (inside nrcore, diode held off) and the mid-rail buffer
XNR vaux 0 pd pdb vaux 0 mid mid mid vbn vbp nrcore
XMID vaux 0 pd pdb vbp mid midbuf

* X is set against a quiet, buffered copy of MID, so that neither the kick on MID nor the
* stimulus current moves the reference
RQ mid midlow 100k
CQ midlow 0 10p
EQ midq 0 midlow 0 1

* X stimulus: signs at edges 0 to 9, then a ramp up and down over +-24 mV
VDIF srcp midq PWL(
+ 0 -0.3 0.499u -0.3 0.519u 0.005 0.999u 0.005 1.019u -0.005 1.499u -0.005 1.519u 0.3
+ 1.999u 0.3 2.019u -0.005 2.499u -0.005 2.519u 0.005 2.999u 0.005 3.019u -0.3
+ 3.499u -0.3 3.519u 0.005 3.999u 0.005 4.019u 0.3 4.499u 0.3 4.519u -0.3
+ 4.999u -0.3 5.019u -0.024 5.1u -0.024 21.1u 0.024 22.1u 0.024 38.1u -0.024 38.6u -0.024)
RINP srcp inp 5k
CINP inp 0 0.3p

* device under test
XDUT vdda 0 ck inp mid raw strongarm

* health test flop input and wiring
XLN rawb raw 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XLP rawb raw vaux vaux sky130_fd_pr__pfet_01v8 L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 mult=1 m=1
CRAW raw 0 20f

* Hold reltol at 1e-4. At the default 1e-3 the integration error in the first nanosecond of a
* decision is worth several mV at the input: 5 mV steps came out wrong at tt_rc_low, and the
* ramps showed a false +-3 mV hysteresis at tt.
.options reltol=1e-4

.control
set num_threads=1
save v(vdda) v(ck) v(raw) v(inp) v(srcp) v(mid) v(midq) i(vdut)
tran 0.2n 38.6u

let vh = 0.5*mean(v(vdda))
let diff = v(srcp) - v(midq)
let kick = v(inp) - v(srcp)
let kickmid = v(mid) - v(midq)
let period = 500n
let edge0 = 99n

* sign sequence and 5 mV decisions
echo "checking RAW against the sign sequence"
let signs = vector(10)
let signs[0] = 0
let signs[1] = 1
let signs[2] = 0
let signs[3] = 1
let signs[4] = 0
let signs[5] = 1
let signs[6] = 0
let signs[7] = 1
let signs[8] = 1
let signs[9] = 0
let small = vector(10)*0
let small[1] = 1
let small[2] = 1
let small[4] = 1
let small[5] = 1
let small[7] = 1
let ok = 1
let tdec = 0
let kmax = 0
let kmidmax = 0
let k = 0
while k lt 10
  let tedge = edge0 + k*period
  let tbefore = tedge - 30n
  let tsample = tedge + 300n
  let rawb = -1
  let rawk = -1
  meas tran rawb find v(raw) at=$&tbefore
  meas tran rawk find v(raw) at=$&tsample
  let before = rawb gt vh
  let bit = rawk gt vh
  let expect = signs[k]
  if abs(bit - expect) gt 0.5
    let ok = 0
  end
  echo "edge $&k: RAW $&bit, expected $&expect"

  * decision time, only where RAW has toggled as expected
  if small[k] gt 0
    if abs(bit - expect) + abs(before - (1 - expect)) lt 0.5
      let tto = tedge + 200n
      let tck = -1
      let traw = -1
      meas tran tck when v(ck)=vh rise=1 from=$&tbefore to=$&tto
      meas tran traw when v(raw)=vh cross=1 from=$&tbefore to=$&tto
      let tdec = max(tdec, traw - tck)
    else
      let ok = 0
      let tdec = 1
    end
  end

  * kick on X and on MID
  let wfrom = tedge - 40n
  let wto = tedge + 380n
  let khi = 1
  let klo = -1
  let mhi = 1
  let mlo = -1
  meas tran khi max kick from=$&wfrom to=$&wto
  meas tran klo min kick from=$&wfrom to=$&wto
  meas tran mhi max kickmid from=$&wfrom to=$&wto
  meas tran mlo min kickmid from=$&wfrom to=$&wto
  let kmax = max(kmax, max(khi, -klo))
  let kmidmax = max(kmidmax, max(mhi, -mlo))
  let k = k + 1
end

* offset from the ramps, each flip found only where RAW has changed
echo "finding the flip on the ramps"
let rawstart = -1
let rawtop = -1
let rawend = -1
meas tran rawstart find v(raw) at=5.3u
meas tran rawtop find v(raw) at=22.3u
meas tran rawend find v(raw) at=38.5u
let tup = -1
let tdown = -1
let dup = 1
let ddown = 1
if (rawstart lt vh) & (rawtop gt vh)
  meas tran tup when v(raw)=vh rise=1 from=5.1u to=22.1u
  meas tran dup find diff at=$&tup
end
if (rawtop gt vh) & (rawend lt vh)
  meas tran tdown when v(raw)=vh fall=1 from=22.1u to=38.6u
  meas tran ddown find diff at=$&tdown
end
let step = 0.048*period/16u
let offup = dup - step/2
let offdown = ddown + step/2
let khi = 1
let klo = -1
let mhi = 1
let mlo = -1
meas tran khi max kick from=5.1u to=38.6u
meas tran klo min kick from=5.1u to=38.6u
meas tran mhi max kickmid from=5.1u to=38.6u
meas tran mlo min kickmid from=5.1u to=38.6u
let kmax = max(kmax, max(khi, -klo))
let kmidmax = max(kmidmax, max(mhi, -mlo))

* supply current over nine whole cycles
let iavg = 1
meas tran iavg avg i(vdut) from=0.5u to=5u

let offset_mv = 1e3*(offup + offdown)/2
let offset_up_mv = 1e3*offup
let offset_down_mv = 1e3*offdown
let kickback_mv = 1e3*kmax
let kick_mid_mv = 1e3*kmidmax
let t_decide_ns = 1e9*tdec
let i_avg_ua = -1e6*iavg
let raw_ok = ok
if (tup lt 0) | (tdown lt 0)
  let offset_mv = 1000
end
echo "offset_up_mv = $&offset_up_mv"
echo "offset_down_mv = $&offset_down_mv"
echo "offset_mv = $&offset_mv"
echo "kickback_mv = $&kickback_mv"
echo "kick_mid_mv = $&kick_mid_mv"
echo "t_decide_ns = $&t_decide_ns"
echo "i_avg_ua = $&i_avg_ua"
echo "raw_ok = $&raw_ok"
.endc

.end
