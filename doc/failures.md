# Design failures

Each note below is a failure we met while building FoyRMS, with its cause and the fix. Figures come
from the schematic, since no layout is extracted yet. A figure was made by
`signoff sim signoff/foyrms.toml BENCH --corner CORNER` unless another command is named.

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

signoff refused the startup figure `irms_na = 0.00225` as seeming to lack its unit's prefix. The
settled output with zero input is a few picoamperes, so the startup bench lists `irms_na` under
`as_printed`.
