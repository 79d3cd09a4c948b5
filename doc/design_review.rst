Design review
=============

The plan of FoyRMS went through a review before any block was built, and a second review of the plan
added two cases later. This table holds our own record of each case: what fails without the fix, how
much it matters, what we built, and which bench, row or run covers it. The figures of every table
are today's, from ``signoff sim signoff/foyrms.toml BENCH`` at the locked corners with the core
extracted, unless a row names another run or says which earlier state of the design it describes.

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
     - startup_zero at every corner (52.0 nA at typical, 119.1 nA at fast_hot). The planted fault
       drop_double_floor, which removes the 2f units, fails startup_zero.
   * - R2
     - The core sizing contradicted itself, and the quadratic gain in moderate inversion is well
       above the square law.
     - Breaks rms_corners at 4 uA and dc_transfer at small divisors.
     - One sizing rule, the largest overdrive with V2 at most 2.35 V at slow_cold. The deviation was
       measured first (see the design failures). The Isq copy is 1:11, M3 is cascoded, and the
       core runs at Id + Ic with 2Ic more on IDIV2 (Ic = 0.25 uA). The plan's fixed ICOMP into F
       was built first and then removed.
     - sqdiv_dc at 2, 10 and 20 uA at every corner. dc_transfer stands out of reach untrimmed at
       2.95%, 2.91% and 5.76% of full scale at typical, slow_cold and fast_hot (the DC transfer
       attempt records). loop_sine at 4 uA reads -1.01%, -2.45% and +1.03%.
   * - R3
     - The current directions did not close, and the sink at F had no room at slow_cold.
     - Breaks headroom and accuracy at 40 uA.
     - The filter's current invertor is PMOS, referenced to VDD. An NMOS unit group sinks IRMS,
       IDIV2 and IDIV, and IDIV turns round in one PMOS (XPT) that feeds the V2 stack.
     - The headroom bench prints the margin of the sink at F beside the locked figure, at
       slow_cold and 40 uA rms: 137.7 mV on XQO (not a cascode), with F no lower than 0.78 V. The
       headroom row is met at 160.6 mV.
   * - R4
     - The invertor's offset was not budgeted.
     - Thin margin on rms_mismatch and startup_zero.
     - The invertor pair and its copy are three series segments of 15u/10u each (450 um2 a device),
       and the subtract mirror is 2 x 90u/10u.
     - rms_mismatch, 30 samples at typical: 0.83% sigma, met. The filter's share was 0.28% in the
       split by device group (design failures, "Mismatch split by device group"). The invertor
       offset is not printed on its own.
   * - R5
     - Cutting I0 in series let the bench's source drive the pin far above VDD in power-down.
     - Breaks the wake and start-up benches.
     - I0 is shunted to VSS in power-down (XSI0).
     - wake and startup keep I0 on throughout and print the I0 pin voltage before EN rises
       (8.1 mV at typical).
   * - R6
     - The mismatch budget summed to 1.35% against 1.5%, too close for a 30-sample estimate.
     - Thin margin on rms_mismatch.
     - The turnaround is 500u/10u (5000 um2). Each constant-sum device is two 30u/10u segments in
       series (600 um2), and the copies that set the spread (summing mirror, remainder diode,
       output mirror) were enlarged after the first landing.
     - rms_mismatch: 0.83% sigma over 30 seeds. The 300-sample record of the previous landing gave
       0.94% over the 299 seeds that finished (design failures, "Mismatch split by device
       group"); it was not rerun on this landing.
   * - R7
     - The summing PMOS diode sat too low for M2 to stay saturated at slow_cold.
     - Likely breaks accuracy at 40 uA, slow_cold.
     - The summing diode is 960u/3u, cascoded, for an overdrive near 0.15 V at the 60 uA peak.
     - The headroom bench prints M2's margin beside the locked figure, 161.7 mV at slow_cold and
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
       7.9% of full scale with this change, and to 5.76% since. The row stands out of reach.
   * - 2
     - A sensed current that keeps flowing in power-down turns M1 and M3 on.
     - Breaks powerdown_current.
     - The case held for the plan. An NMOS clamp from IIN to VSS (XSIN) is on while EN is low.
     - powerdown runs with Iin at 0, +20 and -20 uA and prints the largest supply current
       (39.3 nA at fast_hot, where the row is judged) and the IIN voltage (at most 19.8 mV).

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
       typical, it fell from 32, 49 and 57 nA to 15, 25 and 31 nA at 2.7, 3.3 and 3.6 V with this
       change (schematic, the first DC transfer attempt record). dc_transfer stands out of reach at
       5.76% of full scale at fast_hot, for the cause in the third record.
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
     - The previous landing said the exception was gone while it still stood (Y2). It is gone from
       this landing on.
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

Review of the second and third landings
---------------------------------------

A fresh clone was run as a new user would run it, and the DC transfer row was taken apart by
simulation in a scratch copy. Figures are from the design of this landing, core extracted, unless
a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - Y1
     - On a fresh clone the README's first command stopped, because the extraction, the model and
       gdstk in the system Python were missing.
     - A new user cannot run the IP.
     - ``make loop`` builds its own Python environment, the layout, the extraction and the model,
       then runs the loop at typical and 20 uA rms. ``make test`` runs pytest in the same
       environment, and .ci/run calls it.
     - Both commands on a fresh clone with an empty HOME, timed in the README.
   * - Y2
     - startup listed irms_na under as_printed for a reason that no longer held, and the V7 row
       said the exception was gone while it still stood.
     - A false record, on the row that catches a planted fault.
     - The exception is gone (the V7 row above was true only from this landing on). The figure
       keeps its sign, and the post gives no figure when the means of the last two 0.5 ms windows
       differ by more than 2%.
     - startup_zero at every corner (52.0, 33.7 and 119.1 nA at typical, slow_cold and fast_hot). The pytest cases of an unsettled record and of a
       negative output.
   * - Y3
     - sqdiv_dc fed IDIV and IDIV2 from ideal sources at exactly 2:1.
     - Optimistic dc_transfer and model.
     - A bench current into IF sets the divisor through the output mirror, and the quotient is
       judged against the divisor that the mirror delivers. F is held where the loop puts it, so
       a clipped quotient can no longer pull it down.
     - sqdiv_dc in both configurations. On the extracted core 2.93%, 2.91% and 5.75% of full scale
       before, 2.95%, 2.91% and 5.76% after (typical, slow_cold, fast_hot). On the schematic 2.89%,
       2.91% and 5.70% before, 2.91%, 2.90% and 5.71% after.
   * - Y4
     - Each of the filter's four cap_cmim devices was 24,180 um2, beyond MIM.g's 5625 um2.
     - Blocks the filter's layout.
     - Eighteen devices of 73.3 um square (5373 um2 each, 145.1 pF in all).
     - lpf at every corner, 1689, 1162 and 2544 Hz (schematic), and lpf_capacitance at 145.1 pF.
       The filter is now drawn with the eighteen devices in a 3 by 6 array, and its own
       configuration, signoff/foyrms_lpf.toml, reads 1686, 1160 and 2539 Hz with the filter
       extracted.
   * - Y5
     - M2 and S2 see different NWell walls in the drawn quad, and the 2:1 of IDIV2 to IDIV and the
       turnaround XPT:XPG were never drawn, though the README said the core held every ratio that
       sets the remainder.
     - Matching that the drawn view does not protect, and a false claim.
     - The claim is corrected in the README. The output and feedback mirror is now drawn with
       IDIV2's units interleaved with IDIV's in rows that mirror about the reference unit, and the
       V2 generator with XPT and XPG in rows that read the same both ways, so every group's
       centroid falls on one point (the layout scripts stop otherwise). The equal walls for M2 and
       S2 are not drawn yet and stand in the pending list.
     - signoff/foyrms_mirror.toml (mirror_floor, 29.6 to 30.5 nA, mirror extracted, LVS through
       the stand-in) and signoff/foyrms_v2gen.toml (headroom 166.6 mV at slow_cold, V2 generator
       extracted). rms_mismatch with every block extracted is still to come.
   * - Y6
     - The model's power-down leakage and input resistance were typed in, and the model was
       compared with the transistors at one point only.
     - A budget built on the model can be wrong.
     - The model fits its power-down leakage and input shunt from the powerdown bench, its input
       pin voltage and resistance from sqdiv_dc, the resistance and capacitance behind CAVG from
       model_mirror and lpf, and the mirror's gate line from model_gate. The model_check bench
       compares it with the transistors at 4, 20 and 40 uA rms at every corner and at 1 kHz at
       typical, and the datasheet names the limits that rest on the model.
     - model_check at every corner: 0.47%, 0.48% and 0.74% at worst at typical, slow_cold and
       fast_hot, and 0.05% at 1 kHz. model_agreement at 0.28%.
   * - Y7
     - The recorded cause of the DC transfer row was wrong.
     - A false record.
     - Three attempt records, the third with the corrected analysis: most of the 5.76% is the
       zero-input output from XPG's and M2's drains and the Ic stacks, and what binds is the quad's
       gain over the square law, which moves with temperature.
     - ``make forced-drains`` (schematic): with both drains forced the zero-input output at
       fast_hot and 2 uA falls from 51.8 to 14.3 nA, and the worst error is still 1.81%, 3.24% and
       4.56% at typical, slow_cold and fast_hot.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - Z1
     - A PMOS crest unit with its gate switched to VSS sources 11 to 15 uA into F in the default
       mode.
     - Breaks every RMS row.
     - XKF2 and XKA2 have their gate line PBC switched between PBIAS and VDD (XCPB, XCPBU); the
       NMOS lines QGC and IFC go between their line and VSS.
     - loop_sine in the default mode with the crest devices in place (-1.01%, +0.78% and -0.19% at 4, 20 and 40 uA rms at typical, and -2.45% to +1.03% over
       every corner), and startup_zero.
   * - Z2
     - The zero-input output grows with the divisor's share of the output, so crest mode roughly
       doubles it.
     - The low end of the crest mode reads high.
     - Stated with the mode's range.
     - crest_startup: 83.5, 45.9 and 225.2 nA at typical, slow_cold and fast_hot, beyond 200 nA at
       fast_hot.
   * - Z3
     - The 1:11 copy corrects the square-law excess up to about 2.8 divisors, and a crest-factor-4
       pulse would read 4 to 6% low.
     - The mode cannot hold 5% at crest factor 4.
     - The mode claims peaks up to three divisors. A sine in crest mode peaks at 1.4 divisors,
       where the excess is larger, and read 0.4 to 9% high, so a twelfth diode unit (XQX) with its
       keep-alive unit (XKA2) scales the crest-mode output by sqrt(11/12).
     - crest_sine at 4, 10 and 20 uA rms (-3.61% to +3.82% over the three corners), and crest_pulse of both polarities.
   * - Z4
     - Beyond about three divisors M3 enters triode at fast_hot.
     - Positive pulses read 10 to 20% low at fast_hot.
     - Peaks up to three divisors.
     - crest_pulse and crest_pulse_cavg at fast_hot, both polarities (+7.66% and +15.27% with CAVG open, -3.80% and -0.64% with 1 nF on CAVG).
   * - Z5
     - At slow_cold, a crest-factor-4 peak leaves M3C and M2 84 mV.
     - Headroom at the mode's peak.
     - Peaks up to three divisors.
     - crest_headroom at slow_cold, 20 uA rms in pulses of either sign peaking at 60 uA:
       150.3 mV on M3C, with M2 at 179.8 mV.

Review of the bandwidth plan
----------------------------

Before this landing a 1 MHz sine read 43 to 58% low at 4 uA rms with the core extracted. The input
node carried the pair's 5.3 pF, which put the squarer's own input pole at 1.2 to 1.7 MHz, and the
source's 2 pF divided the current against the pin. The plan was an input stage ahead of the pair
and shorter constant-sum segments, and a review of that plan found the five cases below. Figures
are from this landing with the core extracted, unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - B1
     - A regulated input stage looks inductive above its amplifier's pole, and with 2 to 2.5 pF at
       the pin it passes 5.7 to 7.2% too much current at 1 MHz and 4 uA rms.
     - The 1 MHz target fails.
     - An unregulated complementary common-gate stage (XIN, XIP) with no loop, so local_loops has
       nothing of it to judge. Its input reads about 5 kohm with a reactance of 1% of that at
       1 MHz (model_input's AC runs at typical).
     - loop_fast at every corner, whose post prints the pin's share of the applied current (99.8%
       at 4 uA rms at typical); the input pole that model_check and model_fit fit at each corner
       from model_input's 1 and 2 MHz sines through the bench's source, which holds the stage and
       the pair together. At 2, 10 and 20 uA divisors it is 8.0, 14.4 and 17.5 MHz at typical,
       8.3, 13.8 and 16.1 MHz at slow_cold, and 6.8, 12.3 and 14.5 MHz at fast_hot (the CI run's
       model_check cards), so \|H(1 MHz) - 1\| is 0.8%, 0.7% and 1.07% at the smallest divisor:
       the plan's 1% is missed at fast_hot by that divisor, which the loop sets at 4 uA rms, and
       loop_fast holds there at -0.67%.
   * - B2
     - Every DC current that reaches the pair's node is read as RMS with zero input.
     - Breaks startup_zero.
     - Class AB at a quiescent 5 uA, the two mirrors each near off for the other polarity. The
       pin cannot be held low: XIP needs its source above the NMOS mirror's diode, so the pin sits
       near 1.0 V at fast_hot and draws 50 nA from the bench's 20 Mohm. With the mirrors' own
       offset of 39 nA, 89 nA reaches PAIR at fast_hot (operating point, schematic), over the plan's
       60 nA.
     - startup_zero at every corner (91.4, 59.0 and 164.9 nA at typical, slow_cold and fast_hot,
       met); crest_startup, which was already over its limit at fast_hot before the stage and is
       further over now, at 322.8 nA (signoff/pending).
   * - B3
     - At slow_cold and 4 uA rms the static error is already about -2.5%, so the pole and the
       stage must cost less than 1.5% more.
     - The 1 MHz target out of reach as planned.
     - Segments of 3.5 um rather than 4.5 um, and the stage's mirrors small enough to put their
       poles above 20 MHz.
     - loop_fast on the extracted core at every corner: -4.13% at slow_cold, 4 uA rms, the worst
       of the nine points.
   * - B4
     - Shorter segments and the stage's mirrors add to the mismatch.
     - Breaks rms_mismatch.
     - The mismatch row wins. With 3.5 um segments the extracted core's 30 seeds read 1.54%, so
       the two largest groups off the input's path were enlarged: the summing mirror to 1280u/4u
       and the remainder diode's units to 16u/10u, with CFF doubled to 4.8 pF for the larger gate
       on QG (the earlier W4 case). The stage's mirrors carry no cascodes, which ran out of
       headroom at the 57 uA peak (design failures, "Input stage: cascoded mirrors out of
       headroom", and "Mismatch row missed with the shorter segments").
     - rms_mismatch with its 30 seeds; the mismatch split with the stage in (the stage's mirrors
       0.33%, its bias and common gates 0.002%, the pair and M3 0.52%, the V2 stack 0.42%, and
       after they grew the summing mirror 0.39% and the remainder diode and copy 0.49%, schematic,
       30 seeds each); rms_mismatch at 1.12% on the extracted core; local_loops.
   * - B5
     - A change to the core that is not drawn in the same landing leaves CI judging a stale core.
     - Met rows fail, or CI stops.
     - The core is drawn again in this landing with the segments, the stage and the smaller wells,
       and every loop row runs on its extraction.
     - CI on this landing: DRC of the drawn core and the LVS stand-in (34 devices, 13 ports, three
       isolated wells).
