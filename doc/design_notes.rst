Design notes
============

Each note below is a failure met while the first-cut macro was brought up, with its cause and the
fix that stands in the sources. Figures come from ngspice runs of the schematic netlists through
``signoff sim``, unless a note says otherwise.

Diode ports swapped by the symbol
---------------------------------

The first core oscillated as a plain LC tank near 10 MHz and never reached a scroll. The diode's
symbol listed its pins in another order than the ports of the subcircuit, and xschem writes the
``.subckt`` line in the order of the symbol's pins, so X and MID were exchanged at the upper level.
Every symbol now lists its pins in the order of the ports that the upper levels use.

Multi-finger lvt devices
------------------------

``nfet_01v8_lvt`` with ``nf`` above 1 in some width bins stopped ngspice with a negative ``Pclm``.
The lvt pairs and mirrors are built from the bias unit (W = 8, L = 1, nf = 2) or from single-finger
devices repeated as instances.

Gyrator mirror lag
------------------

With CL alone at Y, the lag of the OTAs' current mirrors left a negative conductance across C2, and
C2 with the inductor oscillated by itself. A res_high_po resistor Rz in series with CL adds
Rz gm_a gm_b across C2 and cancels most of it. Rz is 225 Ohm (W = 2.5, L = 0.5) with a
five-transistor ota_a (see "Gyrator loss against the res and cap corners"). The gyrator bench
measures the remaining g_p R at -0.28 (tt), -0.25 (ss) and -0.18 (ff), which is outside the loss
budget of 0.01 and stands in the pending list.

Y coupling into MID
-------------------

The six ota_b pairs take MID at their reference gates. Y couples through their gate capacitance
into MID, and the follower's resistive output impedance turned this into a g_p R of -1.1. The OTA
reference gates now take MIDG, MID filtered by four res_high_po units and a 40 um by 40 um MIM
capacitor.

Diode centre from ratioed mirrors
---------------------------------

Mirrors with non-unit width ratios put the diode's centre 6.3 mV off MID at tt. The mirrors are now
built of repeated unit devices (five and nine units), and the centre is 1.5 mV (tt), 0.4 mV (ss)
and 2.2 mV (ff) in the diode_iv bench.

ota_a offset over the corners
-----------------------------

