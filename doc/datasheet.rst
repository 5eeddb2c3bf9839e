HESCRO datasheet
================

HESCRO is a chaotic entropy source for SKY130. A Chua oscillator runs around a buffered mid-rail
MID, and a StrongARM comparator samples its small-capacitor node X against MID on every rising
edge of CLK into one raw bit on RAW. The core's every transconductance is set by one constant-gm
bias whose resistor Rb is the same res_high_po unit as the coupling resistor R, so the shape of the
attractor follows the ratio R/Rb rather than the corner.

The Chua diode's reference input is not MID but REF, which a slow servo moves until the mean of X
sits on the mid-rail. The scroll occupancy, and so the ones fraction, then no longer follows the
random offsets of the diode and of the inductor's transconductor.

Unless a figure says otherwise, it comes from ngspice runs of the schematic netlists. The
nonlinear-resistor core (nrcore: the bias, the Chua diode and R) is drawn, and its own figures are
taken from its extracted netlist. With nrcore's extracted netlist in place of its schematic, the
core is not chaotic at tt, ss or ff: it stays in one scroll for microseconds at a time. The chaos of
the drawn macro is unmet at every corner, its wake-up is met at tt and ff for the drawn bench's one
release, and unmet at ss and, at tt, for some other releases and mismatch samples. The macro's
figures come from nrcore's schematic (see the first of the known limitations). A SystemVerilog
health test watches RAW and gates VALID. In the macro's benches ngspice runs it through d_cosim and
Icarus Verilog.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - logic supply, 1.62 to 1.98 V, equal to VDDA in every bench
   * - VSS
     - ground
     - common ground
   * - CLK
     - input
     - 2 MHz sample clock; the comparator decides on the rising edge
   * - PD_N
     - input
     - power-down, active low
   * - RAW
     - output
     - raw bit, one a clock, held by an SR latch, also through power-down
   * - HEALTH_FAIL
     - output
     - a health test has failed since reset, VDDD level
   * - VALID
     - output
     - the start-up window passed and no test has failed, VDDD level

Operation
---------

With PD_N low every bias is off, the clock is stopped inside clkbuf, MID is pulled to VSS, and V2
and Y are switched to MID. X follows V2 through R. No current flows through R or the mid-rail
divider.

When PD_N rises, the bias and the mid-rail buffer start at once. With the whole macro on it, MID is
within 2% of its final value 0.27 us (tt), 0.30 us (ss) and 0.21 to 0.33 us (ff) after the release.
V2 and Y stay on MID until HVY falls on the first falling CK edge after a rising one, and X is let
go 6 to 9 ns later, 0.30 to 0.80 us after the release depending on the phase of CLK (make phases).
Until then the Chua diode is switched off and a bias current into R holds X 22 to 56 mV above MID.
At the shortest hold the let-go can come before MID has settled, which the servo allows for (see
below). After the let-go the core grows out of the unstable origin into both scrolls. X has passed
MID +- 0.15 V on both sides 0.41 to 0.97 us after the release over the six phases at tt, ss and ff
(make phases), and 0.89 to 0.97 us after the release at the longest hold in the wakeup bench of
the clean-clone run, within the 2 us of the specification; at ss some releases near the shortest
hold miss it (Known limitations).

After power-up the release also waits for RDY, which a counter in pdctl sets on the 16th falling CLK
edge after the power-on latch lets go. CLK must therefore run for 8 us after the supplies are up
before a release of PD_N takes effect. The blocks start with the power-on latch, so on a slow supply
ramp with PD_N high the bias is already up when the ramp ends. The count starts when the power-on
latch lets go, between 0.9 and 1.3 V, so the core is released 0.5 to 7 us after the end of a 10 us
ramp (bias_start bench). A ramp much slower than that can still end after the release. Hold PD_N low
until VDDA and VDDD are within 1.62 to 1.98 V. With PD_N tied high, a ramp slower than the ramp
bench's 10 us can let the core go while the supply still rises, and the core can then end in the
large periodic orbit, which the health test fails.

