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
     - In power-down X, V2 and Y are shorted to MID, which is pulled to VSS. On release V2 and Y
       stay on MID until the second rising CK edge, and X is held at XTAP (20 to 60 mV above MID)
       until the next falling edge (park, pdctl).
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
       res_high_po segment. Holding c within 4% over the corners is not yet shown.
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
     - Diode mirrors of repeated unit devices whose input nodes sit near MID, as X does. The
       systematic centre offset fell from 6.3 mV to 0.5 mV at tt.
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
