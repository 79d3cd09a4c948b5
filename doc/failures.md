# Design failures

Each note below is a failure we met while building FoyRMS, with its cause and the fix. A figure was
made by `signoff sim signoff/foyrms.toml BENCH --corner CORNER` unless another command is named.
Figures are from the schematic unless a note says that the squarer/divider core was extracted.

## Square-law deviation larger than planned

The core, sized by the plan's single rule (M1, M2, M3 and the V2 stack at W=15u L=10u, V2 = 2.34 V at
slow_cold with a 20 uA divisor), works in moderate inversion, with an inversion coefficient near 50
at 20 uA by hand estimate. The sqdiv_dc bench (v2gen and sqdiv alone, with the 1:10 copy of the time)
gave this quadratic gain excess at Iin = 2·Id.

| corner | Id = 2 uA | Id = 10 uA | Id = 20 uA |
|---|---|---|---|
| typical | +27.6% | +16.0% | +11.4% |
| slow_cold | +21.9% | +14.6% | +11.4% |
| fast_hot | +35.0% | +17.3% | +10.9% |

The output at Iin = 0 was 58, 126 and 145 nA at typical. The excess grows with the quotient, so the
plan's constant +0.45 uA on IRMS does not describe it, and a fixed ICOMP at F cannot cancel it in the
DC transfer. The cause is the V2 limit of 2.35 V at slow_cold, which caps the overdrive, while the
constant-sum law is exact only in strong inversion. These are the attempts on the DC transfer row
so far. The first and third figures are from a whole `signoff run signoff/foyrms.toml`.

| attempt | typical | slow_cold | fast_hot | kept |
|---|---|---|---|---|
| 1:11 Isq copy, ICOMP = 20 nA into F | 17.5% | 12.8% | 23.6% | replaced |
| as above, ICOMP replaced by a divisor offset Ic = 0.5 uA | | | | no |
| M3 cascoded, divisor offset Ic = 0.25 uA, 1:11 copy | 5.10% | 2.97% | 7.94% | yes |

The second attempt was a scratch copy run with single benches. v2gen sourced 0.5 uA into the V2
stack and sank 1 uA from IDIV2, so the offset cancels at Iin = 0 and a fault on the floor would
show at zero input. The loop moved little (at 4 uA rms, -3.46% typical, -6.47% slow_cold and +0.45%
fast_hot), but startup_zero broke at 262 nA at fast_hot. The core's own output at Iin = 0 grew with
the divisor (66, 154 and 167 nA at divisors of 2, 10 and 20 uA at typical), and raising the divisor
at zero input exposed it. M3's drain sat at PSUM, by hand estimate about 1.2 V above the drain of
M1, so its copy of I1 ran high through channel-length modulation. By the same estimate M2's drain is
within about 0.1 V of the generator's matching device, so M2 was left as it is.

The third attempt is the design now. M3 has a cascode (XM3C) matched to the core with its gate on
V2, which holds M3's drain at V2 − VGS1, equal to M1's at Iin = 0. In a scratch copy with ICOMP
still in place, this alone took the DC transfer to 12.6%, 9.8% and 15.8% at typical, slow_cold and
fast_hot, and halved the zero-input output at a 2 uA divisor (34.5 nA at typical). Then ICOMP was removed and v2gen sinks
Ic = 0.25 uA from the turnaround (two stacked units of the I0 diode) and 2Ic = 0.5 uA from IDIV2 (one
unit), so the core runs at Id + Ic and the offset cancels at Iin = 0. Its effect scales with the
quotient. The loop at 4 uA rms now reads -0.46%, -2.20% and +1.79% at the three corners, against
-3.71%, -5.93% and -0.60% before, and startup_zero settles at 96, 81 and 148 nA. The zero-input
output that is left (49, 24 and 75 nA at a 2 uA divisor) and the rest of the moderate-inversion
excess keep the DC transfer row unmet, and it stays listed in signoff/pending.

Before the third attempt, disconnecting ICOMP in a scratch copy showed how much it carried. At
typical, startup settled at 36.2 nA and loop_sine at 4 uA rms read +6.69%, against 0.002 nA and
-3.71% with ICOMP in place.