.. image:: wakeup.png

The comparator samples X against MID on the rising edge of CK, and the SR latch holds the decision
on RAW until the next edge, and through power-down. The ones fraction follows the core's
asymmetry, not the comparator's offset. Over 64 samples it scatters as 64 independent fair bits
would: in scratch bits runs of 100 to 250 us at ss (schematic), X lay above MID at a share of the
samples outside 0.30 to 0.70 in 0.14% of the 64-sample windows, taken at every start and at sample
phases 10 ns apart, against 0.16% for fair bits, and the CLK phases of the scroll changes were
uniform (design notes, "Ones fraction against the CLK phase at ss").

While X is held, REF is switched to MIDG, the filtered mid-rail that the gyrator also takes as its
reference, so every let-go starts with the diode centred on the inductor's reference. After the
let-go the servo low-passes X (450 kOhm and 1 pF) and integrates its difference from MIDG with a
10 nA transconductor into 1.6 pF, at most 6 mV/us. Both capacitors return to MIDG, not VSS, so REF
and the filtered X move with MIDG at once when MID ends its settling after an early let-go or
follows the supply, and only the offset of X's mean moves REF. Released at six phases over the CLK
period, the core is chaotic at tt, ss and ff, with REF within 3.2 mV of MIDG 300 ns after the
let-go (make phases). It stays chaotic while both supplies move 0.1 V into the range and back with
1 us edges (supply bench). Over the 64 samples of the bits bench REF moves
by a few millivolts at a typical die and by up to about 16 mV across the chaotic mismatch samples (bits_mismatch
record). The servo corrects an offset only while the core is chaotic. A die whose combined diode and
inductor offset exceeds about 17 mV falls into the periodic orbit, and a core held in one scroll
turns into a slow swing between the scrolls. In both cases the servo can run REF to the end of its
range, where the REF window comparator (refwatch) raises the health test's REF alarm. Where REF
stays inside the window, the health test's lag test fails the periodic orbit.

.. image:: x_v2_tt.png

Health test
-----------

The health test (rtl/health.sv) is synthesisable SystemVerilog in the VDDD domain, clocked by CLK.
RAW, pdctl's let-go of X (HXB) and the REF window's output reach it through three level shifters
(lvlshift). It registers RAW on the falling edge of CLK, half a period after the comparator has
decided, and runs the two continuous tests of NIST SP 800-90B, Section 4.4, with the cutoffs of the
specification. A third test fails when the REF window's output has been high for 16 samples in a
row. It catches a core that the servo has lost, whose raw bits can pass the other two. A fourth,
the lag test, catches a core in a periodic orbit whose raw bits are close to a square wave,
whatever REF does: in each window of 1024 samples it counts, for every lag from 1 to 16, the samples
from the window's 16th on that equal the sample that many before (design notes, "Periodic orbit
passed the health test"). Note that a pattern of period 17 or 33 that is not a square wave passes
the lag test, as it passes the other three.

.. list-table::
   :header-rows: 1

   * - Test
     - Cutoff
     - Fails when
   * - repetition count
     - 41
     - 41 equal bits in a row
   * - adaptive proportion
     - 796 in a window of 1024
     - 796 bits of a window equal the window's first bit
   * - REF alarm
     - 16
     - REF more than 34 to 51 mV from MIDG for 16 samples in a row
   * - lag
     - 788 of 1008, lags 1 to 16
     - 788 samples of a window equal the sample the same lag before

The cutoff of 796 is the specification's. For bits of 0.5 bit per sample it gives a false-alarm
probability of about 2.4e-7 (2^-22) in each window. The formula of NIST SP 800-90B, Section 4.4.2,
gives 793 at 2^-20.

