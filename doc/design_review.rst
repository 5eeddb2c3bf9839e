Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan,
and a second set of cases came later from a reading of the plan alone. Each case is kept here with
its severity, the fix and the run or test that covers it. Severity is high where a row or the
function is lost at some corner, medium where a budget is lost, and low otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1, L1
     - Parking V2 and Y at VSS starts the core inside the basin of a stable periodic orbit around
       both scrolls, which passes wake-up, ones fraction and scroll count.
     - high
     - In power-down V2 and Y are switched to MID, which is pulled to VSS, and X follows V2
       through R. On release V2 and Y stay on MID until HVY falls on the first falling CK edge
       after a rising one, 0.30 to 0.80 us later, while MID settles within 2% in 0.27 to 0.34 us.
       Until then the diode is off and a bias current into R holds X 22 to 56 mV above MID. X is
       let go about 6 ns after V2 and Y (park, pdctl, nrcore).
     - bits (dwell_cv) and wakeup at every corner
   * - O2
     - OTA output conductance at g_o R of 0.03 on both OTAs leaves the core in one scroll.
     - high
     - Loss budget gamma at most 0.02 and g_p R at most 0.01, measured at V2 by the gyrator bench.
       The OTAs' mirror lag turned g_p R negative, which was cancelled by Rz in series with CL.
     - gyrator, bits
   * - O3
     - The inductor current peaks near 105 uA, beyond a 90 uA ota_b tail.
     - high
     - ota_b is six ota cells in parallel (about 200 uA of tail at 17 uA a unit).
     - ota, gyrator, bits
   * - O4
     - Ga R moves with c and beta with c squared, so corners change the attractor.
     - high
     - Every pair runs at the bias unit's density, so gm tracks 1/Rb, and R and Rb share one
       res_high_po segment. The bias bench gives c of 0.965 (tt), 0.923 (ss) and 0.978 (ff), so
       ss is 4.4% low, just outside the 4% aim, and the bits bench still shows chaos there.
     - bias (c), diode_iv, bits at every corner
   * - L2
     - No row told the periodic orbit from the double scroll, and MID rising past a parked X
       counted as a low-side exit.
     - high
     - dwell_cv of at least 0.3 at every corner. Band exits count only once MID is within 2% of its
       final value.
     - bits (dwell_cv), wakeup; tests/test_measure.py
   * - L3
     - beta = 14 sits at the lower edge of the chaotic window.
     - high
     - Transient runs of the core at tt put the edge of the window near beta 13 (CL 27.5 um gave one
       scroll), so CL was reduced to put beta near 20.
     - gyrator, bits at every corner
   * - L4
     - The ones fraction follows core asymmetry steeply (0.33 at 4.8 mV).
     - high
     - Diode mirrors of repeated unit devices whose input nodes sit near MID, as X does, and
       ota_a built as a replica of the diode's input stage (otasym), so that the two systematic
       offsets cancel in the core asymmetry at every corner. Since the sixth review the servo
       takes out both, and ota_a is a five-transistor cell.
     - diode_iv, bits at every corner
   * - B1
     - A plain flipped voltage follower fed VDDA/2 lands a Vgs low.
     - medium
     - Folded PMOS-input follower with a replica tap in the divider.
     - midbuf (mid_err_mv)
   * - B2
     - X parked at VDDA with V2 at VSS puts the supply across R.
     - high
     - X, V2 and Y are parked at MID, which goes to VSS.
     - pd
   * - B3
     - Diode and ota_a offsets add and move the saddle.
     - high
     - Taken into L4's budget.
     - diode_iv mismatch run
   * - B4
     - A fixed Ga R band eases the relative 25% when typical lands elsewhere.
     - medium
     - Rows ga_r and ga_r_typical.
     - diode_iv
   * - B5
     - Unit-density OTAs give the wrong beta.
     - medium
     - beta is measured by the gyrator bench, and CL is set from that.
     - gyrator

Second review
-------------