## The planted R1 fault was not caught while ICOMP stood

With the doubled floor dropped from IDIV2 (tests/cases/drop_double_floor.patch), the output with
zero input settled at 1.6 nA at fast_hot, far below 200 nA. ICOMP sourced 20 nA into F, more than
the fault's excess there (2f/11, about 5.5 nA), so the loop sat at zero with or without the floor.
We did not change the design to catch the fault. It is caught now because ICOMP gave way, for the
accuracy reasons above, to the divisor offset of the third attempt, which cancels at zero input
(`signoff run signoff/foyrms.toml --only faults`).

## A mismatch sample stalled at start-up

With M3's cascode and the divisor offset in place, one of the 30 mismatch samples of loop_sine
stopped with 'timestep too small' in an isolbox diode of the output mirror, 18 us after EN rose.
Rerun by hand with `chgtol=1e-16`, with `gmin=1e-13` or with a 0.2 us step limit, it finished. The
configuration's [spice] options carry `chgtol=1e-16`, and the 30 seeds of the sign-off all finish
with it. The stall is not cured, though. In the 300-sample run below, 2 seeds (268 and 276) still
stopped the same way in isolbox diodes, and adding `gmin=1e-13` moved the stall to 3 other seeds
(42, 127 and 147) rather than removing it, so gmin was left out. Both stalled seeds of the first set
finished when rerun with a 0.2 us step limit. A stalled run is reported by signoff as a run with
no value, never as a pass.

On the core of the bandwidth landing, seed 23 stopped the same way 31 us into its run, in the
isolbox diode of M3C's well, and cavg_startup at fast_hot in the same diode 335 us in. Both finish
with `chgtol=1e-15`, but cavg_sine at slow_cold then stopped in the isolbox diode of the output
mirror's reference cascode, 193 us in. Adding `gmin=1e-13` finished that run and stopped
cavg_startup again. The three runs were then tried at five charge tolerances: 5e-16 stopped
cavg_sine, while 3e-16, 2e-15 and 5e-15 finished all three. The configuration carries
`chgtol=5e-15`, the nearest to ngspice's default, and the whole sign-off finishes every run with it.
The stall is not understood, and another seed or corner may meet it.

## Mismatch sigma above the limit

The 300-sample run of loop_sine at 20 uA rms, typical
(`signoff sim signoff/foyrms.toml loop_sine --corner typical --at irms=20u --samples 300`), gave a
sigma of 1.83% over the 298 seeds that finished, with a mean of +0.75% and extremes of -4.82% and
+6.66%. The design before M3's cascode and the divisor offset gave 1.83% over 298 seeds as well, so
the change did not move the spread. The 30-seed figures of the sign-off (1.59% before, 2.04% now)
lie on either side of it, as a 30-sample estimate with about 13% relative spread would. The budget
in the plan was 1.15%. The four constant-sum devices are 150 um2 each, short of the 400 um2 that the
budget assumes, and the row stays listed until the mismatch is broken down by device.

## False operating point in a DC sweep

A `.dc` sweep of the whole loop settled with the filter output at VDD. The loop is implicit and its DC
solution is not unique while the filter node floats. Every loop bench is now a transient from
power-on, and `.dc` is kept for open-loop blocks.

## Power-down operating point does not converge

With EN low, `tran` stopped at its operating point. The isolated p-wells of the constant-sum NMOS
float in power-down, and their diodes leave nodes with no DC path. The configuration's [spice]
options carry `rshunt=1e12`, 1 pA/V on every node, which adds well under a nanoampere over the
macro against the 200 nA power-down limit.

## Negated output column

Loop errors read near -200% when the deck wrote `-i(VOUT)` straight from `wrdata`. The deck now forms
`let iout = -i(VOUT)` and writes `iout`.

## Divisor file name not expanded

Inside `foreach`, ngspice did not expand `$divisor` with text after it in the same word, so the
sqdiv_dc deck wrote one file under the literal name. The divisor loop is unrolled, one file for each
divisor.

## Isq diode pulled IDIV2 into triode

With small Isq, a plain diode for the remainder let IDIV2 fall near 0.4 V, and the IDIV2 cascode of
the output mirror left saturation, so the quotient went wrong near Iin = 0. The diode is now
level-shifted, with its gate one VGS below IDIV2 through the follower XQF (biased by XQB), which
holds IDIV2 near 1.2 V.