Reset is held while PD_N is low or X is held by pdctl, and is released through a two-flop
synchroniser on the falling edge of CLK. pdctl holds X from power-on until its release sequence
ends, so a supply ramp with PD_N high also starts the test over. After reset the test runs a
start-up window of 1024 samples. VALID asserts on the falling edge that registers the 1024th
sample if no test has failed, about 513 us after the let-go. A failure sets HEALTH_FAIL and clears
VALID on the edge that registers the failing sample, and both hold until PD_N falls or pdctl holds X
again.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Content
   * - run_sync
     - 2
     - reset synchroniser
   * - last_bit, repeat_count
     - 1, 6
     - previous sample and the length of its run
   * - reference_bit, window_index, match_count
     - 1, 10, 11
     - first bit of the window, position in the window, samples equal to the first
   * - samples_seen
     - 10
     - samples since reset, up to the end of the start-up window
   * - alarm_sync, alarm_count
     - 2, 5
     - synchroniser of the REF alarm, which is asynchronous to CLK, and its samples high in a row
   * - history, lag_count
     - 16, 16 x 10
     - the last 16 samples, and the matches of the window at each lag
   * - valid, health_fail
     - 1, 1
     - the outputs, registered

The stock OpenROAD flow on sky130hd (flow/run.py) places 1461 cells, 285 of them taps, with
12194 um2 of cells in a core of 22296 um2 inside a 160 um by 160 um die, with 0 routing violations
and 142.1 ns of setup and 0.103 ns of hold slack over the slow and fast corners with a 5% derate
(flow bench, in the clean-clone .ci/run). The testbench (tb/health_tb.sv) drives it with
20000 raw bits of the model, and with stuck, biased, periodic and cutoff-edge streams, and the reset test
(tb/reset_tb.sv) checks that no output is unknown from power-up.

Model of the core
-----------------

The model (model/core.py) integrates the three normalized Chua equations with a fourth state for
the lag of the diode's mirrors, the servo on REF, the comparator's offset and the 2 MHz sampling.
The model bench fits every parameter from its own block runs at the corner it runs at: the diode's
I-V from rail to rail, one pole and a capacitor at X from an AC run of every block on X, the
gyrator's inductance and losses, the transfer curves of ota_a and ota_b, and the comparator's
offset from a slow ramp. It then compares the spectral centroid of X with a 64-sample run of the
transistor macro and draws a million raw bits.

.. list-table::
   :header-rows: 1

   * - Fitted parameter
     - tt
     - ss
     - ff
   * - alpha
     - 12.95
     - 13.63
     - 12.39
   * - beta
     - 17.39
     - 14.75
     - 17.67
   * - gamma
     - 0.051
     - 0.048
     - 0.057
   * - g_p R at the spiral's frequency
     - -0.331
     - -0.205
     - -0.411
   * - Ga R
     - -1.606
     - -1.429
     - -1.688
   * - C1 with the devices at X (pF)
     - 0.249
     - 0.265
     - 0.230
   * - inductance L (uH)
     - 4.68
     - 7.47
     - 3.36

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - centroid of X, model against transistors (%)
     - at most 15 at tt
     - 0.4
     - 6.8
     - 3.7
   * - centroid of X, model and transistors (MHz)
     -
     - 10.46, 10.42
     - 7.35, 6.88
     - 14.26, 13.75
   * - largest Lyapunov exponent, Rosenstein, a lower bound (1/us)
     - at least 0.01, stretch
     - 21.2
     - 16.7
     - 28.5
   * - 0-1 test K, a million samples
     - at least 0.9, stretch
     - 0.999
     - 0.999
     - 0.998
   * - min-entropy per raw bit, most common value with its 99% bound
     - at least 0.9, stretch
     - 0.974
     - 0.938
     - 0.995
   * - lag test's largest count in a window, a million model bits (own row lag_quiet)
     - at most 740
     - 575
     - 569
     - 564
   * - ones fraction, a million model bits
     -
     - 0.492
     - 0.479
     - 0.500
   * - time for a million samples (s)
     -
     - 25
     - 31
     - 21

