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
Rz gm_a gm_b across C2 and cancels it. Rz is 1.5 kOhm (W = 1, L = 3.5). The gyrator bench measures
the remaining g_p R at -0.20 (tt), -0.09 (ss) and -0.22 (ff), which is still outside the loss budget
of 0.01 and stands in the pending list.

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
tried. The first two did not move the offset, and the third dropped beta to 10. ota_a is now
otasym, a replica of the diode's input stage and mirrors, so its offset follows the diode's centre
and the core asymmetry stays near zero at every corner. The ones fraction is 0.55 (tt), 0.66 (ss)
and 0.42 (ff) in the bits bench.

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
10 ns after V2 and Y, through two inverters with an L = 4 stage into 50 fF, so the gyrator has no
time to ring up.

Rz for the loss budget
----------------------

A longer Rz (2 kOhm, L = 4.5) brings g_p R to -0.01 (tt), +0.07 (ss) and -0.02 (ff) in the gyrator
bench, inside or near the 0.01 budget. With it the core stayed in one scroll at ss and changed
scroll only 28 times at tt in the bits bench. The negative g_p R left by the 1.5 kOhm Rz adds to the
diode's drive, and the core's parameters are not in the middle of the chaotic window without it.
Rz stays at 1.5 kOhm until the core's parameters are swept again with the measured losses, and the
budget stays on the pending list.

Release timing on a coarse time step
------------------------------------

The first pdctl masked the first CK edge with a 20 ns MIM delay, and with a 1 ns step ceiling HVY
fell a clock period early. The clock is now gated by a latched enable that changes only while CLK
is low, so CK has no runt pulse, and HVY and HX are set by flops on two non-overlapping phases. At
ff and 125 C the gap between the phases was 0.25 ns, and with a 1 ns step ceiling HX fell together
with HVY in the wakeup bench. The gap inverters are now L = 4 devices into 50 fF, which holds the
gap above 2 ns. The pdctl bench runs every release at a 1 ns and a 0.1 ns step ceiling and gives
the worst difference (0.13 to 0.76 ns). With a 2 ns ceiling the release still failed at ff in the
bias_start bench, so every bench that holds pdctl runs with a ceiling of 1 ns at most.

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
sets RDY on the 16th rising CLK edge, and V2, Y and X are held until then. The blocks themselves
start with the power-on latch, so the bias start-up on a ramp is unchanged. CLK must therefore run
for 8 us after power-up before the first release takes effect.

Counter keeper fight
--------------------

The first counter copied the release flops, whose keeper gates were switched by the complement of
their own phase. Each keeper then overlapped its input gate by an inverter delay, and a strong slave
keeper overwrote the master through the opening gate, so the count stuck at 01111111. The keepers
now close on the opposite phase, and the non-overlap gap separates them from the input gates.

Slow mid-rail settling
----------------------

The first mid-rail buffer took 473 ns (tt) and 762 ns (ss) to bring MID within 2%. A start-up boost
that charges MID until the follower takes over brought this to 80 ns (tt), 103 ns (ss) and 108 ns
(ff) in the midbuf bench.

Scroll occupancy bias
---------------------

In the bits bench of the sign-off run X spends more time above MID than below at every corner:
0.53 (tt), 0.63 (ss) and 0.59 (ff) of the 32 us, with the ones fraction over 64 samples scattering
by about 0.06 around that. Runs of the core alone, with an ideal MID and no comparator, give 0.51 (tt), 0.49 (ff) and
0.57 (ss), each within about 0.02 from run to run. At tt the bias comes back with the real MID and
the comparator together, most likely the comparator's kickback into the buffer's output impedance,
since MID follows X by about 4 mV. At ss it lies in the core itself. The cause at ff is not found.

Two changes were tried in scratch runs and not kept:

- The diode's saturated output current is 3 to 4% (tt) and 6 to 8% (ss) larger on the positive
  side, in part because M8 works at the low X with a high Vgs in 0.42 um units. Widening M7 and M8
  to 2 um in the diode and otasym cut the mismatch to 0.7% at tt, but the occupancy moved to 0.54
  (tt) and 0.60 (ss), and ota_a's offset moved by 1.7 mV.
- A 3.2 pF MIM capacitor from MID to VSS halved the ripple on MID and moved the occupancy to 0.53
  (tt) and 0.56 (ff).

Earlier sign-off runs of slightly different netlists gave ones fractions from 0.52 to 0.72 at ff.
The present one gives 0.703 at ff, just above the limit, and the row stays on the pending list with
that figure until the asymmetry is found.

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
edge, so the release comes 0.25 to 0.75 us after PD_N, which is still later than MID settles
(0.2 us at tt in the midbuf bench).