## Floor cascode in triode

At 30 nA a unit the floor gate sits near 0.5 V and leaves no room for a cascode, so the first cut's
cascoded floor reference ran in triode. It is now a plain diode. The floor is 2% of the divisor at
4 uA rms, so its VDS mismatch against the outputs costs little.

## Filter generator left on in power-down

The filter's V2P node held its invertor partly on with EN low. A PMOS pull-up to VDD on V2P (XSPV in
foyrms_pdown) parks it.

## Squarer output device out of saturation

XQO, the 1:11 Isq output, left saturation at the Isq peak because its cascode, a copy of the diode's
cascode, needed too much VGS. The cascode XQC is now wide and short (W=16u L=2u) for a low VGS.

## Start-up figure refused for its scale

signoff once refused the startup figure `irms_na = 0.00225` as seeming to lack its unit's prefix,
and the bench listed `irms_na` under `as_printed`. Once the divisor offset replaced ICOMP the
settled output was tens of nanoamperes (32.6 to 117.2 nA on the schematic), so the exception no
longer held, and it is gone. The post keeps the output's sign and gives no figure when the means of
the last two 0.5 ms windows differ by more than 2%, since a run that ends before the loop settles
would otherwise read low.

## Zero-input output of the squarer/divider follows the supply

The squarer/divider's output at Iin = 0 rose with VDD, because XPG against XPT and M2 against S2
see different drains and neither has room for a cascode at slow_cold. The constant-sum devices
became two-segment series composites, the turnaround 500u/10u, and 2Ic two copies of the Ic
stack, which took the worst DC transfer error from 7.94% to 5.60% of full scale. The change, its
run and its figures are the first record of the DC transfer row ("DC transfer, attempt 1: drain
sensitivity cut").

## Replica subtraction tried and not kept

A subtraction copied from the V2 stack removed most of the zero-input output but left its cascode
at -83 mV at 2.7 V, slow, -40 C, so it was not kept. It is the second record of the DC transfer
row ("DC transfer, attempt 2: replica subtraction").

## Headroom at 2.7 V, slow, -40 C

At 40 uA rms the remainder ran dry at every zero crossing of the input (the zero-input remainder
was negative at slow_cold), IDIV2 fell to about 0.5 V, and the IDIV2 output cascode and the cascode
of the remainder diode went 79 mV into triode. With the standing current cut as above, the
remainder no longer runs dry and those cascodes keep 710 and 630 mV. Three cascodes were then short.
M3C had 106 mV, because the summing diode at the 60 uA peak held PSUM too low, so the summing mirror
went from 320u/2u to 960u/3u (W/L 320), which gave 161 mV. The cascode of the F sink XQC had 123 mV
and did not move with its own width, since its margin is F - NCAS plus about one threshold. NCAS
was lowered by about 60 mV (its diode XNN from 0.7u to 0.9u wide, and the follower bias XQB with
it), which gave 180 mV. The headroom row now reads 160.7 mV at slow_cold (`signoff sim
signoff/foyrms.toml headroom --corner slow_cold`), on M3C, with M2 at 161.6 mV beside it. XQO, the
device under the F-sink cascode, keeps 140 mV; it is not a cascode and is printed beside the row.

## Mismatch split by device group

The sigma of the RMS error at 20 uA rms, typical, 30 seeds, with mismatch on in one device group at
a time (`python3 benches/mismatch_split.py`, schematic). The first column is the review of the first
landing; the second is the design now, after a longer and wider summing mirror (960u/3u against
320u/2u), the remainder diode and its copy at L = 10 um (XQO 80 um2 against 20 um2), the output
mirror's units as two 1.6u/10u segments in series (32 um2 against 8 um2), and the turnaround at
500u/10u.

| group | before | now |
|---|---|---|
| summing mirror XP1, XP2 and cascodes | 1.10% | 0.72% |
| remainder diode and copy XQ, XQO and cascodes | 1.08% | 0.56% |
| output-mirror reference | 0.52 to 0.68% | 0.33% |
| output units and floor | 0.58% | 0.29% |
| turnaround XPT, XPG | 0.49% | 0.19% |
| pair and M3 | 0.34% | 0.23% |
| V2 stack | 0.27% | 0.17% |
| filter | 0.24% | 0.28% |
| biases and divisor offset | | 0.04% |

The root sum is 1.11%. The sign-off's 30 seeds read 1.01% (`signoff sim signoff/foyrms.toml
loop_sine --corner typical --at irms=20u --samples 30`, schematic). The split was run before the
remainder keep-alive below was added. With the keep-alive and the core extracted, the whole
sign-off's 30 seeds read 1.15%, and the row is met. The 300-seed record on the same
design, with the core extracted (`make mismatch`, 42 minutes on 7 cores), gave a sigma of 0.94%
over the 299 seeds that finished, with a mean of +0.88% and extremes of -1.60% and +3.99%, against
1.83% over 298 seeds before. Seed 89 stopped with 'timestep too small' at node iins, 30 us after
EN rose, so signoff reports that record as not measured.

With the input stage and the 10.5u/3.5u segments of the bandwidth landing, the groups that changed
were split again (`python3 benches/mismatch_split.py 30 -j 2 "input stage mirrors" "input stage
bias and common gates" "pair and M3" "V2 stack"`, schematic): the stage's mirrors XAN, XON, XBP and
XOP 0.33%, the stage's bias and common gates 0.002%, the pair and M3 0.52% (0.23% before) and the
V2 stack 0.42% (0.17% before). The segments, at a ninth of the area, cost more than the stage. The
whole row's 30 seeds are in the README's results.

## Remainder diode's local loop short of phase margin

The local_loops bench (Tian's double injection at QG, with the RMS loop opened at the filter and Iin
held at zero and at both sine peaks) found 40 to 41 degrees at the 4 uA rms peak at typical and
slow_cold, against 45. At a 2 uA remainder the dominant pole sits on IDIV2, and the follower's
pole-zero pair at QG adds the lag, because CFF against the gates of XQ and XQO divides QG by about
0.52 while the follower's gain is 0.80. Raising the follower's bias made it worse (the unity-gain
frequency rose with it), and halving CFF left 28 degrees. A 2 pF cap_cmim from IDIV2 to VSS in
foyrms_v2gen lowered the unity-gain frequency at the peak from 2.6 to 1.4 MHz and gave 55 to 63
degrees and 20 to 23 dB at every corner, with no change to loop_sine beyond 0.01%.

The same bench found no loop at slow_cold, 40 uA rms, Iin = 0. The summing copy fell a fraction of a
nanoampere short of IDIV2, so XQ was off, QG sat at 0 V and IDIV2 at 0.43 V with its output cascode
in triode, which the review of the first landing had seen at every zero crossing. Eleven PMOS units
on PBIAS (XKA, 0.44 uA) now keep XQ on, and one unit of the same line (XKF, 40 nA) returns their
1:11 copy to F, so the quotient does not move. With it, sqdiv_dc reads the zero-input output with its
sign: -21 and -125 nA at 10 and 20 uA divisors at slow_cold, which the keep-alive covers.

Outside CI, the largest remainder of a clipped start-up (EN rising with 80 uA rms applied, about
175 us after enable) was held in a scratch copy of local_loops: 112 uA at slow_cold, 93 uA at
typical and 99 uA at fast_hot. Before the IDIV2 capacitor it gave 59 to 63 degrees and 11.3 to
12.1 dB; with it, 61 degrees or more and 17.6 dB at slow_cold.

## Headroom probes lost in the extracted core

With the core's layout key in the models configuration, the headroom deck stopped with "no such
vector" on every device of the core, because Magic numbers the extracted fingers afresh (X0, X1 and
so on). The headroom bench is now a short command, foyrms/headroom.py, that renames each probe to an
extracted finger with the same model, gate and channel nets before the deck runs. On the extracted
core it reads 160.6 mV at slow_cold, the same as the schematic.