These figures come from the model bench on the schematic in the whole ``signoff run
signoff/hescro.toml`` of a clean-clone .ci/run. The transistors' centroid comes from a 64-sample
run and moves by a few percent between runs. The min-entropy is taken as NIST SP 800-90B, Section 6.3.1, gives it.
The Lyapunov exponent is fitted to the first ten steps of Rosenstein's divergence curve, sampled
ten times a mean period, and you should read it as a lower bound. Run in the same way on the Lorenz
and Roessler flows, it reads 11% and 15% below their known exponents (tests/test_estimators.py).
At tt the model's ones fraction moves from 0.503 to 0.482 as the comparator's offset goes from -15
to +15 mV, and from 0.502 to 0.481 as ota_a's offset moves by -5 and +5 mV.

.. image:: model_tt.png

REF window comparator
---------------------

refwatch (xschem/refwatch.sch) compares the servo's REF with MIDG inside the core, and its output
reaches the health test as the REF alarm. Each side is an lvt pair in weak inversion with its widths in the
ratio 2.68, so its threshold follows n kT/q and lies between 34 and 51 mV over the corners and the
supply and temperature range. A second stage and two NOR gates give a full-swing OUT in the VDDA
domain, which a third level shifter (lvlshift) takes to the health test. While a side is
tripped it drops one of the eight output units of its mirror, which gives 8 to 13 mV of hysteresis
and one clean edge for a slowly moving REF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSS
     - supply
     - analog supply and ground
   * - PD, PDB
     - input
     - power-down and its complement, VDDA level
   * - VBN
     - input
     - gate voltage of the bias unit (W/L 8/1), parked at VSS in power-down
   * - REF, MIDG
     - input
     - the servo's reference and the filtered mid-rail, gates only
   * - OUT
     - output
     - high while REF - MIDG lies outside the window, held low in power-down

The cell draws 0.16 to 0.37 uA from VDDA while running and below 1 nA in power-down, and it adds
about 45 fF to REF and to MIDG. Its figures are in the block table under Results.

Layout
------

nrcore is drawn by layout/nrcore.tcl with the kit's Magic device generators. The diode pair and its
tail, and the bias pair, sit in common-centroid rows with dummies at both ends. The 5-to-9 and
5-to-5 mirrors are common-centroid rows with a middle dummy where the unit counts are odd. The diode
pair lies between the two PMOS mirror rows, the NMOS mirror row lies next to the PMOS mirror that
drives it, and the hold switch of each mirror node sits at the end of its mirror's row, so that the
wiring on the mirror nodes, which adds to the diode's lag, stays short. R's four res_high_po
segments alternate with Rb's four, with a dummy segment at each end. Each row has its own guard
ring, and every port is labelled on metal3. The block is 58.5 um by 111.9 um (6542 um2) and passes
the kit's KLayout and Magic DRC decks and LVS in ``signoff run signoff/nrcore.toml``.

.. image:: nrcore_layout.png

Results
-------