A five-transistor ota_a had a systematic offset of +3.1 mV at ss and -3.9 mV at ff, and the ones
fraction at ss was 0.78. A Vsg-matched mirror, a self-cascode mirror and an L = 2 input pair were
tried. The first two did not move the offset, and the third dropped beta to 10. ota_a then became
otasym, a replica of the diode's input stage and mirrors, so that its offset followed the diode's
centre, and the ones fraction was 0.55 (tt), 0.66 (ss) and 0.42 (ff) in the bits bench. Since the
servo holds the mean of X on MIDG, ota_a is a five-transistor cell again (see "Gyrator loss against
the res and cap corners").

Beta at the edge of the window
------------------------------

With CL of 27.5 um by 27.5 um, beta was near 13 and the core stayed in one scroll at tt. CL is now
18.4 um by 18.4 um (about 0.7 pF), for beta of 17.3 (tt), 14.5 (ss) and 17.8 (ff) in the gyrator
bench.

Forced V2 in the gyrator bench
------------------------------

The first gyrator bench held V2 at a fixed voltage, so ota_a's offset drove ota_b to its limits and
the measured L was wrong. This was a bench fault. V2 now finds its own operating point through R to
a copy of MID, as it does through X in the core.

Power-down current through lvt devices
--------------------------------------

At ff the core drew 0.46 uA in power-down through single lvt devices between the supply and
ground. Every such path now passes a standard-Vt header or footer switch that is off in
power-down.

X held against the diode
------------------------

While X was held at a divider tap through the park switch, the diode's negative conductance against
the tap follower's rising output impedance made X oscillate during the hold at every corner. At ff
the release then led into the large periodic orbit (outer swing 0.74 V). The diode's output stage is
now switched off by HX for as long as X is held, so it starts only at the let-go.

X hold switch off at mid-rail
-----------------------------

At ss, 1.62 V and -40 C, the standard-Vt transmission gate from the tap to X was off with both
terminals at mid-rail, so X sat 0.6 mV above MID instead of 25 mV. X is now held by a current of
0.45 VBP units into R, switched by a PMOS whose source sits near VDDA, so it needs no mid-rail
switch. The wakeup bench gives 37 mV (tt), 25 mV (ss) and 56 mV (ff) just before the let-go. The
tap follower in the mid-rail buffer was removed with it. The V2 and Y switches are lvt devices now,
which stay on at mid-rail. At full width they cut the buffer's phase margin in the hold to 55
degrees at tt, so they are 0.42 um wide, which gives 66 degrees (tt) and 61 degrees (ff).

Gyrator ringing between the two let-gos
---------------------------------------

X was let go 250 ns after V2 and Y. In that interval the diode was off, and at ff the gyrator's
negative g_p R of -0.22 made C2 and the inductor ring up to 0.5 V, so the core started from a large
state and fell into the periodic orbit (dwell_cv 0.04 in the bits bench). X is now let go 5 to
10 ns after V2 and Y, so the gyrator has no time to ring up. HVY and HX are the two nodes of one RC
ladder (48 kOhm res_high_po into a 7 um by 7 um MIM at each node) driven by one inverter, so HX
can never lead HVY.

Rz for the loss budget
----------------------

A longer Rz (2 kOhm, L = 4.5) brings g_p R to -0.01 (tt), +0.07 (ss) and -0.02 (ff) in the gyrator
bench, inside or near the 0.01 budget. With it the core stayed in one scroll at ss and changed
scroll only 28 times at tt in the bits bench. The negative g_p R left by the 1.5 kOhm Rz adds to the
diode's drive, and the core's parameters are not in the middle of the chaotic window without it.
Rz stayed at 1.5 kOhm, and the budget stays on the pending list. Rz is now 225 Ohm, with a
five-transistor ota_a (see "Gyrator loss against the res and cap corners").

Gyrator shunt loss over the band
--------------------------------

The gyrator's shunt loss g_p R is printed by the gyrator bench at 20, 30 and 45 MHz, across the
spiral's band. With Rz of 1.5 kOhm (res_high_po) and CL of 18.4 um it read +0.06 (20 MHz), -0.21
(30 MHz) and -0.35 (45 MHz) at tt, and -0.09 (ss) and -0.23 (ff) at 30 MHz, so the inductor was
active. The mirror lag of the two OTAs is close to a pure delay, 1.01 ns for ota_a and 0.38 ns
for ota_b at tt in an AC run of each OTA alone, and to first order leaves
gm_a gm_b (Rz - tau/CL) across C2. Three causes were found, and a trial design changed each:

1. ota_b's reference gates sat on MIDG, whose 5 kOhm and 3.2 pF put a pole near 10 MHz. Y couples
   into those gates through the six pairs, and the phase of that coupling moved across the band.
   With ota_b's reference on an ideal copy of MIDG the curve was flat to within 0.06 at tt. ota_b
   took MIDB, MIDG behind 22 kOhm (res_high_po, W/L 0.35/20) and a 30 um by 30 um MIM, which
   is capacitive over the band, so the coupling only scales gm_b. ota_a and the servo stayed on
   MIDG. A slower MIDB (90 kOhm) was not flatter.
2. Rz of res_high_po moves with R by +9.7% (ss) and -9.0% (ff), but with ota_b on an ideal
   reference the Rz that brings g_p R to zero was 2.31 kOhm at tt, 2.11 kOhm at ss and
   2.46 kOhm at ff, so the lag over CL moves the other way. Rz became an n+ diffusion resistor
   (res_generic_nd, W = 1), which moves by -4.4% (ss) and +7.9% (ff).
3. ota_b's mirror, W/L 2.2/1, became 0.9/0.5, which cuts its lag and with it the Rz that cancels
   the lag. The Rz needed is smaller, so the roll-off of Rz against the capacitance at Y over the
   band is smaller too.

The length of Rz must follow CL. The table gives the gyrator bench's figures with MIDB, the
diffusion Rz and the short ota_b mirror, with Rz set for about +0.006 at 30 MHz at tt. The rows
for 18.4 and 26 um come from scratch copies of the bench with CL and Rz changed.

======= ========= ====== ===== ====== ===== ============ ====== ======
CL (um) Rz L (um) corner beta  L (uH) gamma g_p R 20 MHz 30 MHz 45 MHz
======= ========= ====== ===== ====== ===== ============ ====== ======
18.4    15.97     tt     17.46 4.67   0.043 +0.016       +0.006 -0.011
                  ss     14.08 7.83   0.042 +0.046       +0.044 +0.028
                  ff     18.72 3.17   0.049 +0.093       +0.041 +0.015
22      10.13     tt     13.04 6.25   0.032 +0.002       +0.006 +0.002
                  ss     10.50 10.49  0.031 +0.036       +0.040 +0.034
                  ff     14.02 4.24   0.036 +0.042       +0.031 +0.025
26      6.57      tt     9.74  8.37   0.023 -0.004       +0.006 +0.008
                  ss     7.84  14.05  0.022 +0.032       +0.038 +0.036
                  ff     10.50 5.66   0.027 +0.014       +0.021 +0.025
======= ========= ====== ===== ====== ===== ============ ====== ======

With CL of 22 um the inductor is passive at every corner over the band, but g_p R at ss and ff
lies 0.02 to 0.04 above the budget of 0.01, because the slow and fast corners both sit above tt
and no linear mix of the two resistor types corrects both. gamma is 0.031 to 0.036 against 0.02.
It falls with 1/CL and came from ota_a's output conductance, which the replica of the diode set.

This gyrator was tried in the macro and is not kept. Scratch runs of the bits and wakeup benches
with it, on the landed diode (schematic, ``signoff sim ... bits wakeup --corner tt,ss,ff
--samples 0``), gave:

1. CL 22 um, Rz 10.13 um (beta 13.0, 10.5 and 14.0). At tt the core stays in one scroll (3 scroll
   changes, ones fraction 0.72), at ss the release ends in the large orbit (outer swing 0.71 V,
   dwell_cv 0.13, ones fraction 0.86), and the wakeup bench finds no wake-up at tt or ff.
2. CL 20 um, Rz 13.3 um (beta 15.3, 12.3 and 16.4, g_p R +0.033, +0.061 and +0.070). One scroll
   at tt (1 scroll change), no wake-up at tt or ff, 1.21 us at ss.
3. CL 18.4 um, Rz 15.97 um (beta 17.5, 14.1 and 18.7, g_p R +0.006, +0.044 and +0.041). No
   wake-up at tt or ff, 1.50 us at ss.

The landed gyrator, whose g_p R of -0.21 (tt), -0.09 (ss) and -0.23 (ff) adds drive, is the only
one of these that wakes up and stays chaotic at the three corners. The short ota_b mirror and MIDB
went out with it, and the bench keeps its prints at 20 and 45 MHz. Passive or active, the inductor
does not remove the large orbit (see "Large orbit beside the double scroll").

The short mirror moves ota_b's offset to +0.35 mV (tt), +4.38 mV (ss) and -4.31 mV (ff) and its
output conductance from 3.2 to 4.6 uS (tt) in the ota bench. Its input range with gm within
10% is 52 mV (tt), 35 mV (ss) and 71 mV (ff), against 50, 34 and 74 mV with the old mirror.
ota_a is not changed. With the old mirror and CL of 22 um, Rz of 12.38 um gave g_p R from
-0.011 to +0.051 over the band and the corners, against +0.002 to +0.042 with the short one.

Large orbit beside the double scroll
------------------------------------

Under mismatch some dice end their release in a large periodic orbit around both scrolls. In the
orbit bench, which starts the core on that orbit, X swings to 0.72 V from MID, V2 to 0.6 V and Y to
0.55 V, with a period of 84 ns at tt, a third of the spiral's frequency. Both OTAs are then far
beyond their +-50 mV range. The orbit was thought to be carried by the active inductor, because a
normalized core started at x = 5 Vk with y and z at rest fell into the double scroll once g_p R was
zero or positive. That start does not lie on the orbit. model.window now seeds the orbit where it
is the only attractor (alpha 14, beta 11, g_p R -0.2, from x = 5 Vk) and starts the point under
test from the seed's end state. A scratch scan with its functions, on a tanh diode of slope -1.6
with an outer slope of 1 beyond 2.5 knees, gamma 0.037 and a diode lag of 0.036 tau0, covered
alpha 9 to 15 and beta 10 to 20 at g_p R of 0 and +0.1. At each of the 39 of its 84 points where
the release reaches the double scroll, the start on the orbit stayed periodic (dwell_cv 0, outer
swing 3.0 to 4.0 Vk). Further scratch runs at alpha 13.6 kept the orbit with OTA curves that
saturate at 1 Vk (ota_a) and 5.7 (ota_b), with gamma 0, and with an outer slope of 3 beyond 2
knees, which shrinks it to 2.4 Vk. make window prints orbit_coexists at the design point, and it
is 1 at tt, ss and ff.

The transistor core behaves the same way. Started on the orbit, it never returned to the double
scroll within the 20 us of the orbit bench at tt, ss or ff, in scratch copies of the macro
(schematic, with the landed diode or the faster trial diode of "Diode outer slope and lag") with
each of these changes:

1. Rz of 2 and 2.5 kOhm with CL of 16 to 26 um, for g_p R from -0.32 to +0.22 in the gyrator
   bench, and the passive gyrator of "Gyrator shunt loss over the band".
2. C1 of 8.5 to 12.5 um square, for alpha of about 13.6 down to 8.
3. Ideal elements, never part of the design: an outer slope of R/5 kOhm beyond 0.45 V at X (the
   orbit's swing fell to 0.55 V), a clamp at V2 beyond 0.3 V (0.48 to 0.59 V), a tanh diode
   without lag in place of the transistor diode, linear OTAs, and REF held on MIDG without the
   servo.

The large orbit is therefore an attractor of this core beside the double scroll, not a product of
one block. What the design sets is which of the two the release reaches, and how far an offset
moves that. The orbit bench's own row, orbit_return, stays unmet and on the pending list. The
bench counts a core as back only at the first scroll change after its last excursion beyond 0.5 V
from MID, with at least eight changes after it and a dwell_cv of at least 0.3 over the second half
of the run. A first version took the first quiet stretch of eight changes, so a core that visited
the double scroll and fell back into the orbit, or one that settled on a smaller periodic orbit,
read as returned. The tests hold both cases.

Drawn drain area of the diode pair
----------------------------------

The landed layout draws each side of the diode pair as two separate W = 4 um fingers, where the
schematic's nf = 2 device shares one drain between its fingers. The drawn drain area on D1 and D2 is
therefore AD 2.32 um2 and PD 17.16 um against 1.16 um2 and 8.58 um, while the source area is the
same. On the landed core of that time, before the servo on MIDG and the five-transistor ota_a, a
scratch copy of the schematic netlist with the drawn values on M1 and M2 kept the double scroll in
the bits bench: 279 scroll changes and dwell_cv 0.48 at tt, 110 and 0.47 at ss, against 279 and
0.55, 108 and 0.49 without. The drain area alone is not why the extracted core is not chaotic in the
macro (see "Extracted core in the macro").

Planted offsets against the servo
---------------------------------

The servo must hold a die whose combined diode and ota_a offset lies anywhere within +-45 mV. An
ideal source in series with the diode's reference, in scratch copies that are never committed,
plants such an offset. The bits bench at tt and ss (schematic) gives:

======  ======  ==============  ========  ===============  ============  ===========
offset  corner  scroll changes  dwell_cv  outer swing (V)  REF end (mV)  HEALTH_FAIL
======  ======  ==============  ========  ===============  ============  ===========
-45 mV  tt      758             0.015     0.74             -11           low
-45 mV  ss      458             0.064     0.70             -42           high
-30 mV  tt      759             0.007     0.74             -17           low
-30 mV  ss      453             0.014     0.70             -58           high
+30 mV  tt      282             0.49      0.29             -26           low
+30 mV  ss      115             0.44      0.18             -27           low
+45 mV  tt      762             0.049     0.73             -76           high
+45 mV  ss      451             0.066     0.71             -93           high
======  ======  ==============  ========  ===============  ============  ===========

REF is taken against MIDG at the end of the 64 samples. Only +30 mV is captured, and the servo
then trims it to within 4 mV. The other three offsets end the release in the large orbit. Where
the orbit's own balance drives REF out of the window, the REF alarm raises HEALTH_FAIL within the
64 samples. At tt with -30 and -45 mV REF stays within 17 mV of MIDG, and only the lag test fails
the die after its start-up window. The trim is not kept across power-down, so every release
starts from the full offset.

Beta margin of the landed core
------------------------------

make window fits the normalized core to the diode_iv, gyrator and xcap runs of each corner and
sweeps beta at the design alpha from the release. For the landed core (schematic block runs) it
gives:

======  =====  =====  ==========  =============  ===========
corner  alpha  beta   band        margin         orbit
======  =====  =====  ==========  =============  ===========
tt      12.67  17.39  11.9-21.4   22.9%          coexists
ss      13.30  14.75  12.9-20.9   12.7%          coexists
ff      11.93  17.67  none        -7.4%          not decided
======  =====  =====  ==========  =============  ===========

At ff the normalized core from the release stays in one scroll at the design point, with the band's
upper edge near beta 16.8, and the seed point of the large orbit holds no orbit with ff's curves
and gamma of 0.057, so make window exits with an error there after drawing doc/window.png. The
transistor macro is chaotic at ff in every bench of the clean-clone run (bits: 430 scroll changes,
dwell_cv 0.52), and so is the model bench, which takes the measured OTA curves where make window
takes linear ones (0-1 test K 0.998). With ota_a as the diode's replica and Rz of 1.5 kOhm the
margins were 10.8% (tt), 20.4% (ss) and 1.9% (ff), and the orbit coexisted at every corner.

The xcap bench and the model's load on X hold the diode's reference on REF, on the servo's CS to
MIDG as in the core, and the servo's filter on MIDG. Before CS moved to MIDG they held REF on MID,
with CS then loading MID by 1.6 pF, and gave 10.8%, 18.7% and 3.3%. With the old servo in the new
benches X carries 253, 270 and 235 fF, against 254, 272 and 239 fF now, so the move of CS and CF
itself lowers alpha at ff by about 2%.

With the replica, beta sat near the band's upper edge at ff. CL of 19.4 um in place of
18.4 um, with Rz unchanged, was tried to move beta down by 8%. It also makes the inductor less
active (g_p R -0.09, +0.005 and -0.13 at 30 MHz), which moves the band down with it: the margins
became 2.9% (tt), 17.8% (ss) and -6.6% (ff, outside the band). In the macro the core stayed
chaotic at every corner (145, 72 and 412 scroll changes), but X spent 0.556 of the run above MID at
ss, outside the own row scroll_balance's 0.45 to 0.55, so CL stays at 18.4 um. The passive
gyrators of "Gyrator shunt loss over the band" were the other attempts at a new centre.

Release timing on a coarse time step
------------------------------------

The first pdctl masked the first CK edge with a 20 ns MIM delay, and with a 1 ns step ceiling HVY
fell a clock period early. The clock is now gated by a latched enable that changes only while CLK
is low, so CK has no runt pulse, and HVY and HX are set by flops on two non-overlapping phases. At
ff and 125 C the gap between the phases was 0.25 ns, and with a 1 ns step ceiling HX fell together
with HVY in the wakeup bench. The gap inverters are now L = 4 devices into 50 fF, which holds the
gap above 2 ns. With a 2 ns ceiling the release still failed at ff in the bias_start bench, and a
5 ns ceiling showed four more faults:

- The slave keeper of a release flop stayed closed for an inverter delay after the slave opened
  and drove the master back through the opening gate. A coarse step stretches that overlap to a
  whole step, so Q1 came one period late. Keepers that close only in the other phase left the
  latch nodes floating through the gap, and a floating slave flipped at tt. The keepers now close
  whenever their input opens, with L = 4 inverters, so the input always wins and no node floats.
- The phase gaps were shorter than a step. Each gap now comes from an L = 8 NMOS discharging a
  100 fF MIM, with a fast PMOS for the other edge: 24 ns at ff, 29 ns at tt and 45 ns at ss.
- On a supply ramp RDY rose about 2 ns after the rising CLK edge that the first release flop
  samples, so the step decided whether the release came a period early or late. The power-on
  counter now counts falling CLK edges, about 250 ns away from every rising CK edge.
- HVY and HX were sub-ns inverter edges, and at a 5 ns ceiling the L = 4 HX delay read 10.4 ns
  instead of 8.2 ns. Both now come from the RC ladder of the note above.

The pdctl bench runs every release at 0.1, 1, 2 and 5 ns ceilings and counts every wrong release
(release_errors, 0 at tt, ss, ff and the five crossings). The release times at 1, 2 and 5 ns lie
within 0.84, 0.94 and 3.24 ns of the 0.1 ns run, because a coarse step lands the common start of
HVY and HX anywhere within the step. HX minus HVY moves by at most 0.2 ns, and no outcome changes.
Scratch copies of bias_start at ff with 2 and 5 ns ceilings released HVY within 1 ns of the 1 ns
run. The whole-macro benches keep their 1 ns ceiling, which the comparator and the core need.

Narrow hvt PMOS at ss
---------------------

pfet_01v8_hvt at W = 0.42 and L from 0.25 to 0.5 um falls into a model bin whose Pclm and Dsub are
negative at ss, which ngspice's parameter check would refuse. With such devices pdctl read 71 nA in
power-down at ss. Every hvt PMOS in pdctl is now at least 0.5 um wide, and the logic devices are
L = 0.5 (except the four that CK drives), which also brought the power-down current at ff from
31 nA to 5.5 nA.

pdctl bench faults
------------------

With the counter on falling edges, the bench's 1 us supply ramp let the power-on latch go right on a
falling CLK edge at ff, and the 5 ns run counted one edge fewer. The bench now ramps in 0.2 us. It
also loaded HX with the park switch only, while the diode's 20 um header hangs on HX in the macro
(7.1 ns against 8.4 ns of HX after HVY). The bench now carries the diode's switches.

Supply read at the start of a ramp
----------------------------------

Once the benches started from a supply ramp, the wakeup bench still took its threshold from the
supply's first sample, which is 0 V. The HVY and HX times were then read at an undershoot below
0 V, and the pulse case printed -1051 ns. This was a bench fault. The threshold is now half the
final supply.

Start on a supply ramp
----------------------

With the supplies ramping from 0 to 1.8 V in 10 us and PD_N held high, the power-on latch let go
near VDDA = 1.17 V, the release sequence ran while the supply was still rising, and the core locked
into the periodic orbit (dwell_cv 0.06 in the ramp bench at tt). The release now waits for a
power-on count: a twisted-ring counter clocked by CLK, cleared while the power-on latch holds,
sets RDY on the 16th falling CLK edge, and V2, Y and X are held until then. The blocks themselves
start with the power-on latch, so the bias start-up on a ramp is unchanged. CLK must therefore run
for 8 us after power-up before the first release takes effect.

Counter keeper fight
--------------------

The first counter copied the release flops, whose keeper gates were switched by the complement of
their own phase. Each keeper then overlapped its input gate by an inverter delay, and a strong slave
keeper overwrote the master through the opening gate, so the count stuck at 01111111. The keepers
are now L = 4 inverters that close whenever their input opens, so the input always wins (see
"Release timing on a coarse time step").

Slow mid-rail settling
----------------------

The first mid-rail buffer took 473 ns (tt) and 762 ns (ss) to bring MID within 2%. A start-up boost
that charges MID until the follower takes over brought this to 80 ns (tt), 103 ns (ss) and 108 ns
(ff) in the midbuf bench.

Scroll occupancy against core offsets
-------------------------------------

In the first sign-off run X spent 0.53 (tt), 0.63 (ss) and 0.59 (ff) of the bits run above MID,
and five mismatch samples at tt gave ones fractions of 0.83, 0.08, 0.47, 0.48 and 0.23. The cause is
in the core's equations. With the diode centred at Vd and the inductor holding V2 at Vl, the
difference Vd - Vl acts as a DC current (Vd - Vl)/R into the tank and tilts the attractor towards
one scroll. The normalized model (model/chua.py, tanh diode of Ga R -1.65, alpha 10, beta 16) gives
an upper-scroll share of 0.64 at Vd - Vl = -0.02 Vk, 0.40 at +0.02 Vk and 0.19 at +0.05 Vk, so a few
millivolts of random offset in the diode pair or in ota_a are enough, and the systematic causes (kickback into MID, the diode's unequal saturated currents,
the nonlinear capacitance at X) add to it.

The diode's reference input is therefore no longer MID but REF, set by the servo cell. It
low-passes X through 450 kOhm and 1 pF and integrates XF - MIDG with a 10 nA OTA into 1.6 pF on
REF. Raising the diode centre moves the origin towards the upper scroll and shortens the upper
dwells, so the loop settles where the mean of X sits on MIDG, whatever tilted the attractor. In the
same model the share above MID is 0.50 to 0.51 for diode offsets of 0 and 0.1 Vk once the servo
runs. The servo can only pull the core back while it is chaotic. Beyond about 17 mV of offset the
core without the servo falls into the periodic orbit, whose mean has the same sign as the offset,
and the servo then drives REF further out (see the design review).

Servo input rectified the core's swing
--------------------------------------

The first servo fed X straight to its input pair. At 10 nA the pair's tail node cannot follow a
0.3 V swing at 30 MHz, so it rides near the peaks of X and the pair works as a peak detector. REF
then rose by 6 mV in the bits run at tt while X sat below MID 68% of the time. The pair now sees X
through RF (sixteen 28 kOhm res_high_po segments) and CF (1 pF), which leave about 4 mV of the core's
swing and load X by 1.1% of 1/R.

REF lagged MID at the release
-----------------------------

REF was held on MID through a 0.42 um switch while MID rose from VSS, and its 1.6 pF could not
follow. At ss the let-go came with REF 69 mV below MID, X went into one scroll and then into the
periodic orbit (outer swing 0.71 V). The hold switch is now 2 um wide and holds REF on MIDG, so REF
shares the inductor's reference at every let-go. Held on MID directly, the wider switch cost the
mid-rail buffer 4 to 6 degrees of phase margin in the hold state.

REF held against VSS after the let-go
-------------------------------------

The servo's integrating capacitor CS (1.6 pF) and its filter capacitor CF (1 pF) returned to VSS.
After the let-go REF therefore stayed where MIDG had been, while MIDG follows MID and MID follows
VDDA/2, so whatever moved MID afterwards moved the diode's centre against the inductor's reference
by as much. Two cases showed it in the shorthold and supply benches (``signoff sim`` at tt, ss and
ff, schematic):

- Released 10 ns before a rising CLK edge, the core is let go on the next falling edge, 0.30 to
  0.32 us after PD_N. MID was then still 30 mV (tt) and 53 mV (ss) below its final value, and
  MIDG 16 to 44 mV below MID. REF - MIDG was -63 mV (tt), -99 mV (ss) and -14 mV (ff) 300 ns after
  the let-go, and the core ended in the large orbit at every corner (dwell_cv 0.022, 0.061 and
  0.013).
- Both supplies moved 0.1 V into the range and back with 1 us edges while the core ran. MID moved
  by 58 to 74 mV, REF - MIDG reached +71 mV (tt), -94 mV (ss) and +61 mV (ff), and the core fell
  into the large orbit at every corner.

CS on VSS also loaded MID through the hold switches while MID rose, which slowed MID's settling in
the macro beyond the shortest hold. The same lag of REF behind MID left the core in the large orbit
at tt with high resistance and capacitance, 1.62 V and -40 C, where REF - MID was -33 mV 2 us
after the release (make crossings).

CS and CF now return to MIDG (the servo's MID pin). REF and XF then move with MIDG at once, and the
10 nA of the servo's transconductor moves REF only for the offset of X's mean. Released at six
phases over the CLK period (make phases), the core is chaotic at tt, ss and ff, with REF within
4.5 mV of MIDG 300 ns after the let-go. Through the supply step REF stays within 5 to 11 mV of
MIDG, which is the servo's ordinary excursion, and the core stays chaotic at every corner. The
shorthold and supply benches are chaotic at the five crossings of make crossings too, where the
one at tt with high resistance and capacitance now keeps REF within 2 mV of MID 2 us after the
release. At tt, a step of 0.36 V (1.98 to 1.62 V and back) with 100 ns, 300 ns or 1 us edges,
and a step of 0.1 V with 10 ns edges, also leave the core chaotic (scratch runs of the supply bench
with its levels and edges set by ``--at``). So do 1.8 to 1.62 V and back with 10 us edges (284
scroll changes, dwell_cv 0.62, REF within 7.1 mV of MIDG) and, at 1.98 V, 1.98 to 1.8 V and back
with 1 us edges (306, 0.45, 7.3 mV), in edited copies of the supply deck at tt. With CS off MID's path during the hold, MID is within
2% of its final value 0.27 us (tt), 0.30 us (ss) and 0.29 to 0.34 us (ff) after the release in the
macro.

The step of 0.36 V with 10 ns edges still ends in the large orbit, with REF within 12 mV of MIDG.
MID then falls by 0.2 V within the edge, while C1, C2 and CL hold X, V2 and Y against VSS, so the
core's state is thrown 0.2 V off its attractor, beyond the 0.75 Vk from which a start falls into
the orbit. This follows from the tank's return to VSS and stands in the datasheet's known
limitations.

.. image:: ref_midg.png

The figure is drawn by ``python -m model.plots trace`` from the trace.txt of the shorthold and
supply runs at tt, before and after the change.

MIDG load missing from the midbuf bench
---------------------------------------

The midbuf bench loaded MID with the core's gates, the comparator and the park switches, but not
with the gyrator's MIDG filter (5 kOhm into 3.2 pF). With that load added, the hold-state phase
margin at ff was 53.7 degrees, below the 55 degree row, which the bench had hidden. This was a bench
fault. The bench now carries the filter and the servo, and the buffer has a 9 kOhm res_high_po
(RCC) in series with its 3.2 pF compensation capacitor, which puts a zero near the 3 MHz crossover.
The hold-state margin is 72 (ff) and 74 (tt) degrees in scratch runs of the bench, and the run-state
margin 87 degrees.

Servo mirror started from VDDA
------------------------------

In power-down a PMOS pulled the servo's mirror node NM to VDDA. After the release only the 5 to
8 nA of the input device pulled it down through about 70 fF, so the mirror stayed off for 3 to
5 us while the other side pulled REF down by 10 to 20 mV. At ss the bits run started with REF 15 mV
low and X spent 0.56 of the time above MID. The same PMOS leaked 5 nA into NM at ff and 125 C. NM
is now pulled to VSS in power-down by an L = 1 NMOS, and the diode-connected mirror device charges
it at once on release.

Kickback spikes read as MID settling
------------------------------------

The wake-up time counts band exits only once MID is within 2% of its final value for good. The
comparator kicks MID by 14 to 20 mV for 1 to 2 ns at every CLK edge, which is beyond 2% of 0.9 V,
and the final value was taken from the last sample alone. A spike late in the run therefore moved
the start of the count, and the pulse case at ff read 1.97 us where X had reached both scrolls
after 0.81 us. The settling test now reads MID averaged over 20 ns and takes the final value as the
median of the last tenth of the run, and a test with 25 mV spikes on MID guards it.

First release edge
------------------

V2 and Y were let go on the second rising CK edge after the release, so 1 us of the 2 us wake-up
went to waiting when PD_N rose just after an edge. The second release flop now takes the falling
edge, so the let-go comes 0.30 to 0.80 us after PD_N. The shortest of these holds can end before
MID has settled in the macro, which the servo allows for (see "REF held against VSS after the
let-go").

Comparator kickback on X and MID
--------------------------------

The comparator kicked X by 9.1 to 10.4 mV and MID by 14 to 20 mV at every CLK edge. The strong
precharge gave the pair's channel charge back within 0.3 ns, the dummy devices that were meant to
cancel it released their charge before the pair drew its own, and INN sat on MID directly. The
cell now takes its reference from MIDF, MID behind 20 kOhm and 1 pF inside the cell. The precharge
gates run on CKP, which a long-L NMOS lets fall slowly into a 0.1 pF MIM, the tail is weaker
(W/L 0.5/0.5), and the dummies are driven from inverted copies of DP and DN, so their channel
empties as the pair discharges. The strongarm bench gives a kick on X of 5.8 to 8.1 mV and on MID
of 0.7 to 1.4 mV at tt, ss, ff and the five crossings. Two other tries were dropped: cutting the
tail after the decision left the winning side floating, and at ff and 125 C leakage lifted it into
the following inverter's crowbar (11.6 uA); an L = 4 precharge pushed DP and DN to 2.5 V through
its own channel charge.

Comparator decision read at the default tolerance
-------------------------------------------------

At tt_rc_low the strongarm bench stopped with "the measure traw found nothing". At ngspice's
default reltol of 1e-3 the integration error in the first nanosecond of a decision is worth a few
millivolts at the input, so the -5 mV edge came out 1 and RAW did not toggle when expected. This
was a bench fault. The bench now runs at reltol 1e-4 and takes the decision time only where RAW
toggled as expected. Note that the bits bench still runs at the default tolerance, so samples of X
within a few millivolts of MID are decided with that error.

Comparator decision time at ss and -40 C
----------------------------------------

With the slow precharge gate charged by a 1 um PMOS, the precharge stayed on into the evaluation
and the decision took 5.17 ns at ss_cold. The PMOS (MPP) was made 4 um wide, which gave 4.35 ns
there.

Comparator leakage in power-down
--------------------------------

The whole-macro pd bench read 1.35 uA at ff, 1.98 V and 125 C, above the 1 uA row. Split by block,
the comparator drew 1.01 uA, most of it through MPP (W 4, L 0.15), which is off in power-down with
CKP held low by an L = 8 NMOS. MPP is now L = 0.35. The pd bench gives 0.804 uA at ff, and the
decision takes 2.4 ns (tt), 4.4 ns (ss) and 4.8 ns (ss, 1.62 V, -40 C with typical passives).

Comparator latch leakage after a run
------------------------------------

The pd bench took the power-down current only after power-up, when the comparator's latch holds
RAW high, but the latch keeps the last decision of a run through power-down. With RAW low the
output PMOS MOP (W/L 1/0.15) is off with the whole VDDA across it. pfet_01v8 at L = 0.15 leaks
about 0.2 uA per um of width at ff, 1.98 V and 125 C (operating points of one device: 206 nA at
W 1, 145 nA at W 0.84), 12 nA at L 0.18 and below 0.1 nA at L 0.25, while the NMOS leak below
2 nA. In a scratch run at that corner, strongarm with RAW's level shifter in the power-down state
(CK low, both inputs at VSS) drew 464 nA with RAW high and 670 nA with RAW low, almost all of it
through its off PMOS: MISP and MIRP in both states, MQP2 or MBP2, and MOP with RAW low. The pd
bench now also takes the current after a run that ends with RAW low and one that ends with RAW
high. At ff it reads 0.729, 0.933 and 0.728 uA (signoff sim, schematic), so idd_pd is 0.933 uA
against at most 1 uA.

The state can be made not to matter by longer PMOS where the leakage flows, but no such change is
kept. Two were tried (strongarm bench and whole-macro records, schematic):

1. MISP, MIRP, MQP2 and MBP2 at L = 0.18 and MOP at L = 0.25: the cell with the level shifter
   drew 63 nA in both states, but the decision took 5.03 ns at ss, 1.62 V, -40 C with typical
   passives (crossings record), beyond the plan's 5 ns, against 4.79 ns. MISP and MIRP lie on every
   decision's path. L = 0.25 on all seven PMOS at 1.5 times the width (32 nA) slowed the decision
   by 12 to 14%.
2. MQP2 and MBP2 at L = 0.18 and MOP at L = 0.25: 331 nA in both states, the pd bench at 0.596,
   0.592 and 0.592 uA, the decision 2.49, 4.48 and 1.95 ns at tt, ss and ff and 4.86 ns at ss,
   1.62 V, -40 C, with the offset and both kicks within 0.01 mV. But the shorthold bench at ss then
   read a wake-up of 2.48 us against at most 2 us. These devices have no electrical path to the
   core, so they change its trajectory only through the simulator's time steps, as a release moved
   by a fraction of a nanosecond does. Released at 10.2399, 10.24, 10.2401 and 10.241 us, the core
   at ss woke up in 2.21, 2.48, 2.35 and 1.02 us with this cell and in 1.94, 0.71, 1.33 and 1.02 us
   with the cell as it is (scratch runs). In the slow runs X reached +0.2 V within 0.1 us of the
   let-go but its negative peaks stayed at -0.11 to -0.15 V, inside the band, for up to 2 us. Six
   more releases with the cell as it is, at 10.2398, 10.2402, 10.2403, 10.2404, 10.2406 and
   10.2408 us, woke up in 0.85, 1.44, 0.92, 3.17, 1.07 and 0.85 us, with 233 to 241 scroll changes
   (scratch runs). In the 3.17 us run X reached +0.2 V 0.11 us after the let-go and crossed MID
   from then on, but its negative peaks stayed within -0.145 V for 2.8 us. Over that time the
   servo moved REF from MIDG to 3 mV above it, and in all six runs the deepest negative peak of
   each 0.5 us after the let-go went from -0.12 to -0.145 V in the first to -0.18 V in the eighth.
   The wake-up at ss thus misses 2 us at some releases near the shortest hold, which stands in the
   pending list.

With the first trial, make bits_mismatch found 5 of 10 seeds chaotic at ss against 6 before: seed 9
ended in the large orbit. That seed is at the edge of the orbit's basin: released at 10.099 and
10.103 us it was chaotic, at 10.100 to 10.102 us it ended in the orbit, and with the comparator as
it is it turned from chaotic to the orbit when the bits bench's release time was written as
{trel + 2n} in place of 10.102u (scratch runs), and the bits bench at ss read other figures when
its times were written as {10.1u + dtrel}. The bits bench therefore keeps its release at a fixed
time, and the own row edge_lock takes its release phases from the shorthold bench, whose release
is the parameter trel.

Ones fraction against the CLK phase at ss
-----------------------------------------

With ota_a as the diode's replica, the core at ss changed scroll about 120 times in the 64
samples, a mean dwell in a scroll of about 260 ns, half the CLK period. After a 100 us supply ramp
with PD_N low, sky130_fd_sc_hd__buf_2 drivers on CLK and PD_N and a release 10.5 ns after a rising
CLK edge, X lay above MID at 64% of the 64 rising edges and at 36% of the instants 250 ns after
them, with 0.50 of the time above MID (scratch run of that design, schematic). The same run with
the comparator's CK tied low, so that it neither decides nor kicks, gave the same profile: 62% at
the edges and 36% 100 ns after them. The sign of X - MID of that core alternated nearly
periodically, with its spectrum's peak at 1.8 to 2.1 MHz, and the 2 MHz samples strobed that
alternation at a slowly moving phase. The profile needed no coupling from CK.

The bits bench now prints above_at_edges, the share of the 64 rising CK edges at which X lies above
MID, and edge_excess, that share less the time above MID, and so do the shorthold and supply
benches, which take their samples the same way. The own row edge_lock holds edge_excess within
+-0.2 at ss in the shorthold bench for PD_N released 10.5, 135, 260 and 385 ns after a rising CLK
edge: a core that spends half its time above MID then keeps its ones fraction within 0.30 to 0.70.
On the present core the row reads -0.150 to -0.015, with ones fractions of 0.328 to 0.516
(signoff sim, schematic). In scratch bits runs with the release moved over the same phases, it
read -0.049 to +0.110 on the earlier core.

Scratch bits runs of the present core at ss, 100 to 250 us long (schematic), looked for a lock to
CK: with the 1 us ramp and releases 0.35, 0.01 and 0.21 us after a rising CLK edge, and with the
buf_2 drivers and a release 10.5 ns after an edge after the 1 us and the 100 us ramps.

- The CLK phases of the 726 to 1196 scroll changes of each run are uniform within noise: the
  Rayleigh statistic of their first and second harmonics is 0.011 to 0.059, where random phases
  give about one over the root of their count, 0.029 to 0.037.
- Over each whole run the share at the edges is within 0.09 of the time share, 2.5 standard
  errors of a share of independent samples.
- Over 64-sample windows at every start and at sample phases 10 ns apart, edge_excess has a
  standard deviation of 0.056 to 0.086, and 0.055 and 0.064 with the comparator's CK tied low,
  0.061 and 0.063 with X buffered into the comparator, which removes its kick on X. The share of
  windows with edge_excess beyond +-0.15 is 0.6 to 6.7%, 0.3 and 1.5% with CK tied low, and 0.7%
  with X buffered. The runs are too few to tell these apart.
- Of the 44,600 windows of the five runs with the comparator as drawn, 0.14% have a share outside
  0.30 to 0.70, against 0.16% for 64 independent fair bits.

No coupling from CK into the present core was found, so the design is not changed for it. The
sign of its X - MID has its spectrum's peak at 3.5 to 4.0 MHz. Windows that start 2 us after a
release scatter more: with the trial comparators of "Comparator latch leakage after a run", which
change the core's trajectory only through the time steps, edge_excess reached +0.155 in the bits
bench at ss, 1.62 V, 125 C, and -0.164 and +0.159 in the shorthold bench at ss with releases 110
and 210 ns after a rising CLK edge (ones fractions 0.578, 0.344 and 0.656; scratch crossings and
phases runs, schematic). That is why the row's bound is +-0.2 and not +-0.15.

Via2 enclosure in the layout
----------------------------

A metal2 wire ended 0.02 um past the via2 that takes the bias capacitor's bottom plate down, and
both DRC decks flagged the enclosure (via2.5 and via2.4a). Every metal2 track in layout/nrcore.tcl
now runs 0.3 um past its last via.

Latch-up distance in the layout
-------------------------------

One p-tap ring around all five NMOS rows left n-diffusion in the middle rows more than 15 um from a
tap (LU.2). Each row now has its own guard ring.

Wiring on the diode's mirror nodes
----------------------------------

With nrcore's extracted netlist in the macro, the wakeup bench at ff read 6.41 us on the earlier
layout (``signoff sim signoff/drawn.toml wakeup --corner ff``, PD_N pulse at 20.31 us, signoff's
extraction, capacitance only). After the let-go X swung in one scroll, and it first passed the band
on the other side 6.4 us after the release. The schematic macro wakes up in 0.89 us there.

The cause is the diode's lag. The xcap bench, run on the extracted nrcore (scratch configuration
with nrcore's layout), fits it at 1.77 ns at ff, against 0.88 ns on the schematic, and the
capacitance at X with the lag counted at 952 fF against 557 fF. The earlier layout put 48, 43, 36
and 41 fF of wiring on the mirror nodes D1, D2, N7 and VDDM. Scratch copies of that extraction,
with the wiring capacitors of chosen nets taken out, gave at ff:

======================================  ==============
wiring capacitors taken out             lag (ns)
======================================  ==============
none                                    1.77
on D1                                   1.33
on D2                                   1.28
on N7                                   1.57
on VDDM                                 1.68
on X                                    1.72
on D1 and D2                            1.04
on D1, D2, N7 and VDDM                  0.90
======================================  ==============

So the wiring on the mirror nodes makes up the whole difference from the schematic. With D1's
wiring taken out, the wakeup bench at ff read 0.89 us.

The layout script now places the diode pair between the two PMOS mirror rows and the NMOS mirror
row above the second, and it puts the hold switch of D1, D2 and N7 at the left end of that node's
mirror row, so that each mirror node joins two neighbouring rows only. The trunks of D1, D2, N7,
VDDM and X are the ones nearest the rows, since every track of a trunk's net runs out to its trunk.
The extracted wiring on D1, D2 and N7 is now 27, 24 and 30 fF (VDDM 41 fF, X 43 fF), and the xcap
bench on the extracted nrcore gives (schematic, earlier layout, present layout):

======================================  ========  ========  ========
figure                                  tt        ss        ff
======================================  ========  ========  ========
diode lag, schematic (ns)               0.98      1.05      0.88
diode lag, earlier layout (ns)          1.98      2.19      1.77
diode lag, present layout (ns)          1.52      1.67      1.37
C at X with the lag, schematic (fF)     561       536       557
C at X, earlier layout (fF)             947       897       952
C at X, present layout (fF)             792       754       794
======================================  ========  ========  ========

The wakeup bench of ``signoff/drawn.toml`` (the macro with the extracted nrcore, the other blocks
schematic) then reads 1.30 us at tt and 0.93 us at ff, and 7.93 us at ss, where X still stays in
one scroll after the let-go (wakeup_drawn_ss, pending). Tracks at a pitch of 0.9 um in place of
0.64 um and trunks at 1.2 um in place of 0.8 um gave 1.35 ns at ff, at 8117 um2 against 6542 um2,
and are not kept. The rest of the wiring on D1, D2 and N7 lies inside the mirror rows: the gate
and drain stubs and the two tracks of each node along 17 separate units, and 0.29 fF from each
PMOS unit's gate to the well within the unit itself (a lone 0.8/1 unit extracted by Magic).

The drawn core wakes up from an orbit in one scroll, not into chaos (see "Extracted core in the
macro"), and its wake-up at ff holds at the typical draw only. Scratch ``signoff sim`` runs of the
wakeup bench with the present layout, PD_N pulse 5 us after the release, give at ff over eight
fixed mismatch seeds 0.93 to 1.21 us on five, 2.49 us on seed 1, and on seeds 6 and 7 no pass of
the band on both sides within 5 us. At ff with 1.62 V and 125 C it takes 6.93 us, and at ff with
res and cap low, 1.62 V and -40 C 3.87 us. The scratch copy of the earlier extraction without the
wiring on D1 and D2 (lag 1.04 ns at ff) woke up on all eight seeds within 0.86 to 1.13 us, but not
at ff with 1.62 V and 125 C. These misses stand in the pending list as drawn_wakeup_spread.

At tt, too, the bench's one release holds at the typical draw and the bench's 1 ns step ceiling
only. Runs of a scratch configuration (``signoff run``, the wakeup bench and scratch copies of it,
the macro with the extracted nrcore at tt) give:

- over four fixed mismatch samples, with the PD_N pulse 10 us after the release, 1.93, 3.41, 1.32
  and 5.37 us for the first release and 0.95, 2.66, 6.09 and 4.93 us for the release after the
  pulse;
- at the typical draw with a 0.5 ns step ceiling, 1.92 us for the first release, and 1.01 to 6.61
  us, four of six over 2 us, for releases after 6.0 to 6.45 us of running and 2 us of power-down, at
  six phases of CLK from 240 ns before to 160 ns after a rising edge;
- at the typical draw with a 0.25 ns step ceiling, 6.85 us for the first release.

With the bench's 1 ns ceiling, the release 240 ns before a rising CLK edge after that power-down
takes 1.09 us. In each miss X - MID swings around the upper outer equilibrium, within about -0.13 to
+0.35 V, and turns to the lower scroll 2.7 to 6.8 us after the release; in the longer misses its
lower peaks climb to about +0.1 V before it turns (the bench saves no REF). The drawn core wakes up
from an orbit in one scroll, so its wake-up at tt rests on when that orbit first turns, which a
draw, a release or the step ceiling moves.

Extracted core in the macro
---------------------------

With the extracted nrcore in place of its schematic, the macro is not chaotic at tt, ss or ff. A
scratch configuration that lists nrcore with its layout gives, in ``signoff sim`` of the bits bench
(signoff's extraction, capacitance only, the other blocks' schematics, present layout), 170, 3 and
345 scroll changes at tt, ss and ff, dwell_cv 4.9, 0 and 5.9, and outer swings of 0.35, 0.21 and
0.49 V. X runs on an orbit around one outer equilibrium while the servo, which reads that
scroll's mean as an offset, runs REF off MIDG, until X turns to the other equilibrium, 6 to 13 us
after the last turn. Around the upper one the orbit reaches from -0.23 to +0.37 V at tt and from
-0.26 to +0.52 V at ff, past both edges of the band, and these passes are the scroll changes
counted there, not chaos; around the lower one X stays below MID. REF ends the run at +39, +7 and
-41 mV from MIDG, so at tt and ff it leaves its window and ref_alarm_quiet is missed there. The ones fraction of 0.55, 0.52 and 0.38
comes from this slow swing. The diode's lag, 1.52 to 1.67 ns against 0.88 to 1.05 ns on the
schematic (see "Wiring on the diode's mirror nodes"), leaves about 40% more capacitance at X than
the schematic, and with it a smaller alpha, where the Chua core keeps to one scroll.

An earlier core, before the landed diode and gyrator, kept the double scroll with the extracted
nrcore at tt and ff for some tank values but stayed in one scroll at ss (outer swing 0.21 V, at
most one scroll change in 18 us) for every value tried, while its schematic macro was chaotic at
ss, but only just (106 scroll changes against 274 at tt). The DC figures agreed: ga_r was -1.4186
extracted against -1.4178 on the schematic at ss. Scratch runs of the bits bench on that core (30
us, the extracted netlist of ``signoff/nrcore.toml``) tried three changes:

1. C1 from 3 to 14 um square and CL from 14.5 to 21 um square. At tt the core was chaotic for C1 of
   3 to 7 um with CL 16 to 18.4 um, periodic with a larger beta and in one scroll with a smaller
   one. At ss every pair tried (C1 4, 5.5 and 7.7 um, CL 16 to 18.4 um) stayed in one scroll.
2. Mirror units of the diode at W/L 0.42/0.5 in place of 0.8/1 and 0.42/1, for a faster diode:
   chaotic at ff (200 changes), weak at tt (37) and in one scroll at ss.
3. ota_a degenerated by 6.25 kOhm between split tails at three times the current, which widened
   its range to +-180 mV at ss with gm kept: gamma grew from 0.037 to 0.118, and the core stayed in
   one scroll at every corner. Longer mirrors that brought gamma back turned g_p R to -1 or below
   and gave the periodic orbit.

On that core a run of the extracted netlist with every extracted capacitor removed also stayed in
one scroll at ss. The macro's benches therefore simulate nrcore's schematic, and the extracted core
stays on the pending list.


Bias c against the PMOS diode's drain
-------------------------------------

The constant-gm bias held c = gm Rb of the unit only to -4.4% at ss and -5.8% at ss, 1.62 V and
-40 C, against the +-4% that keeps Ga R and beta inside the chaotic window. The K devices drained
into VBP, one PMOS Vsg below VDDA, which falls to 0.27 V at ss and -40 C and rises to 0.73 V at ff,
while the unit and the mirrors copying it sit near VBN (0.6 V). Their drain-induced offset took a
large part of the 50 to 90 mV across Rb. With the K drains held at VBN plus V(NR) by an ideal
source, the spread fell to +2.5% and -2.3%. A plain NMOS cascode cannot help, because VBP at ss and
-40 C lies below VBN. Three changes were tried in scratch runs of the bias bench at the three corners
and the five crossings:

1. K devices at L = 1.5 and L = 2 with the unit at L = 1. The lvt threshold falls with length, so
   K grows well above 4, c at tt rises by 17% to 40%, and the threshold difference moves with
   process and temperature. c swung from +4.0% (ss) to -5.7% (ss, 125 C) for L = 1.5 and from +7.0%
   to -7.6% for L = 2. The K devices must keep the unit's length.
2. The PMOS diode's drain lifted one Vgs above VBP by an NMOS follower (MF), and the K devices
   cascoded (MC2) from a two-diode stack (MDC, MDA). c stayed within +2.2% and -2.0%, but the bias
   stayed off at four corners because the follower held VBP against the start-up kick, and once a
   second kick on P2 started it, a 2 uA step on VBP rang for about 60 ns at a 6 ns period.
3. Change 2 with a second start-up kick on P2 (MSU2) and 0.2 pF MIM from P2 to VDDA, which makes
   P2 the dominant pole of the follower loop. The bias bench gave c of 1.010 at tt, +1.7% at ss,
   -1.1% at ff and -2.0% to +2.2% at the five crossings, bias_start and diode_iv met their rows,
   and the drawn nrcore (8000 um2 with the capacitor) passed DRC and LVS. In the bits bench
   (``signoff sim signoff/hescro.toml bits --corner tt,ss,ff --samples 0``, schematic) the core was
   chaotic at tt (248 scroll changes) and ff (678), but stayed in one scroll at ss (4 changes, outer
   swing 0.22 V). c at ss rose by 11%, so Ga R went from -1.43 to -1.59 and beta from 14.4 to
   about 17.7. The slow corner's chaotic window therefore seems to lie lower in beta than the
   typical one, which the scratch runs did not map. The bias was not kept.

A bias that centres c needs the core re-centred at ss together with it. The budget stays on the
pending list.

ota_a input range
-----------------

ota_a's gm stays within 10% of its centre value only over +-50 mV (tt), +-34 mV (ss) and +-74 mV
(ff), against +-150 mV, so the inductor is nonlinear where V2 swings. These are the ota cell's
figures, and the replica that ota_a was before gave +-50, +-36 and +-70 mV. Three changes were
tried on the replica, each on the ota and gyrator benches at tt, ss and ff:

1. The pair degenerated by 6.25 kOhm between split tails at three times the current (see
   "Extracted core in the macro"). The range reached +-239 mV (tt) and +-180 mV (ss), but gamma
   tripled to 0.118 and the core stayed in one scroll.
2. A multi-tanh doublet: two pairs with opposite built-in offsets (1:9 and 9:1 in W = 2 um units),
   each at three unit currents, with the mirrors scaled to fifteen units. Ratios of 1:4 gave only
   about 80 mV, because the pairs sit in moderate inversion. At 1:9 the range reached +-252 mV (tt),
   +-166 mV (ss) and more than +-300 mV (ff), but the output conductance rose with the current, so
   gamma went to 0.114 to 0.131, and the systematic offset grew to 4.2 mV at tt against the diode
   centre's 1.5 mV.
3. The doublet at 1:10 with every mirror device cascoded (L = 0.5) from gate biases made in the
   cell from VBN. The range reached +-276 mV (tt), +-181 mV (ss) and more than +-300 mV (ff), gm,
   beta and the offset's tracking of the diode centre stayed as before (within 1.1 mV), gamma fell
   to 0.007 to 0.038, and the bits bench at ss stayed chaotic (115 scroll changes, dwell_cv 0.46).
   At ff g_p R fell from -0.23 to -0.57, because the cascode bias does not follow the supply, so at
   1.98 V and 125 C the cascodes sit near the edge of saturation and the lag of ota_a at 30 MHz rose
   from 9.9 to 12.4 degrees. The cell also drew 120 uA more. It was not kept.

A cascode bias that follows the supply is the next step. The budget stays on the pending list with
the best figures of change 3.

Comparator random offset
------------------------

The random offset of the comparator is 5.66 mV sigma over thirty mismatch samples at tt
(``make comparator_mismatch``, recorded in the comparator mismatch page), against 5 mV. The 2.4/0.5
input pair alone accounts for about 5.5 mV. Two larger pairs were tried in scratch copies of the
strongarm bench:

1. The pair doubled to W/L 4.8/0.5 with MKP and MKN doubled to match. The kick on X rose to 12.1 mV
   at tt on the edge with X 0.3 V above MID. It has two lobes that come from the pair alone, a dip
   as the channel forms about 0.3 ns after CK rises and a rise as it empties during the reset.
   MKP and MKN act only once DP and DN cross their inverters' thresholds, after both lobes have
   peaked, so resizing them moves only one lobe, and both lobes grow with the pair's gate area.
   Driving MKP and MKN from CKP was worse, because CKP lags CK and falls slowly in the reset. The
   pair also moved the systematic offset from 0.75 to 2.25 mV.
2. The doubled pair with its charge spread in time by a weaker tail (W/L 0.42/1) and a slower reset
   (MPN at L = 16 with CP 10 um square). The kick on X fell to 7.1 mV (ss) and 9.5 mV (ff), but the
   decision took 6.7 ns at ss, 1.62 V and -40 C. A tail of W/L 0.5/0.7 took 5.6 ns and kicked X by
   11.3 mV at ff, and MPN at L = 20 stops the ss model at -40 C with a negative Pclm.

No tail size meets the kick and the decision time together with twice the gate area. A neutraliser
timed by CK itself, with the same timing on both edges, is the next step. The budget stays on the
pending list at 5.66 mV.

Model of the core
-----------------

The model (model/core.py, fitted by model/fit.py in the model bench) first took C1 as the MIM
part plus an estimated 0.15 pF of devices, the diode as a static curve and the gyrator as a linear
inductor with its losses at 30 MHz. At tt its centroid of X was 7.5 MHz against the transistors'
9.0 MHz (16.7%, against at most 15%). The model's spiral about each scroll was right (35 MHz), but
it stayed longer in each scroll, with 36% of the power below 2 MHz against the transistors' 13%.
Four causes were found, each by runs at the tt, ss and ff corners:

- The Chua diode's mirrors lag by about 1.1 ns. An AC run of every block on X (the model bench's
  x_load deck) fits one pole and a capacitor to within 2 to 3%: at the centre the lag adds about
  0.35 pF to the 0.25 pF of C1, the MIM and the devices together. The model carries the lag as a
  fourth state, integrated exactly within each step (Lawson's method), because it is shorter than
  the step that X needs.
- The diode table ended at +-0.55 V. Beyond it the model held the current constant, while the
  real diode's current falls to zero towards the rails, so a run with slightly larger alpha or
  a larger magnitude of g_p R left the attractor and grew without bound. The model's own sweep now runs from rail to
  rail.
- The gyrator's shunt loss rises with frequency, from g_p R of -0.21 at 30 MHz to -0.29 at the
  spiral's 35 MHz and -0.5 at 100 MHz (tt). It decides how fast the core leaves a scroll. The
  model takes g_p R at the frequency of its own spiral, found again after each change of g_p R.
- ota_a's linear range is narrower than the swing of V2 (see "ota_a input range"), and ota_b's
  six cells compress at the swing of Y. With the measured transfer curves of both, the model's
  spiral lies within 1.5% of the transistors' at tt and ff, and the share below 2 MHz matches.
  With the curves but with the static diode and the short table, every run left the attractor
  within a few microseconds.

With the four in place the centroid is within about 1% of the transistors' at tt, 6% at ss and 13%
at ff in the model bench (``signoff sim signoff/hescro.toml model``, schematic). The centroid of a
64-sample run of the transistors itself moves by about 5% from one run to another, as two runs of
the same macro with different saved nodes gave 9.0 and 9.4 MHz.

A million 2 MHz samples first took 122 s. libm's tanh in the servo took longer than the rest of a
step, and each step waited on the table lookups of the one before. The servo's tanh is now one
exponential, and eight trajectories run side by side, so that the processor overlaps their
lookups. The DC sweeps of the diode and of the OTAs needed gmin stepping at most points above MID
under the kit's ngspice behaviour, which took 4 to 7 minutes a corner; they now run outwards from
VDDA/2 in 3 mV steps, in 30 to 40 s.

REF window comparator lagged the ramp
-------------------------------------

refwatch flags REF more than about 40 mV from MIDG. The first cut took its tails from VBN as the
servo does, four W/L 0.42/16 devices in series for about 10 nA. On the bench's ramp of 1.6 mV/us
the few nanoamperes of imbalance near the threshold charged the first stage's output too slowly,
so OUT rose 10 to 20 mV past the pair's balance point and the hysteresis grew to between 24 and
55 mV. Each tail is now one W/L 0.42/8 device (100 nA at tt), and the second stage is two short
mirror units with a 50 nA sink. About 2 mV of lag is left in each threshold, and the hysteresis is
8 to 13 mV, half of it from the switched eighth unit of the mirror and the rest from the lag.

REF window threshold over temperature
-------------------------------------

Each side of refwatch is an lvt pair in weak inversion whose widths differ by 2.68, so its
threshold is n kT/q ln 2.68. It rises with temperature by a factor of 1.5, from 34 mV at -40 C to
51 mV at 125 C, and the process corner moves it by about 2 mV. A threshold set by a VBN tail
current in a res_high_po resistor was measured too. Its product spread by 1.9 between ss at -40 C
and ff at 125 C, because the constant-gm bias current follows the mobility. The ratio was chosen so
that the cold and hot ends sit about 4 mV inside the 30 to 55 mV window.

The random part is 3.1 mV sigma over thirty mismatch samples at tt (``make refwatch_mismatch``,
recorded in the REF window mismatch page). The pair devices are W/L 1.4/2.8 and the mirrors
0.5/4, which gives 43 fF on each input at tt. With the pair at 1/2 and the mirrors at 0.5/2 the
sigma was 4.4 mV.

REF window after the release
----------------------------

With refwatch in the core, the bits bench at tt showed its output high from 10.70 to 11.55 us, 0.6
to 1.4 us after the release of PD_N at 10.1 us. MID and MIDG rise from VSS to mid-rail within
about 0.4 us of the release, and the window's first-stage outputs, pulled to VDDA in power-down,
follow the pairs' common mode down and take about a microsecond at 100 nA to recover. Both sides
trip together for that time. The health test needs the alarm for 16 samples in a row, so the
pulse cannot fail it, and it was left in place.

The own row ref_alarm_quiet first held the output low from the first sample at 12.25 us. In the
clean-clone run the pulse at ss lasted 1.56 us and was still high at 12.5 us, so the row failed
there on the pulse and not on a REF excursion (REF ended 2.6 mV from MID). The row now holds the
output low from the 16th sample (20.25 us) on, and the own row ref_alarm_startup holds the pulse to
at most 4 us, half of the health test's hold, at every corner. The pulse was 0.85 us at tt, 1.56 us
at ss and 0.49 us at ff in that run.

Level shifter leakage in power-down
-----------------------------------

The power-down current at ff, 1.98 V and 125 C rose from 0.804 to 0.949 uA, against at most 1 uA,
when the level shifters of the health test came in. After power-up RAW is high, so the input
inverter of its level shifter leaked through its off PMOS, W/L 0.84/0.15, with the whole VDDA
across it. With that level shifter replaced by a resistor, a scratch run of the pd bench at ff
gave 0.805 uA. Both devices of the input inverter are now 1 um long, and the pd bench at ff gives
0.805 uA again.

Periodic orbit passed the health test
-------------------------------------

Beyond the servo's capture range the core falls into a periodic orbit whose raw bits are balanced
and change often, so they pass the repetition-count and adaptive-proportion tests. For one sign of
offset REF also stays inside the REF window, and nothing raised HEALTH_FAIL (design review, S1).
Scratch runs of the bits bench at tt on the schematic, with an ideal source of -30 mV and of
-60 mV in series with the diode's reference (never committed), ran 84.6 us in the periodic orbit
(over the bench's 64 samples dwell_cv 0.007 and 0.024, outer swing 0.74 V, and REF 17 mV and
0.2 mV from MID at their end). Taken every 0.5 us from 14 us on at every phase of the clock, the
sign of X - MID equals itself one sample later 0.87 and 0.86 of the time, and 15 samples later
0.98 and 0.94: the orbit lies close to a multiple of the 2 MHz clock and slips slowly against it. In the model (model.stream, diode
offset -40 mV) the orbit alternates nearly every sample, and its windows hold 751 to 796 of 1008
samples equal to the sample two before.

The health test now has a lag test. In each window of 1024 samples, from its 16th sample on, it
counts for every lag from 1 to 16 the samples equal to the sample that many before, and fails
when a count reaches 788 of the 1008. Sampling any periodic square wave, some lag up to 16 moves
its phase by at most 1/17 of a period, so that lag matches at least 15 of 17 samples. The cutoff
is the smallest count that a source whose every raw bit keeps 0.5 bit of min-entropy, given the
bits before it, reaches with probability at most 2^-20 per window over the 16 lags: the entropy
and false-alarm rate of the specification's two cutoffs. The model's own periodic orbit at -40 mV
(751 to 796 of 1008) is therefore not caught in every window; the transistor orbits below are.

The cutoff was first 702, for 0.7 bit per raw bit, which caught the model's periodic orbit as
well. The model bench then printed the lag test's largest count over the million model bits at
ss (a scratch ``signoff sim`` of the model bench): 688 of 1008, 14 below that cutoff, on a chaotic
core. At ss the spiral is slow against the 2 MHz clock, so neighbouring raw bits are correlated,
and over the life of a part some window would pass 702 and hold HEALTH_FAIL. The cutoff is now
788, and the own row lag_quiet holds the model's largest count to at most 740, about three
standard deviations below it, at every corner.

Two scratch runs of the bits bench at tt, 540 us long with the health test in d_cosim, show it on
the schematic; they ran with the first cutoff of 702. With -30 mV planted at the diode's
reference, the first 1024 raw bits held no run longer than 8 and a ones fraction of 0.498, but 982
of them equalled the sample 15 before, and HEALTH_FAIL rose 369 us after the release; VALID never
rose. At 788 the same bits reach the cutoff within the first window as well, about 90 samples later.
Without the plant the core stayed chaotic, no lag matched more than 546 of the first 1024 raw
bits, HEALTH_FAIL stayed low and VALID rose 513 us after the release.

The test costs 16 history flops and sixteen 10-bit counters. The stock flow now places 1461 cells,
285 of them taps, on a 160 um by 160 um die (flow bench of the clean-clone .ci/run), against 253
cells on 80 um by 80 um before. In the same run the own row lag_quiet gave 571 (tt), 677 (ss) and
565 (ff) against at most 740.

Clamp at X against the periodic orbit
-------------------------------------

At tt transistors with high resistor and capacitor corners, 1.62 V and -40 C, the core ran in the
periodic orbit after the release, as does a core whose offset lies beyond the servo's capture
range. A scratch run of the bits bench at that crossing with the design of that time (schematic)
gave dwell_cv 0.016, an outer swing of 0.70 V and 463 scroll changes, as the crossings record did. The
servo ran REF from -33 to -82 mV, the REF alarm was high for 33.8 us and HEALTH_FAIL rose within
the 64 samples. Taken every 0.5 us from 14 us on at every clock phase, the sign of X - MID there
equals itself 8 and 11 samples later 0.89 of the time, so the lag test would fail it as well. The
model bench run at that crossing in a scratch copy of the crossings configuration fits a core that
stays chaotic (Lyapunov exponent 9.9 per us, 0-1 test K 0.998, centroid 39.6% from the periodic
transistors), so the model does not hold the orbit and cannot choose a fix.

The orbit swings X to within about 0.1 V of the rails, beyond the double scroll's 0.19 to 0.43 V.
A clamp from X to MID that conducts beyond the double scroll's swing should remove it. Three
clamps, each a diode-connected NMOS (gate and drain on MID) for X below MID and a PMOS for X above,
were tried in scratch runs of the bits bench at the crossing and at tt with -30 mV planted in
series with the diode's reference:

1. Standard-Vt devices, W/L 1/0.5. Outer swing 0.69 V at the crossing, still periodic; the
   devices barely conduct at 0.7 V, at -40 C and with the NMOS source at X.
2. lvt devices, W/L 2/0.5. Outer swing 0.67 V (crossing) and 0.68 V (-30 mV), still periodic.
3. lvt devices, W/L 8/0.15 and 8/0.35. Outer swing 0.62 V (crossing) and 0.59 V (-30 mV), still
   periodic. At ff the clamp conducts inside the double scroll's swing: the supply current rose
   from 0.34 to 0.51 mA, the servo ran REF to +41 mV and the REF alarm was high for 10.8 us.

The orbit shrinks with the clamp but stays, and a clamp strong enough to bite at -40 C eats the
double scroll at 125 C, where the threshold is about 0.2 V lower. No clamp is kept. The orbit at
the crossing came from REF left behind MID at the let-go (REF - MID was -33 mV 2 us after the
release), and the core is chaotic there since CS returns to MIDG (see "REF held against VSS after
the let-go").

Diode outer slope and lag
-------------------------

The large periodic orbit swings X to about 0.7 V from MID, while the double scroll stays within
0.19 V (ss) to 0.43 V (ff). The diode's current is nearly flat out to about 0.45 V. The mirrors
also make the diode lag X by about 1 ns, which at the 35 MHz spiral adds Ga t_d (about 0.3 pF) to
the 0.25 pF of C1 and the devices, so the MIM holds only a quarter of the capacitance at X.

The diode_iv bench now sweeps X to within 0.1 V of both rails. It prints gb_r_pos and gb_r_neg, the
outer slope times R from a 50 mV secant at 0.6 V off MID, and v_turn_pos_mv and v_turn_neg_mv,
where that slope first passes +0.1 going out from the centre. The xcap bench loads X as in the
macro, drives it with an AC probe at MID and fits Y = g0 / (1 + j w t_d) + j w C from 5 to 60 MHz,
with the comparator resetting and then deciding. It prints diode_lag_ns, c_x_devices_ff (C without
C1), c_x_mim_ff, c_x_ff (C1 and the devices), c_x_lag_ff (-g0 t_d) and mim_fraction, the MIM's
share of C plus the lag term. The bench types in C1's size from spice/core.spice, so the two must
be changed together.

A faster diode was tried: mirror units of W/L 0.42/0.75 in place of 0.8/1 (PMOS) and 0.42/1
(NMOS), at eleven to six units for m = 11/6, and M8 draining through two units of R's resistor,
whose drop follows the supply and the bias so that the negative turn moves with the positive one.
Figures of the schematic, ``signoff sim signoff/hescro.toml diode_iv xcap --corner tt,ss,ff
--samples 0``, for the landed diode and the trial (its columns marked trial):

=================  ========  ========  ========  ========  ========  ========
figure             tt        ss        ff        trial tt  trial ss  trial ff
=================  ========  ========  ========  ========  ========  ========
ga_r               -1.606    -1.429    -1.688    -1.615    -1.441    -1.698
v_center_mv        1.49      0.38      2.22      1.15      -0.07     1.77
v_turn_pos_mv      430       451       408       415       431       401
v_turn_neg_mv      -580      -592      -488      -528      -562      -424
gb_r_pos           0.35      0.38      0.34      0.36      0.39      0.35
gb_r_neg           0.13      0.12      0.27      0.23      0.18      0.43
diode_lag_ns       1.00      1.07      0.91      0.58      0.65      0.52
c_x_devices_ff     103       98        104       86        85        86
c_x_lag_ff         317       275       335       185       168       191
mim_fraction       0.26      0.32      0.23      0.36      0.40      0.32
=================  ========  ========  ========  ========  ========  ========

The trial's mirrors have 13.9 um2 of gate area against 25.1 um2, and ten mismatch samples of
diode_iv at tt (``--samples 10``) give a centre offset of 24.6 mV at 3 sigma, against 17.2 mV over
the 40 runs of the last sign-off with the landed mirrors. In the macro with the landed gyrator
(bits bench, scratch copy, schematic) the trial was chaotic at tt (396 scroll changes, dwell_cv
0.59), but its release ended in the large orbit at ss and ff (dwell_cv 0.025 and 0.033, outer
swing 0.70 and 0.75 V). With the passive gyrator at CL 22 um it stayed in one scroll at tt and
did not wake up at ff. The normalized core with the trial's measured curves at ff (make window's
functions on its diode_iv, gyrator and xcap runs) was not chaotic anywhere in alpha 6 to 16 and
beta 10 to 25. The trial is not kept, and the MIM stays the smaller part of X's capacitance.

Attempts on the outer slope, each in scratch copies of diode_iv and xcap at tt unless noted:

1. Every mirror unit degenerated by a W/L 0.35/30 res_high_po segment. The turns moved to +361
   and -494 mV with gb_r of 0.38 and 0.28, but ga_r fell to -1.561, outside the typical limits,
   and the lag rose to 1.15 ns, because the degeneration adds to the mirror's input resistance.
2. Output units of higher overdrive (PMOS 0.42/1, NMOS 0.42/2). The slope still rose gradually
   from 0.3 V, with gb_r 0.37 and 0.22. The PMOS in this PDK leaves saturation over several
   hundred millivolts, so its Vdsat cannot make a sharp knee.
3. Resistors of R's unit between X and each output bank, with wide mirror units (PMOS 2/0.5 or
   3/0.35) so that the resistor alone sets the edge. Five to six units gave turns of +295 to
   +331 mV with the positive side's slope held near 0.36 at 0.6 V, and the wide units brought the
   lag back to 0.57 to 0.64 ns. On the negative side 6.25 kOhm with NMOS units of 1.5/0.35
   reached +0.56 at 0.6 V, but ga_r rose to -1.76 and the centre moved to 24 mV.
4. Mirror units of 0.42/0.5 with two resistor units on M8 only. The lag fell to 0.40 ns (tt),
   0.45 ns (ss) and 0.34 ns (ff), but the centre offset reached 33.4 mV at 3 sigma over ten
   samples, which misses the specification's 30 mV.

None of these reaches an outer slope of +0.5 to +1 beyond the turn. A resistor in series with the
output bank caps the slope at R over its value, and the short mirror devices in front of it leave
saturation too gradually to come close to that cap. An ideal slope of 1 beyond 0.45 V at X would
only shrink the large orbit (see "Large orbit beside the double scroll").

Gyrator loss against the res and cap corners
--------------------------------------------

With ota_a built as a replica of the diode's input stage and mirrors, and Rz of 1.5 kOhm, two
crossings of the ranges failed on the bits bench (schematic, ``signoff sim sweeps/crossings.toml
bits``):

- ss with res and cap high, 1.98 V and 125 C. X spiralled into the outer equilibrium 0.28 V above
  MID and stayed there, with one scroll change in the 64 samples. The servo ran REF 60 mV off MIDG
  before the core flipped to the other side, where it stayed again. The wake-up measure read
  13.5 us.
- ff with res and cap low, 1.62 V and -40 C. The release ran into the large orbit within 1.3 us
  (799 scroll changes, dwell_cv 0.033, outer swing 0.70 V).

REF was within 5 mV of MIDG at the let-go in both. The gyrator bench gave g_p R at 30 MHz of -0.05
and -0.33 at the two crossings, against -0.21 at tt, with beta of 20.7 and 13.3. In scratch copies
of the bits runs, Rz of 1.07 kOhm (L = 2.5) made the ss crossing chaotic and 1.93 kOhm (L = 4.5)
the ff crossing, while CL of 20 and 22 um, for beta near 17 and 14.5, left the ss crossing in one
scroll. The inductor's loss therefore set both failures. At ss and 1.98 V it was too lossy, so the
spiral around the outer equilibrium decayed, and at ff and 1.62 V too active, so the release gained
energy up to the orbit.

To first order g_p R is R gm_a gm_b (Rz - tau/CL) (see "Gyrator shunt loss over the band"). The
replica's three mirrors lagged about 1 ns, most of tau, and Rz cancelled most of it, so g_p R was
the small difference of two large terms. Rz follows the res corner and tau/CL the cap corner and
the transistors, and at the two crossings they moved against each other.

ota_a is now one ota cell, whose single mirror lags about 0.4 ns, and Rz is res_high_po with
W = 2.5 and L = 0.5 (225 Ohm at tt). Scratch copies of the gyrator bench's run folders give beta
and g_p R at 30 MHz (schematic):

=========================================  =====  ==================  ==================
corner                                     beta   g_p R, replica      g_p R, ota cell
=========================================  =====  ==================  ==================
tt                                         17.4   -0.21               -0.28
ss                                         14.8   -0.09               -0.25
ff                                         17.7   -0.23               -0.18
ss, 1.62 V, 125 C                          15.1   -0.22               -0.28
ss, 1.62 V, -40 C                          13.6   -0.21               -0.26
ff, 1.62 V, 125 C, res and cap low         16.6   -0.22               -0.28
ss, 1.98 V, 125 C, res and cap high        20.7   -0.05               -0.32
ff, 1.62 V, -40 C, res and cap low         13.5   -0.33               -0.21
=========================================  =====  ==================  ==================

The replica's column is the landed gyrator before the change, with beta within 0.4 of the ota
cell's. g_p R now moves with beta, larger in magnitude where beta is larger, which is what the
chaotic band asks for: at beta 20.7 the core was chaotic at -0.28 and -0.35 and stayed in one
scroll at -0.05, and at beta 13.3 to 13.6 it was chaotic at -0.19 to -0.26 and ran in the orbit
at -0.28 and -0.33 (scratch bits runs). Rz sits between the two lengths that failed there: 190 Ohm
(W = 3) left ss, 1.62 V and -40 C in the large orbit, and 280 Ohm (W = 2) woke up there in
2.54 us.

With 225 Ohm the bits bench is chaotic at tt, ss and ff, at the seven crossings of make
crossings, at ss with res and cap high at 1.62 V and 125 C, and at ff with res and cap low at
1.98 V and -40 C (scratch ``signoff sim``, schematic). X leaves the wake-up band on both sides
0.52 to 1.26 us after the release in those runs, the latest at ss, 1.62 V and -40 C.

The replica was built when a five-transistor ota_a's systematic offset (+3.1 mV at ss, -3.9 mV at
ff) put the ones fraction at 0.78 (see "ota_a offset over the corners"). The servo now holds the
mean of X on MIDG whatever the sum of the diode's and ota_a's offsets, so the replica is no longer
needed for the balance of the scrolls.

Beta itself still spreads from 12.0 to 20.7 over the crossings run, and most of that follows the
supply. At fixed process, passives and temperature, beta rises 24% from 1.62 to 1.98 V at ss with
res and cap high and 125 C, and 35% at ff with res and cap low and -40 C (gyrator bench, scratch
runs). The bias unit current rises 7 to 12% over that step, nearly all through the drain voltage
of the four K devices, which follows VDDA; PMOS mirror devices four times as long took off only 1%.
At a fixed VBN the OTAs' gm still rises 5.5 to 8%, 3 to 4% of it through the tails' drain voltage,
which follows MID, and 2 to 4% with ideal tails. With the bias held at its 1.62 V operating point
and the OTAs at 1.98 V, beta rose 18% and 22%. A bias and tails whose currents do not follow the
supply are not built: at 1.62 V and -40 C VBP sits 0.27 V above VSS and an OTA's tail node 0.17 to
0.19 V (0.38 V at 1.98 V and 125 C, ota bench operating point), at the edge of saturation, which
leaves no room for a cascode.

At the low end, ss with res and cap low at 1.62 V and -40 C (beta 12.0, g_p R -0.22) runs in the
large orbit from the release (742 scroll changes, dwell_cv 0.043, scratch ``signoff sim`` of the
bits bench), as it did with the replica and Rz of 1.5 kOhm (763, 0.057). Rz of 250 and 280 Ohm
left it in the orbit. This crossing stands in the pending list. Over the ten mismatch seeds of make
bits_mismatch the core is chaotic on every seed at ff, on 9 at tt and on 6 at ss, against 10, 10
and 6 with the replica, and at ss nine seeds wake up within 1.02 us where six did before.

.. image:: crossings_trace.png

The figure is drawn by ``python -m model.plots trace`` from the trace.txt of the bits runs at the
two crossings, before and after the change.