These cases came from a reading of the plan alone. Each was run on the shortest bench that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supplies ramp up with PD_N high. Nothing resets the health test, and the core is never
       parked, so it may start while MID ramps and fall into the periodic orbit.
     - high
     - The ramp bench showed the case at tt: the power-on latch let go at 1.17 V and the core
       locked into the periodic orbit (dwell_cv 0.06). pdctl now holds V2, Y and X until a
       power-on count of 16 CLK edges after the power-on latch, so the release comes after a
       10 us ramp has ended. The health test is not built yet, and its reset must also come from
       this power-on state, so that part stays on the pending list.
     - ramp bench (own row ramp_chaos), bias_start ramp case (t_hvy_ramp_us)
   * - 2
     - A lag td around the gyrator adds -td/L across C2, and lag in the diode adds to C1. The
       equations and sweeps of the plan hold neither.
     - high
     - Rz in series with CL cancels the gyrator's lag, measured as g_p R by the gyrator bench at
       every corner. The diode's lag is part of the C1 choice, and the core is judged by the bits
       bench on transistors. The remaining g_p R (-0.09 to -0.22) misses the 0.01 budget and is
       pending, because an Rz that meets it left the core in one scroll at ss. The model is not
       built yet, so neither lag is in it.
     - gyrator, bits at every corner
   * - 3
     - The mid-rail buffer's phase margin is checked only with gates as its load, while during
       the hold it also drives C2 and CL through the park switches.
     - high
     - The midbuf bench opens the loop in the run state and in the hold state, with V2 and Y on
       MID through the real park switches, and reports the worse margin as pm_deg.
     - midbuf (pm_run_deg, pm_hold_deg, pm_deg)

Third review
------------