The rows of the specification, with their figures at each corner, are in the results table of the
README. The block benches give the figures below on the schematic, from ``signoff sim`` of each
bench at each corner (the strongarm and pdctl figures from the final versions of those benches).
The midbuf, refwatch, supply and orbit figures come from the same whole ``signoff run
signoff/hescro.toml`` as the README's table, and the rows marked make phases from the phases
record. The budget column is the plan's aim for the block, which is not a limit of the
specification. Figures outside their budget stand in the pending list.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Budget
     - tt
     - ss
     - ff
   * - bias unit current (uA)
     - bias
     -
     - 12.9
     - 8.7
     - 19.6
   * - c = gm Rb
     - bias
     - within 4% of tt
     - 0.965
     - 0.923
     - 0.978
   * - ota gm (uS)
     - ota
     -
     - 182
     - 150
     - 208
   * - ota input range, gm within 10% (mV)
     - ota
     - +-150
     - +-50
     - +-34
     - +-74
   * - ota output conductance (uS)
     - ota
     -
     - 3.2
     - 2.6
     - 4.1
   * - ota offset (mV)
     - ota
     -
     - 0.33
     - 3.31
     - -3.28
   * - inductance L (uH)
     - gyrator
     -
     - 4.7
     - 7.5
     - 3.4
   * - beta
     - gyrator
     - near 16 to 17
     - 17.4
     - 14.8
     - 17.7
   * - gamma
     - gyrator
     - at most 0.02
     - 0.051
     - 0.048
     - 0.057
   * - g_p R at 30 MHz
     - gyrator
     - at most 0.01
     - -0.28
     - -0.25
     - -0.18
   * - g_p R at 20 MHz
     - gyrator
     - at most 0.01
     - 0.00
     - -0.13
     - +0.33
   * - g_p R at 45 MHz
     - gyrator
     - at most 0.01
     - -0.41
     - -0.30
     - -0.44
   * - MID against VDDA/2 (mV)
     - midbuf
     - +-60
     - 19
     - 29
     - -22
   * - MID within 2% after release (ns)
     - midbuf
     -
     - 304
     - 286
     - 227
   * - MID within 2% after release, whole macro, six CLK phases (ns)
     - shorthold (make phases)
     -
     - 271
     - 301
     - 206 to 334
   * - release to the let-go of X, six CLK phases (ns)
     - shorthold (make phases)
     -
     - 302 to 782
     - 319 to 799
     - 295 to 775
   * - REF - MIDG 300 ns after the let-go, six CLK phases (mV)
     - shorthold (make phases)
     -
     - -1.2 to +2.0
     - 0.0 to +0.9
     - -1.9 to +3.2
   * - REF - MIDG through a 0.1 V step of both supplies, largest (mV)
     - supply
     -
     - 7.2
     - 7.2
     - 8.0
   * - buffer phase margin, run and hold (deg)
     - midbuf
     - at least 55
     - 83, 73
     - 82, 84
     - 84, 71
   * - buffer supply current (uA)
     - midbuf
     - 70
     - 55
     - 41
     - 76
   * - comparator systematic offset, 1.5 mV steps (mV)
     - strongarm
     -
     - 0.75
     - 0.75
     - 2.25
   * - comparator random offset, sigma of 30 samples (mV)
     - strongarm (make comparator_mismatch)
     - at most 5
     - 5.66
     -
     -
   * - comparator kickback on X (mV)
     - strongarm
     - below 10
     - 7.1
     - 5.9
     - 8.1
   * - comparator kick on MID (mV)
     - strongarm
     -
     - 1.16
     - 0.76
     - 1.51
   * - comparator decision time (ns)
     - strongarm
     - 5
     - 2.4
     - 4.4
     - 1.9
   * - release to HVY falling, over four CLK phases (ns)
     - pdctl
     -
     - 408 to 774
     - 425 to 790
     - 401 to 768
   * - HX falling after HVY (ns)
     - pdctl
     - 5 to 10
     - 7.2
     - 8.3
     - 6.4
   * - release times at 5 ns against 0.1 ns step ceiling (ns)
     - pdctl
     -
     - 1.11
     - 3.24
     - 1.88
   * - power-on count, end of a 0.2 us supply ramp to RDY (us)
     - pdctl
     -
     - 7.85
     - 7.87
     - 7.85
   * - pdctl supply current, power-down with CLK running (nA)
     - pdctl
     -
     - 0.46
     - 0.34
     - 5.5
   * - REF window thresholds, OUT rising (mV)
     - refwatch
     - +-30 to +-55
     - +40.1, -40.2
     - +33.9, -33.9
     - +50.7, -50.8
   * - REF window hysteresis (mV)
     - refwatch
     -
     - 9.8
     - 9.5
     - 11.0
   * - REF window threshold, sigma of 30 samples (mV)
     - refwatch (make refwatch_mismatch)
     - at most 4
     - 3.10
     -
     -
   * - REF window load on REF and on MIDG (fF)
     - refwatch
     - at most 50
     - 43.4
     - 45.4
     - 41.7
   * - REF window supply current, running (uA)
     - refwatch
     - at most 1
     - 0.241
     - 0.156
     - 0.372
   * - REF window supply current, power-down (nA)
     - refwatch
     - at most 10
     - 0.089
     - 0.078
     - 0.469
   * - diode outer slope times R at +0.6 V off MID
     - diode_iv
     - 
     - +0.35
     - +0.38
     - +0.34
   * - diode outer slope times R at -0.6 V off MID
     - diode_iv
     - 
     - +0.13
     - +0.12
     - +0.27
   * - outer slope passes +0.1, positive side (mV)
     - diode_iv
     - 
     - +430
     - +451
     - +408
   * - outer slope passes +0.1, negative side (mV)
     - diode_iv
     - 
     - -580
     - -592
     - -488
   * - diode lag behind X (ns)
     - xcap
     - 
     - 0.98
     - 1.05
     - 0.88
   * - capacitance at X, C1 and devices (fF)
     - xcap
     - 
     - 254
     - 272
     - 239
   * - C1 alone (fF)
     - xcap
     - 
     - 150
     - 171
     - 131
   * - Ga times the lag (fF)
     - xcap
     - 
     - 306
     - 265
     - 318
   * - MIM's share of C1, devices and lag
     - xcap
     - 
     - 0.27
     - 0.32
     - 0.23
   * - servo slew of REF, X 200 mV above MIDG (mV/us)
     - servo
     - 
     - 7.5
     - 4.5
     - 12.5
   * - servo slew of REF, X 200 mV below MIDG (mV/us)
     - servo
     - 
     - -6.9
     - -4.0
     - -11.6
   * - servo rate, X 20 mV off MIDG (mV/us)
     - servo
     - 
     - +1.9 / -1.9
     - +0.8 / -1.7
     - +3.4 / -1.8
   * - servo settling to 90% of its slew (us)
     - servo
     - 
     - 0.69
     - 0.71
     - 0.69
   * - servo input offset, where the loop holds the mean of X (mV)
     - servo
     - 
     - 0.08
     - 7.0
     - -6.0
   * - return from the large orbit within 20 us (own row orbit_return)
     - orbit
     - at most 10 us
     - never
     - never
     - never
   * - outer swing on the large orbit (V)
     - orbit
     - 
     - 0.73
     - 0.71
     - 0.71


