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

Review of the first landing
---------------------------

The landed loop was read netlist by netlist and run at the three corners on the schematic. Each
finding below names what we built for it and the run that covers it. Figures are from the design
now, with the squarer/divider core extracted unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - V1
     - The squarer/divider's output at Iin = 0 follows the supply, because XPG against XPT and M2
       against S2 see different drains.
     - Breaks dc_transfer.
     - The eight constant-sum devices are two 30u/10u segments in series, the turnaround is
       500u/10u, and 2Ic comes from two copies of the Ic stack. A replica subtraction that removed
       most of the zero-input output was built in a scratch copy and not kept, because it breaks the
       headroom row (see the design failures and the review of the replica plan below).
     - sqdiv_dc prints the zero-input output of each divisor at every corner. At a 2 uA divisor,
       typical, it falls from 32, 49 and 57 nA to 15, 25 and 31 nA at 2.7, 3.3 and 3.6 V (schematic,
       recorded with the forced-drain shares in the design failures). dc_transfer is still missed,
       5.75% of full scale at fast_hot, and listed.
   * - V2
     - At slow_cold the remainder ran dry at every zero crossing of a 40 uA rms input and IDIV2
       collapsed.
     - Breaks headroom.
     - The drains above, and a keep-alive of 0.44 uA from eleven PMOS units into IDIV2 whose 1:11
       copy is handed back to F by one unit of the same line (XKA, XKF in foyrms_v2gen).
     - headroom at slow_cold over whole periods: the IDIV2 cascode keeps 1054 mV and the remainder
       diode's cascode 1064 mV. local_loops finds XQ on at zero input at every corner.
   * - V3
     - The level-shifted remainder diode is a local loop with 9 to 29 degrees of phase margin at the
       remainder's peak.
     - Breaks local_loop_phase and local_loop_gain_margin.
     - The follower and its bias moved to foyrms_v2gen, so the loop crosses QG between blocks. The
       follower's bias went to 6 uA, CFF (2.4 pF, IDIV2 to QG) bypasses it above the QG pole, and
       2 pF on IDIV2 sets the dominant pole.
     - local_loops: Tian's double injection at QG, at zero input and at both sine peaks, 4 and
       40 uA rms, every corner. Least phase margin 55.0 degrees, least gain margin 19.9 dB.
   * - V4
     - Mismatch sigma 2.04% over 30 seeds, set by ratios of copies.
     - Breaks rms_mismatch.
     - Summing mirror 960u/3u, remainder diode and copy at L = 10 um, output-mirror units as two
       1.6u/10u segments in series, turnaround 500u/10u.
     - rms_mismatch (30 seeds) and the split by device group in the design failures
       (``python3 benches/mismatch_split.py``).
   * - V5
     - A pulse train of crest factor 3 at 10 uA rms peaks at 6 Id, beyond the square-law range.
     - The stretch row model_crest cannot be met by a faithful model.
     - None within the specification. The datasheet states the crest-factor range.
     - model_crest on the Verilog-A model: 18.7% low at typical, 16.8% at slow_cold and 43.2% at
       fast_hot (stretch, printed unmet).
   * - V6
     - The sign-off command's LVS refuses the kit's isolbox, and Magic extracts none.
     - Blocks the drawn core's LVS.
     - The isolated wells stay. layout/extract_isolbox.py adds the isolbox lines to Magic's netlist,
       and ``make lvs-standin`` matches the layout against a twin schematic without them and counts
       the wells.
     - foyrms_sqdiv:lvs stands in signoff/pending with the command's message. The stand-in passes
       in CI (20 devices and 10 ports, 3 wells against 3 isolbox instances).
   * - V7
     - The startup bench listed irms_na under as_printed with a reason that no longer held.
     - A listed exception that is not true.
     - The exception is gone.
     - startup_zero.
   * - V8
     - sqdiv_dc held F at 1.2 V with a source.
     - Small bias in dc_transfer.
     - The quotient is drawn from the filter's input, and the filter drives the mirror.
     - sqdiv_dc.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - W1
     - A cascode on M2 has no room at slow_cold.
     - Headroom and the 40 uA rms row at slow_cold.
     - No M2 cascode. The constant-sum devices are series composites with W/L kept.
     - headroom lists M2 beside the row, 161.7 mV at slow_cold.
   * - W2
     - M3C had 110 mV, and a longer summing mirror at fixed W would cost more.
     - Headroom.
     - The summing mirror grew with W, to 960u/3u (W/L 320), which lifts PSUM at the peak.
     - headroom: 160.6 mV on M3C at slow_cold.
   * - W3
     - No passive scheme equalises the turnaround's drains.
     - dc_transfer.
     - XPT and XPG at 500u/10u. Forcing XPG's drain in a scratch copy shows it still carries about
       a third of the zero-input output. A regulated turnaround was not built.
     - sqdiv_dc, and the forced-drain table in the design failures.
   * - W4
     - A composite XQ multiplies QG's capacitance and would take the remainder loop's margin away.
     - The local-loop rows.
     - XQ keeps W/L 8.8 at L = 10 um (880 um2), the follower's bias is 6 uA, CFF bypasses the
       follower and 2 pF on IDIV2 sets the pole. The clipped start-up remainder was held once
       outside CI.
     - local_loops at every corner. Outside CI, the largest remainder of a clipped start-up
       (93 to 112 uA) gave 59 to 63 degrees and 11.3 to 12.1 dB before the IDIV2 capacitor, and
       17.6 dB of gain margin with it (scratch copy, slow_cold).
   * - W5
     - A keep-alive current in the remainder diode leaves F as Ika/11 unless cancelled.
     - dc_transfer and startup_zero.
     - Eleven units into IDIV2 and one unit into F, all on one gate line (PBIAS).
     - sqdiv_dc zero-input output and startup_zero.

Review of the replica subtraction
---------------------------------

The replica plan for V1 (S2 fed by a replica of the summing diode, V2 held by a copy of S1, and
the subtraction copied from the stack inside the core) was reviewed by hand before it was drawn.
It was not kept.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - X1
     - The subtraction cascode, gated by V2, needs its drain at about 1.73 V at slow_cold, while the
       summing mirror's cascode allows the remainder node at most about 2.12 V and the node swings
       about 0.46 V.
     - Breaks headroom.
     - The plan was dropped. A PMOS copy of the replica current folded into an NMOS sink on NCAS is
       the next attempt on dc_transfer.
     - headroom in the scratch copy read -83 mV on the subtraction cascode.
   * - X2
     - M3C at twice M2's width loses about 45 mV of margin at the peak and adds to the gain excess
       at slow_cold.
     - Breaks headroom, dc_transfer worse at slow_cold.
     - M3C kept at M2's size.
     - headroom in the scratch copy read 127 mV on M3C.
   * - X3
     - The headroom bench, local_loops and the planted fault did not follow the changed circuit.
     - Checks that cannot see the fault.
     - Moot with the plan dropped. The planted fault's patch was regenerated for the segmented
       mirror.
     - The drop_double_floor fault in the sign-off.