A review of the landed macro read its netlists, benches and waveforms and filed seven repairs.
The servo that answers the third went through its own review by a reader who had only the
specification, the plan and the change, and whose cases follow the repairs. Figures are from
``signoff sim`` runs of the schematic macro unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - X spent 0.53 (tt), 0.63 (ss) and 0.59 (ff) of the bits run above MID, and the ones fraction
       was 0.703 at ff.
     - high
     - Any DC asymmetry between the diode centre and the inductor's reference tilts the attractor,
       so the cause is removed where it acts: the servo moves the diode's reference until the mean
       of X sits on MIDG (design notes, "Scroll occupancy against core offsets"). Time above MID
       is 0.485 (tt), 0.544 (ss) and 0.484 (ff), and the ones fraction 0.500, 0.531 and 0.406, in
       the clean-clone sign-off run (schematic).
     - bits (own row scroll_balance, 0.45 to 0.55, and ones_fraction) at every corner
   * - 2
     - The outer swing is 0.19 V at ss against the 0.15 V band edge.
     - medium
     - The swing is printed at every corner: 0.293 V (tt), 0.193 V (ss) and 0.428 V (ff) in the
       clean-clone sign-off run (schematic). It
       follows the diode pair's knee, which is near weak inversion and so falls with temperature.
       Not changed. The own row outer_swing holds at least 0.17 V at every corner.
     - bits (own row outer_swing), bits_mismatch record
   * - 3
     - Five mismatch samples gave ones fractions of 0.83, 0.08, 0.47, 0.48 and 0.23.
     - high
     - The servo (servo cell, REF on the diode's reference input). Its review is below as S1 to
       S7. The make target bits_mismatch runs ten fixed seeds at tt and writes
       doc/bits_mismatch.rst.
     - bits_mismatch
   * - 4
     - The core's parameters were chosen without the gyrator's losses.
     - high
     - model/window.py sweeps alpha and beta of the normalized core with the diode's measured I-V
       and the gyrator's measured beta, gamma and g_p R at each corner (make window,
       doc/window.png). The chaotic band runs diagonally, near alpha = 0.6 beta, and the
       present point (alpha 10.7 from an estimated 0.3 pF at X) lies on its high-alpha edge at
       every corner, outside it at ss. The model has no diode lag yet, which lowers the
       transistor core's effective alpha, and the transistor macro is chaotic at all three
       corners, so Rz, CL and C1 were not moved on the model's word. Transistor sweeps of C1 and
       CL are in the design notes ("Extracted core in the macro"). The loss budget stays open
       with its attempts in the pending list.
     - window, gyrator, bits
   * - 5
     - The comparator kicks X by 9.1 to 10.4 mV and MID by 14 to 20 mV at every CLK edge.
     - medium
     - The comparator takes MID through its own 20 kOhm and 1 pF filter (MIDF), resets slowly
       through CKP, and its dummies follow the pair's discharge. The strongarm bench gives 5.8 to
       8.1 mV on X and 0.7 to 1.4 mV on MID at tt, ss, ff and the five crossings. Its random offset
       is sigma 5.66 mV over 30 samples (make comparator_mismatch), above the 5 mV budget, and
       stays pending with three recorded attempts.
     - strongarm (kickback_mv, kick_mid_mv), bits
   * - 6
     - The release sequence fails at ff with a 2 ns step ceiling.
     - medium
     - Long-L keepers, 24 to 45 ns phase gaps, the power-on count on falling CLK edges and an RC
       ladder for HVY and HX (design notes). The pdctl bench runs every release at 0.1, 1, 2 and
       5 ns ceilings, prints the difference of each release time against the 0.1 ns run (at most
       3.24 ns) and counts wrong releases (release_errors 0 at every corner and crossing).
     - pdctl
   * - 7
     - Leaf schematics typed out by a script would need the script beside them.
     - low
     - pdctl.sch is now typed out by xschem/pdctl.py, committed beside it, and its title says so.
       The other landed leaf schematics have no such script in the repository and stay as they
       are. In the new servo cell the sixteen RF segment entries and the symbol's pin list were
       typed once by a throwaway snippet that is not kept. Both files are edited by hand from here
       on, and their titles claim neither.
     -
   * - S1
     - The servo pulls the core back only while it is chaotic. In the model the core is captured
       for diode offsets from -21 to +17.5 mV. Beyond that it falls into the periodic orbit, whose
       mean has the sign of the offset, and REF is driven further out.
     - high
     - Open. The ten-seed record shows how often this happens at tt. Scratch runs of the bits
       bench at tt with an offset planted in series with the diode's reference (an ideal source,
       never committed) gave the periodic orbit at +30, -30, +60 and -60 mV (dwell_cv 0.007 to
       0.060, outer swing 0.73 to 0.74 V, ones fractions 0.42 to 0.59), and neither the
       repetition-count nor the adaptive-proportion test fired. At +30 and +60 mV the servo ran REF
       to -83 and -108 mV, and the REF alarm (S3) raised HEALTH_FAIL 21 and 19 us after the
       release. At -30 mV REF drifted only to -23 mV in 150 us, and at -60 mV it stayed within
       -3 to +6 mV for 100 us, so HEALTH_FAIL stayed low in both. The health test now has a lag
       test, which fails a window whose samples equal the sample 1 to 16 before at 788 of 1008
       places (design notes, "Periodic orbit passed the health test"). The orbit at -30 and
       -60 mV matches itself 15 samples later 0.98 and 0.94 of the time. In a 540 us scratch run
       at -30 mV (schematic, health test in d_cosim, an earlier lag cutoff of 702) HEALTH_FAIL
       rose 369 us after the release, and VALID never did; without the plant VALID rose 513 us
       after the release. The capture range itself stays open: nulling the offset during the
       hold, so that the servo trims only what is left, is the proposed fix, and such a die now
       fails its start-up test instead.
     - bits_mismatch, logic (a golden-ratio square wave, periods of 16 and 17 samples, lag
       cutoff edges at lags 1 and 16), model (own row lag_quiet)
   * - S2
     - NM started at VDDA after every release, so the mirror stayed off for 3 to 5 us and REF fell
       10 to 20 mV.
     - high
     - NM is pulled to VSS in power-down (MS1, nfet_01v8 W/L 0.42/1).
     - bits (ref_start_mv), wakeup
   * - S3
     - With a core that stays in one scroll, the servo makes a slow relaxation oscillation between
       the scrolls that passes the repetition and adaptive-proportion tests.
     - high
     - The REF window comparator (refwatch) raises its output when REF is more than 34 to 51 mV
       from MIDG over the corners, and the health test fails when that output has been high for
       16 samples in a row. In the planted +30 and +60 mV runs of S1, HEALTH_FAIL rose 21 and
       19 us after the release. The planted -30 and -60 mV runs did not move REF out of the
       window, so the periodic orbit for that sign stays open under S1. Over the 64 samples of a
       chaotic core the output stays low, and after the release it is high for 0.76 us (tt),
       1.09 us (ss) and 0.43 us (ff) in the clean-clone sign-off run (schematic) while the
       window's first stage recovers from MIDG's rise.
     - refwatch, bits (ref_alarm_quiet, ref_alarm_startup, health_quiet), logic
   * - S4
     - The power-down pull-up on NM leaked 5 nA at ff and 125 C, an input offset of about 25 mV.
     - medium
     - Removed with S2.
     - bits at ff
   * - S5
     - At the earliest let-go MIDG is still 2.6 to 8.3 mV from its final value, which REF keeps.
     - medium
     - CS and CF return to MIDG, so REF follows MIDG to its final value (fifth review).
     - bits (ref_start_mv), shorthold (ref_after_mv)
   * - S6
     - The servo makes consecutive bits slightly anticorrelated (lags 1 to 4 from -0.011 to -0.034
       in 76,000 model bits).
     - low
     - The servo rate stays at its nominal 6 mV/us. The model is to report the bit correlation.
     - model
   * - S7
     - The model's servo was not the circuit's (rate from 3.2 pF, no prefilter).
     - low
     - model/chua.py now carries the prefilter state and the OTA's input curve, and the rate of
       10 nA into 1.6 pF.
     - tests of the model