## Planted fault no longer applied

The patch of the drop_double_floor fault named the single IDIV2 output device of the mirror, which
became two series segments, so it no longer applied to the netlist. It was written again against
the segmented mirror and still fails startup_zero (`signoff run signoff/foyrms.toml --only faults`).

## Model fit stuck in a false minimum

The first fit of the squarer/divider law started the simplex at the ideal law and, at the 10 uA
divisor at typical, stopped at a gain of 1.44 with the knee at 3.2 divisors, 14% of the divisor
away from the transistors inside three divisors. The knee and a soft ceiling can trade one for the
other, and the simplex wandered along that valley. The fit now starts from a grid: the knee on a
grid with zero and gain by linear least squares below the ceilings, then knee, ceiling and
sharpness of each polarity on a grid, and only then the simplex on all eight.

## One ceiling shape for both polarities

With a fixed soft ceiling (fourth-power blend) shared by both polarities, the fit missed the
transistors by up to 8% of the divisor inside three divisors at fast_hot and by up to 2.5% at
typical. The transfer flattens sharply at about 35 uA of quotient at typical (19 uA at slow_cold),
while at fast_hot the positive side rolls off early and softly and the negative side runs on to 53
uA. Each polarity now has its own knee, ceiling and sharpness. The fit's worst error inside three
divisors is then 0.2 to 0.7% of the divisor at typical, 0.1 to 2.1% at slow_cold and 0.4 to 2.9%
at fast_hot (20 uA divisor), from the sqdiv_dc results of the extracted core.

