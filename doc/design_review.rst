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
       after a rising one, 0.25 to 0.75 us later, while MID settles within 2% in about 0.2 us.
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
       offsets cancel in the core asymmetry at every corner.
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
