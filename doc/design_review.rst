Design review
=============

The plan of FoyRMS went through a review before any block was built, and a second review of the plan
added two cases later. This table holds our own record of each case: what fails without the fix, how
much it matters, what we built, and which bench, row or run covers it. Figures are from the schematic
at typical unless a corner is named, and come from
``signoff sim signoff/foyrms.toml BENCH --corner CORNER`` or the whole ``signoff run``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The floor f entered IDIV but not IDIV2, so Isq carried 2f and the loop settled near 8f with
       zero input.
     - Breaks startup_zero.
     - The output mirror sinks f on IDIV and 2f on IDIV2 from one floor diode (Xdiv_floor,
       Xdiv2_floor). IRMS carries no floor.
     - startup_zero at every corner (96 nA at typical, 148 nA at fast_hot). The planted fault
       drop_double_floor, which removes the 2f units, fails startup_zero.
   * - R2
     - The core sizing contradicted itself, and the quadratic gain in moderate inversion is well
       above the square law.
     - Breaks rms_corners at 4 uA and dc_transfer at small divisors.
     - One sizing rule, the largest overdrive with V2 at most 2.35 V at slow_cold. The deviation was
       measured first (see the design failures). The Isq copy is 1:11, M3 is cascoded, and the
       core runs at Id + Ic with 2Ic more on IDIV2 (Ic = 0.25 uA). The plan's fixed ICOMP into F
       was built first and then removed.
     - sqdiv_dc at 2, 10 and 20 uA at every corner. dc_transfer is missed (5.1% of full scale at
       typical, 7.9% at fast_hot) and listed. loop_sine at 4 uA reads -0.46%, -2.20% and +1.79%
       at typical, slow_cold and fast_hot.
   * - R3
     - The current directions did not close, and the sink at F had no room at slow_cold.
     - Breaks headroom and accuracy at 40 uA.
     - The filter's current invertor is PMOS, referenced to VDD. An NMOS unit group sinks IRMS,
       IDIV2 and IDIV, and IDIV turns round in one PMOS (XPT) that feeds the V2 stack.
     - The headroom bench prints the margin of the sink at F beside the locked figure, at
       slow_cold and 40 uA rms. It reads 74 mV there, with F no lower than 0.79 V. The headroom
       row is missed (-79 mV on the Isq diode cascode) and listed.
   * - R4
     - The invertor's offset was not budgeted.
     - Thin margin on rms_mismatch and startup_zero.
     - The invertor pair and its copy are three series segments of 15u/10u each (450 um2 a device),
       and the subtract mirror is 2 x 90u/10u.
     - rms_mismatch, 30 samples at typical, 2.04% sigma, missed and listed. The invertor offset is
       not printed on its own yet.
   * - R5
     - Cutting I0 in series let the bench's source drive the pin far above VDD in power-down.
     - Breaks the wake and start-up benches.
     - I0 is shunted to VSS in power-down (XSI0).
     - wake and startup keep I0 on throughout and print the I0 pin voltage before EN rises
       (8.1 mV at typical).
   * - R6
     - The mismatch budget summed to 1.35% against 1.5%, too close for a 30-sample estimate.
     - Thin margin on rms_mismatch.
     - The turnaround is 200u/4u (800 um2). The four constant-sum devices are 15u/10u (150 um2),
       short of the 400 um2 the review asks for, because the same rule sets their overdrive.
     - rms_mismatch is missed at 2.04% sigma over 30 seeds and listed. The 300-sample run outside
       CI gave 1.83% over the 298 seeds that finished (see the design failures).
   * - R7
     - The summing PMOS diode sat too low for M2 to stay saturated at slow_cold.
     - Likely breaks accuracy at 40 uA, slow_cold.
     - The summing diode is 320u/2u, cascoded, for an overdrive near 0.15 V at the 60 uA peak.
     - The headroom bench prints M2's margin beside the locked figure, 111 mV at slow_cold and
       40 uA rms.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - 1
     - The squarer's own gain error breaks the DC transfer row at a 2 uA divisor, and a fixed
       ICOMP at F cannot correct it.
     - Breaks dc_transfer.
     - The case held. ICOMP at F is gone. The core runs at Id + Ic while IDIV2 carries 2Ic more,
       so the correction vanishes at Iin = 0 and scales with the quotient, and M3's cascode
       removes half the core's own output at zero input.
     - sqdiv_dc at 2, 10 and 20 uA, each against its own Id/2. The worst error fell from 23.6% to
       7.9% of full scale, but the row is still missed and listed.
   * - 2
     - A sensed current that keeps flowing in power-down turns M1 and M3 on.
     - Breaks powerdown_current.
     - The case held for the plan. An NMOS clamp from IIN to VSS (XSIN) is on while EN is low.
     - powerdown runs with Iin at 0, +20 and -20 uA and prints the largest supply current
       (20.7 nA at fast_hot, where the row is judged) and the IIN voltage (at most 19.8 mV).