Fourth review
-------------

A review of the landed macro ran a clean-clone .ci/run, read the netlists, benches and records, and
ran the bits bench with mismatch at ss and ff and with the extracted nrcore. It filed eight
repairs. Figures are from ``signoff sim`` runs of the schematic macro, each named in the design
notes, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With mismatch most dice at ss and a third at ff end their release in the large periodic
       orbit, which was thought to be carried by the active inductor (g_p R -0.09 to -0.23).
     - high
     - Open. A passive gyrator was built (ota_b on its own reference, a diffusion Rz that tracks
       the mirror lag, a shorter ota_b mirror; g_p R +0.002 to +0.042 over 20 to 45 MHz at every
       corner with CL 22 um), but with it the macro did not wake up at tt and ff for CL of 18.4,
       20 and 22 um, and at CL 22 um it stayed in one scroll at tt and fell into the orbit at ss
       (design notes, "Gyrator shunt loss over the band"). The premise does not hold: seeded on
       the orbit, the normalized core keeps it at every chaotic point of alpha 9 to 15 and beta
       10 to 20 with g_p R of 0 and +0.1, and the transistor core keeps it for g_p R up to +0.22
       and for every other change tried (design notes, "Large orbit beside the double scroll").
       make window now seeds the orbit, judges the band from the release and prints
       beta_margin_pct (10.8% at tt, 18.7% at ss and 3.3% at ff, against the 10% aimed at; CL of 19.4 um lost scroll_balance at ss) and orbit_coexists (1 at every corner). The landed core stays.
       Over ten mismatch seeds (make bits_mismatch) the landed core is chaotic on 9 at tt, 4
       at ss and 6 at ff. Seed 2 at tt, seeds 1, 2, 3, 5 and 8 at ss and seeds 2, 4, 7 and 9 at
       ff end in the large orbit (dwell_cv 0.009 to 0.036), and seed 6 at ss changes scroll only
       52 times. The ones fraction stays within 0.41 to 0.67. make crossings gave the double
       scroll at four crossings and the orbit at tt_rc_high, which the fifth review's fix removed.
     - orbit (own row orbit_return, pending), window, bits_mismatch
   * - 2
     - The diode has no outer positive slope between the double scroll's swing and the orbit's.
     - high
     - Partly open. diode_iv now sweeps X to within 0.1 V of both rails and prints gb_r_pos,
       gb_r_neg, v_turn_pos_mv and v_turn_neg_mv. The landed diode's slope times R at 0.6 V off
       MID is +0.35, +0.38 and +0.34 beyond +430, +451 and +408 mV, and +0.13, +0.12 and +0.27
       beyond -580, -592 and -488 mV (tt, ss, ff). Four attempts on the output banks did not
       reach a steeper slope without losing ga_r, the centre offset or chaos in the macro (design
       notes, "Diode outer slope and lag"). An ideal slope of 1 beyond 0.45 V only shrank the
       orbit to 0.55 V.
     - diode_iv at every corner, pending (diode_outer_slope)
   * - 3
     - No bench starts the core on the orbit, and scroll changes are held only at tt.
     - medium
     - The orbit bench starts the core on the orbit from an operating point and prints
       orbit_return_us, orbit_returned, the tail's scroll changes, dwell_cv and swing, in 35 s a
       corner. Its own row orbit_return (at most 10 us) is missed at every corner (20 us, never
       returned) and stands in the pending list. The own row scroll_changes holds at least 64 at
       every corner: 280 (tt), 125 (ss) and 660 (ff).
     - orbit, bits (scroll_changes)
   * - 4
     - The MIM is 0.15 pF of an effective 0.6 pF at X, and the rest does not track R or the bias.
     - medium
     - Open. The xcap bench prints mim_fraction: 0.27 (tt), 0.32 (ss) and 0.23 (ff), with a diode
       lag of 0.98, 1.05 and 0.88 ns. A faster diode reached 0.36 to 0.40 with 0.52 to 0.65 ns,
       but its release ended in the large orbit at ss and ff, and larger C1 with the passive
       gyrator left the orbit in place.
     - xcap, pending (mim_share)
   * - 5
     - With the landed nrcore extracted into the bits bench the core changes scroll 5 times at tt
       and 3 at ss.
     - high
     - Open. With the pair's drawn drain area on the schematic (AD 2.32 and PD 17.16 on M1 and
       M2, against 1.16 and 8.58) the core stays chaotic: 279 scroll changes and dwell_cv 0.48 at
       tt, 110 and 0.47 at ss, against 279 and 0.55, 108 and 0.49 without, so the drain area is
       not the cause. A scratch configuration that lists nrcore with its layout key (the landed
       script, the core unchanged) gives 5, 3 and 417 scroll changes at tt, ss and ff, dwell_cv 0,
       0 and 6.4, and outer swings of 0.34, 0.20 and 0.49 V, as the review found.
     - pending (nrcore_in_macro), taken up with the redrawn nrcore
   * - 6
     - The servo's capture range, the trim across power-down, and no bench for the servo's rate.
     - high
     - Open. Scratch runs of the bits bench with an ideal source in series with the diode's
       reference (never committed) give the double scroll at +30 mV (282 and 115 scroll changes,
       dwell_cv 0.49 and 0.44 at tt and ss, REF ends at -26 mV) and the large orbit at -30, -45
       and +45 mV at tt and ss (dwell_cv 0.007 to 0.066, outer swing 0.70 to 0.74 V). The REF
       alarm raises HEALTH_FAIL within the 64 samples at ss for -30 and -45 mV and at both
       corners for +45 mV, but not at tt for -30 and -45 mV, where REF stays within 17 mV of MIDG
       and only the lag test can fail the die. The trim is not kept across power-down.
       Over the ten seeds of make bits_mismatch the wakeup bench gives at most 0.95 us at tt and
       0.87 us at ff. At ss seven seeds wake up in 0.92 to 1.81 us, and seeds 3, 6 and 8 never
       leave the band on both sides within the bench, so the worst seed at ss misses the 2 us.
       The servo bench prints REF's slew for a 200 mV step at X: +7.5, +4.5 and +12.5 mV/us
       and -6.9, -4.0 and -11.6 mV/us at tt, ss and ff, settling in 0.69 to 0.74 us.
     - servo, bits_mismatch, wakeup_mismatch records, pending (servo_capture)
   * - 7
     - The datasheet's adaptive-proportion cutoff, lag test and Lyapunov figure overstate.
     - low
     - The datasheet gives the cutoff of 796 a false-alarm probability of about 2.4e-7 (2^-22) a
       window and the formula of NIST SP 800-90B, Section 4.4.2, 793 at 2^-20. It says that a
       period-17 or period-33 pattern that is not a square wave passes the lag test, and gives
       the Lyapunov exponent as a lower bound, 11% and 15% low on the Lorenz and Roessler flows in
       tests/test_estimators.py.
     - tests of the estimators
   * - 8
     - After ``make netlists`` the README's first bench stops for want of build/netlist/nrcore.spice.
     - low
     - make netlists builds nrcore's netlist with the leaf cells.
     - .ci/run on a clean clone

