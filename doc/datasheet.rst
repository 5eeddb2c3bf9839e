HESCRO datasheet
================

HESCRO is a chaotic entropy source for SKY130. A Chua oscillator runs around a buffered mid-rail
MID, and a StrongARM comparator samples its small-capacitor node X against MID on every rising
edge of CLK into one raw bit on RAW. The core's every transconductance is set by one constant-gm
bias whose resistor Rb is the same res_high_po unit as the coupling resistor R, so the shape of the
attractor follows the ratio R/Rb rather than the corner.

Every figure below comes from ngspice runs of the schematic netlists. No part of the macro is drawn
or extracted yet, and the health test is not built, so VALID and HEALTH_FAIL are held low.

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
     - raw bit, one a clock, held by an SR latch
   * - HEALTH_FAIL
     - output
     - held low until the health test is built
   * - VALID
     - output
     - held low until the health test is built

Operation
---------

With PD_N low every bias is off, the clock is stopped inside clkbuf, MID is pulled to VSS, and V2
and Y are switched to MID. X follows V2 through R. No current flows through R or the mid-rail
divider.

When PD_N rises, the bias and the mid-rail buffer start at once and MID settles within 2% in about
0.2 us. V2 and Y stay on MID until HVY falls on the first falling CK edge after a rising one, 0.25 to
0.75 us after the release depending on the phase of CLK. Until then the Chua diode is switched off and a bias current
into R holds X 22 to 56 mV above MID. X is let go about 6 ns after V2 and Y, and the core grows
out of the unstable origin into both scrolls.

After power-up the release also waits for RDY, which a counter in pdctl sets on the 16th rising
CLK edge after the power-on latch lets go. CLK must therefore run for 8 us after the supplies are
up before a release of PD_N takes effect. The blocks start with the power-on latch, so on a slow
supply ramp with PD_N high the bias is already up when the ramp ends. The count starts when the
power-on latch lets go, between 0.9 and 1.3 V, so the core is released 0.5 to 7 us after the end of
a 10 us ramp (bias_start bench). A ramp much slower than that can still end after the release.

.. image:: wakeup.png

The comparator samples X against MID on the rising edge of CK, and the SR latch holds the decision
on RAW until the next edge. The ones fraction follows the core's asymmetry, not the comparator's
offset.

.. image:: x_v2_tt.png

Results
-------

The rows of the specification, with their figures at each corner, are in the results table of the
README. The block benches give the figures below on the schematic, from ``signoff sim`` of each
bench at each corner, except the midbuf figures, which come from the same whole
``signoff run signoff/hescro.toml`` as the README's table. The budget column is the plan's aim for the block, which is not a limit of the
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
   * - ota_a (otasym) offset (mV)
     - ota
     -
     - 1.47
     - 0.37
     - 2.19
   * - inductance L (uH)
     - gyrator
     -
     - 4.7
     - 7.6
     - 3.3
   * - beta
     - gyrator
     - near 16 to 17
     - 17.3
     - 14.5
     - 17.8
   * - gamma
     - gyrator
     - at most 0.02
     - 0.037
     - 0.035
     - 0.042
   * - g_p R
     - gyrator
     - at most 0.01
     - -0.20
     - -0.09
     - -0.22
   * - MID against VDDA/2 (mV)
     - midbuf
     - +-60
     - 19
     - 29
     - -22
   * - MID within 2% after release (ns)
     - midbuf
     -
     - 198
     - 121
     - 158
   * - buffer phase margin, run and hold (deg)
     - midbuf
     - at least 55
     - 88, 66
     - 88, 83
     - 87, 61
   * - buffer supply current (uA)
     - midbuf
     - 70
     - 55
     - 41
     - 76
   * - comparator systematic offset (mV)
     - strongarm
     -
     - -0.03
     - 0.98
     - -1.28
   * - comparator kickback on X (mV)
     - strongarm
     - below 10
     - 9.1
     - 7.2
     - 10.4
   * - comparator decision time (ns)
     - strongarm
     - 5
     - 2.3
     - 4.6
     - 1.6
   * - release to HVY falling, over four CLK phases (ns)
     - pdctl
     -
     - 383 to 748
     - 387 to 753
     - 382 to 747
   * - HX falling after HVY (ns)
     - pdctl
     -
     - 6.0
     - 8.9
     - 5.4
   * - power-on count, supply up to RDY (us)
     - pdctl
     -
     - 7.36
     - 7.86
     - 7.36
   * - pdctl supply current, power-down with CLK running (nA)
     - pdctl
     -
     - 0.47
     - 0.34
     - 31