Known limitations
-----------------

- With nrcore's extracted netlist in place of its schematic, the core is not chaotic at tt, ss or
  ff: it stays in one scroll for microseconds at a time. The chaos of the drawn macro is unmet at
  every corner, and the macro's figures come from nrcore's schematic. nrcore's own figures (ga_r,
  centre offset, area) come from its extracted netlist. The drawn macro's wake-up, from
  ``signoff run signoff/drawn.toml`` (nrcore extracted, capacitance only, the other blocks
  schematic), is 1.30 us at tt and 0.93 us at ff, and 7.93 us at ss, against the specification's
  2 us. At ff it holds at the typical draw only: in scratch runs over eight mismatch seeds three
  miss 2 us, and at ff with 1.62 V it takes 3.87 us (-40 C, res and cap low) and 6.93 us (125 C),
  since the drawn core wakes up from an orbit in one scroll. At tt some other releases miss 2 us
  too, among them a release after a run and a 2 us power-down, and so do mismatch samples. The
  figures of those scratch runs stand in the design notes ("Wiring on the diode's mirror nodes").
  The drawn diode lags 1.37 to 1.67 ns against 0.88 to 1.05 ns on the schematic, from the wiring on
  its mirror nodes, which leaves about 40% more capacitance at X (scratch runs of the xcap bench).
- The seven crossings of the ranges in the crossings record (make crossings, schematic) are
  chaotic in the bits, shorthold and supply benches. In scratch ``signoff sim`` runs the bits
  bench is also chaotic at ss with res and cap high at 1.62 V, 125 C and at 1.98 V, -40 C, at ss
  with res and cap low at 1.98 V and 125 C, at ff with res and cap low at 1.98 V and -40 C, and at
  ff with res and cap high at 1.62 V and -40 C. At ss with res and cap low, 1.62 V and -40 C the
  release ends in the large orbit, where beta is lowest (12.0). Other crossings of the ranges were
  not run.