Fifth review
------------

A review of the landed macro released it at other phases of CLK and changed the supply while the
core ran.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Released 10 ns before a CLK rise, or after a 0.1 V supply step, REF lagged MIDG: large
       orbit.
     - high
     - CS and CF return to MIDG (design notes, "REF held against VSS after the let-go").
     - shorthold, supply, phases

Sixth review
------------

A review of the crossings ran the bits bench at two more crossings of the ranges.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss, 1.98 V, 125 C, res and cap high: one scroll. ff, 1.62 V, -40 C, both low: orbit.
     - high
     - ota_a a five-transistor cell, Rz 225 Ohm (design notes, "Gyrator loss against the res and
       cap corners").
     - crossings, bits

Seventh review
--------------

A review took the power-down current after a run and the ones fraction at ss against the CLK phase.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-down current read with RAW high; ss ones fraction unread against CLK phase.
     - medium
     - pd bench reads both states; no CK coupling (design notes, "Comparator latch leakage after
       a run", "Ones fraction against the CLK phase at ss").
     - pd, edge_lock

Eighth review
-------------

A review read the documents on the extracted core in the macro and on PD_N through a supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Documents named only ss for the extracted core; no rule held PD_N through slow ramps.
     - medium
     - Extracted core unmet at every corner; datasheet holds PD_N low until the supplies are in
       range.
     - nrcore_in_macro (pending)

Ninth review
------------

A review ran the wakeup bench on the macro with nrcore's extracted netlist at ff.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Drawn macro woke in 6.4 us at ff; no bench read the drawn macro's wake-up.
     - high
     - Shorter wiring on the diode's mirror nodes: lag 1.77 to 1.37 ns at ff, wake-up 0.93 us.
     - wakeup_drawn; wakeup_drawn_ss (pending)

Tenth review
------------

A review ran the macro at ss with PD_N released at four points near the shortest hold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Documents gave the 2 us wake-up at ss for every release; some releases near the shortest
       hold miss it.
     - medium
     - Datasheet, README and pending list say so; ten scratch releases woke in 0.71 to 3.17
       us.
     - shorthold_wakeup_spread_ss (pending)

Eleventh review
---------------

A review ran the drawn macro at tt over other releases, time steps and mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Documents called the drawn wake-up met at tt; other releases and mismatch samples miss 2 us.
     - medium
     - README, datasheet and pending list say so; scratch tt runs took 0.95 to 6.85 us.
     - drawn_wakeup_spread; nrcore_in_macro (pending)