## Model decks ran without the model

A backreference in the replacement text of the model deck (NDUT \1) was written out literally, so
the deck held a device with a node named "\1" and no macro at all. ngspice ran it without an error
and the sweep read -100% at every level. The deck builder now writes the model's instance line in
full, and a test checks it.

## DC transfer: the divisor offset retuned, and what is left

No divisor offset other than the built 0.25 uA did better, and no fixed correction can follow the
quad's gain over the square law, which moves with temperature. The third record of the DC
transfer row ("DC transfer, attempt 3: the divisor offset retuned, and what binds") holds the
runs and the analysis, with the drains of XPG and M2 forced to their mates by `make forced-drains`.
The row stands out of reach untrimmed.

## Crest-mode sines read high

The first crest mode, with the divisor at Irms and two XQO copies, read a 10 kHz sine +5.5%, +4.3%
and +2.3% high at 4, 10 and 20 uA rms at typical, and up to +9.0% at fast_hot (`signoff sim
signoff/foyrms.toml loop_sine --corner typical,slow_cold,fast_hot --at irms=4u,10u,20u --at crest=1
--schematic`). A sine in crest mode peaks at 1.4 divisors, and the core's square-law excess is
larger there than over the default mode's 2.8 divisors, which the 1:11 copy was sized for. A
twelfth diode unit XQX, switched in with the crest lines, scales the output by sqrt(11/12), and a
twelfth keep-alive unit XKA2 keeps the keep-alive cancelled at F. The sine now reads -3.61% to
+3.82% from 4 to 20 uA rms over the three corners, core extracted.

## Crest-mode pulse trains read high

A 10 kHz pulse train of crest factor 3 at 10 uA rms read +12.9% and +13.7% at typical in crest mode
(schematic, before XQX), although its peaks stay within three divisors. The filter pole near
1.7 kHz lets the divisor sag between pulses 100 us apart, so each pulse meets a low divisor and its
quotient is inflated; a sine's ripple cancels to first order and a pulse's does not. With 1 nF on
CAVG the same pulses read +1.4% and +2.2% (schematic), which confirmed the cause. With XQX in
place the transistors read +7.5% to +15.3% with CAVG open and -5.9% to -0.6% with 1 nF over the
corners, core extracted. No fix inside the 150 pF of the filter row was found, so the crest mode
asks for a capacitor on CAVG for pulsed inputs, and the row stays listed.

## Headroom bench lost the filter node

When F became the CAVG port of the macro, the headroom deck's probe v(xdut.f) no longer existed and
every headroom run stopped with 'RHS "v(xdut.cavg)" invalid'. A port is named by the net it joins
at the level above, so the deck reads v(CAVG).

## Headroom row counted an idle crest cascode