- A step of both supplies across the whole range (1.98 to 1.62 V and back) with 10 ns edges throws
  the core into the large orbit. MID moves by 0.2 V within the edge, while C1, C2 and CL hold the
  tank against VSS. The same step with 100 ns edges, and a 0.1 V step with 10 ns edges, leave the
  core chaotic (scratch runs of the supply bench at tt, schematic). REF stays within 12 mV of MIDG,
  so the REF alarm does not fire. The lag test is meant to fail the orbit, which was not run for
  this case.
- The large periodic orbit around both scrolls is an attractor of the core beside the double
  scroll. A core started on it never comes back (orbit bench, 20 us at tt, ss and ff, schematic),
  and the own row orbit_return stands in the pending list. Which attractor the release reaches
  depends on the die's offsets: of offsets planted in series with the diode's reference at tt and
  ss (scratch runs of the bits bench, schematic) only +30 mV is captured by the servo, while -45,
  -30 and +45 mV end in the orbit. The REF alarm raises HEALTH_FAIL within the 64 samples where
  the orbit drives REF out of its window (+45 mV at tt and ss, -30 and -45 mV at ss). Elsewhere
  the lag test fails the orbit: in a 540 us scratch run of the bits bench at tt with -30 mV planted
  (schematic, the health test in d_cosim), 982 of the first 1024 raw bits equalled the sample 15
  before, against the cutoff of 788, so such a die never asserts VALID.
- Over ten mismatch seeds (make bits_mismatch, schematic) the core is chaotic on every seed at ff,
  on 9 at tt and on 6 at ss, where the other seeds end in the large orbit, with every ones
  fraction within 0.36 to 0.67. At ss seed 1 never leaves the band on both sides within the wakeup
  bench, and the other nine pass it in 0.94 to 1.02 us, among them seeds 2, 3 and 8, which run in
  the orbit in the bits bench.
- The diode's outer slope times R is +0.34 to +0.38 beyond +0.41 to +0.45 V from MID, and +0.12
  to +0.27 beyond -0.49 to -0.59 V (diode_iv, schematic). The MIM is 0.23 to 0.32 of the
  capacitance at X once the diode's lag is counted (xcap, schematic).
- The comparator's random offset is sigma 5.66 mV over 30 samples, above the 5 mV budget. It moves
  the ones fraction little.
- Three block budgets of the plan are missed, each after three recorded attempts (design notes):
  the gyrator's losses (gamma 0.048 to 0.057 against 0.02, and g_p R -0.18 to -0.28 at 30 MHz
  against +-0.01, an active inductor that the core's drive needs: passive gyrators left the macro
  without wake-up at tt and ff), the bias's c at ss (4.4% below
  typical against 4%), and ota_a's input range (+-34 to +-74 mV against +-150 mV). The macro
  meets its rows with them, and the model is fitted with the measured losses.
- After each release the REF window's output is high for 0.43 to 1.09 us (bits bench in the
  clean-clone run, schematic) while its first stage recovers from MIDG's rise. The health test needs 16 samples in a row, so it ignores this.
- The comparator's latch keeps the last raw bit through power-down, and with RAW low its output
  PMOS leaks. At ff the macro then draws 0.933 uA in power-down, against 0.729 uA after power-up
  and 0.728 uA after a run that ends with RAW high (pd bench at ff, schematic), within the 1 uA of
  the specification.
- At ss some releases near the shortest hold miss the 2 us of the specification. The wake-up there
  depends on where in the CLK period PD_N rises more than the shorthold bench's one release shows.
  Released at 10.2398, 10.2399, 10.24, 10.2401, 10.2402, 10.2403, 10.2404, 10.2406, 10.2408 and
  10.241 us, 10.2 to 9.0 ns before the rising CLK edge at 10.25 us, in scratch runs of the shorthold
  bench (schematic), the core passed the band on both sides 0.85, 1.94, 0.71, 1.33, 1.44, 0.92,
  3.17, 1.07, 0.85 and 1.02 us after the release. In the slow runs X crosses MID from the let-go,
  but its negative peaks stay inside the band (design notes, "Comparator latch leakage
  after a run").