With XQC2 added to the headroom probes, the default mode's headroom read 34 mV at slow_cold. XQC2
is the crest copy's cascode, and in the default mode its copy is off, so it carries no current and
its source floats. The margin of an idle device says nothing about saturation, so the post counts
XQC2 only in crest mode (it prints its margin in both). The default mode reads 160.6 mV on M3C as
before, and crest mode 150.3 mV at its largest claimed peak, 60 uA at 20 uA rms.

## Model read about 1% low

The model read about 1% below the transistors at typical over the levels. The output mirror's gate
line IF carries about 10 pF of gate capacitance against the reference unit, which is a second pole
between 11 and 57 kHz in the default mode and near 17 kHz at 250 nA in crest mode. The model had no
such pole. It now has the gate line as a node with the reference unit's law and capacitance fitted
from a block run (model_gate), and model_check agrees within 0.74% at every corner.

## Model zero counted the mirror twice

Once sqdiv_dc set the divisor through the output mirror, the zero fitted from it already held
10/11 of the bench mirror's IDIV2 - 2 IDIV, and the model subtracted the same term again at its
own divisor. The extraction takes the bench mirror's share out of the fitted zero.

## Model mirror fit ran away in crest mode

At slow_cold in crest mode IDIV2 reaches only 66.9 uA on the top step of model_mirror instead of
80 uA. A straight line through that step gave kdiv2c of 0.87 and a floor of 2.4 uA, and the model
ran away to 559 uA. The fit now leaves out steps more than 1% of full scale off the line, and the
model does not reproduce that compression.

## The loop read low at 1 MHz

Before this landing a 1 MHz sine read -43 to -58% at 4 uA rms and -6 to -10.5% at 20 uA rms on the
extracted core (the design review's bandwidth finding). The input node carried 5.3 pF of the pair's
gates, M2's source, body and well, and M3's gates, against 30 to 44 uS, a pole at 1.2 to 1.7 MHz, and
the source's 2 pF took 13 to 19% more of the current against the pin's 20 to 25 kohm. Two changes
took it out: a complementary common-gate input stage ahead of the pair, so the pin is no longer the
pair's node, and constant-sum segments of 10.5u/3.5u in place of 30u/10u, so the pair's node PAIR
carries about a ninth of the gate area. The attempts on the way are the notes below.

The loop as it stood, recorded by `make bandwidth` on the design before this landing (typical, core
extracted, the bench's source of 20 Mohm and 2 pF), with the share of the applied current that
entered the pin:

| input frequency | 4 uA rms | 20 uA rms | 40 uA rms | pin share at 4 uA rms |
|---|---|---|---|---|
| 10 kHz | -1.01% | +0.78% | -0.19% | 100.0% |
| 100 kHz | -2.49% | -0.36% | -1.13% | 99.6% |
| 300 kHz | -6.04% | -1.10% | -1.52% | 97.9% |
| 1 MHz | -46.93% | -7.18% | -4.61% | 81.2% |
| 2 MHz | -88.32% | not run | not run | 69.9% |

The two 2 MHz points at 20 and 40 uA rms were stopped by hand: on that core's unmerged extraction
they would have run past signoff's 30 minutes a run. The same record on this landing is
doc/bandwidth.md.

## Input stage: the PMOS common gate in triode

The first cut of the stage held XIP's gate at VSS. With the pin near 0.5 V that left XIP in triode
over most of the negative half, and its source impedance rose with the current, so the stage's
transfer through the bench's source fell to |H(1 MHz)| = 0.95 (AC, schematic, typical). The gate
line VGP is now lifted by one wide NMOS diode, XIGP, so XIP keeps VSD above its saturation voltage
down to the pin's lowest point, and the replica XIPB sets the quiescent current.

## Input stage: short mirrors out of headroom

With the stage's mirrors at W/L = 1 (high overdrive, small capacitance), the diode voltages on PD
and ND at the 57 uA peak left XON and XOP in triode where PAIR swings to its extremes. The mirrors
went to 20u/5u (NMOS) and 20u/2.5u (PMOS), with lower overdrive.

## Input stage: large mirrors too slow

Mirrors of 400 um2 each, sized for the 0.3% that the plan gave the stage on the RMS's mismatch,
carried 1.25 pF of gate on PD and ND, a pole near 7 MHz at 5 uA, and took more at 1 MHz than the
pole of PAIR had. 100 um2 (NMOS, 20u/5u) and 50 um2 (PMOS, 20u/2.5u) put the mirror poles above
20 MHz at the quiescent current. The stage's share of the mismatch, 0.33%, is in "Mismatch split by
device group" above.

## Input stage: cascoded mirrors out of headroom

Cascoded mirrors, as the plan asked for, stopped the stage at 57 uA (the 40 uA rms peak): the
bottom devices went into triode, since PD and ND sit within about 0.6 V of PAIR and PAIR swings from
0.86 to 1.49 V. Without cascodes the mirrors' drain voltages differ by at most 0.6 V, which costs
under 0.5% of gain at these lengths. The stage has no cascodes, and it is class AB: each mirror
passes one polarity and is near off for the other half of the cycle, so its error is a gain on each
half rather than a standing offset.

## XIN out of saturation at the negative peak

The headroom bench prints the stage's margins while each device carries at least 1 uA. At slow_cold
and 40 uA rms XIN is 254 mV short of saturation at the negative peak (`signoff sim
signoff/foyrms.toml headroom --corner slow_cold`, extracted core). XIN is a common gate, not a
cascode: its drain current is the pin's current whatever its VDS, so the mirror still receives it,
and the loop at slow_cold, 40 uA rms reads within the row. The margin is printed beside the row and
not counted in it.

## V2 coupling through M2's gate

An AC run of the core with the loop opened at the filter showed the 1 MHz input reaching V2 through
M2's gate-source capacitance, and predicted that holding V2 would raise the 1 MHz reading at 4 uA
rms by about 1.3%. 3 pF of cap_cmim from V2 to VSS (XCV2 in foyrms_v2gen) was added, but the loop at
1 MHz showed no such gain (schematic, typical), so the coupling was not what limited it. The
capacitor is kept: it draws no current and holds V2 against the input's ripple.

## Shorter segments: the zero-input output grew

With 10.5u/3.5u segments the DC transfer row moved from 2.95 / 2.91 / 5.76% of full scale to
4.84 / 2.51 / 8.04% at typical, slow_cold and fast_hot (extracted core). The zero-input quotient at
fast_hot rose to 81, 167 and 208 nA at 2, 10 and 20 uA divisors: a shorter channel has a larger
drain sensitivity, and the drains of M2 and S2 sit apart (the third DC transfer attempt record).
The row already stood out of reach untrimmed, and its new figures are in signoff/pending. The loop
rows are met, and start-up with zero input stays within its limit.

## Mismatch row missed with the shorter segments

With the 10.5u/3.5u segments and the input stage, the whole sign-off's 30 seeds read a sigma of
1.54% on the extracted core against 1.5% (`signoff sim signoff/foyrms.toml loop_sine --corner
typical --at irms=20u --samples 30`), while the schematic read 1.14% on the same seeds. The two
netlists hold the same devices, so the seeds fall on the devices in another order, and a 30-seed
sigma spreads by about 13%. The split's root sum (the groups above) put the design near 1.3%, too
close to the limit for any set of seeds. The review of the bandwidth plan had said so (B4), and the
mismatch row wins over the 1 MHz target. We took the two largest groups down rather than lengthen
the segments again, since neither sits on the input's path to the pair: the summing mirror went
from 960u/3u to 1280u/4u (W/L 320 kept, 1.78 times the area), and the remainder diode's units from
8u/10u to 16u/10u (twice the area for the 1:11 copy). A mirror's pole does not move a mean, so the
larger gate capacitance on PSUM costs nothing at 1 MHz.

The remainder diode's larger gate cut the phase margin of its local loop to 43.6 degrees at
fast_hot, 40 uA rms (local_loops, against 45), because CFF then divides QG by less. CFF went from
2.4 to 4.8 pF, again about the gate load of XQ and XQO, and local_loops reads 55.3 degrees and
17.0 dB at worst. With both changes the extracted core's 30 seeds read 1.12%. Split again
(`python3 benches/mismatch_split.py 30 -j 6 "summing mirror" "remainder diode and copy"`,
schematic), the summing mirror gives 0.39% (0.72% before) and the remainder diode and its copy
0.49% (0.56% before).
