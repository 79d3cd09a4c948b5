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
constant-sum law is exact only in strong inversion.

So far the Isq output copy is 1:11, one unit more than the loop's nominal 1:10, which scales the
correction with the quotient, and ICOMP (20 nA from I0) stays at F. The dc_transfer row is still
missed, at 17.5% of full scale with a 2 uA divisor at typical, and is listed in signoff/pending. A
correction inside the squarer is the next step.

To see how much ICOMP carries, we disconnected it in a scratch copy. At typical, startup then settled
at 36.2 nA and loop_sine at 4 uA rms read +6.69%, against 0.002 nA and -3.71% with ICOMP in place
(the startup bench and `loop_sine --at irms=4u`).

We also tried moving the correction into the divisor, in a scratch copy. ICOMP was removed, and
v2gen sourced Ic = 0.5 uA into the V2 stack (25 PMOS units of the bias line) and sank 2Ic = 1 uA
from IDIV2 (two units of the I0 diode), so the offset cancels at Iin = 0 and the R1 slip would show
at zero input. The loop moved little (4 uA rms: -3.46% typical, -6.47% slow_cold, +0.45% fast_hot),
but startup_zero broke at 262 nA at fast_hot (145 nA at typical, 79 nA at slow_cold), so we did not
keep it. The core's own output at Iin = 0 grows with the divisor (66, 154 and 167 nA at divisors of
2, 10 and 20 uA at typical, in the sqdiv_dc bench), and raising the divisor at zero input exposes it.
The likely cause, not yet shown by a run of its own, is the drain voltage of M2 and M3, which sit
near PSUM while the generator's devices sit at one VGS. That offset is also 6.7% of full scale in
the DC transfer at a 2 uA divisor, so the squarer's own cascoding comes before any further
correction.

## The planted R1 fault is not caught

With the doubled floor dropped from IDIV2 (tests/cases/drop_double_floor.patch), the output with
zero input still settles at 1.6 nA at fast_hot, far below 200 nA
(`signoff run signoff/foyrms.toml --only faults`). ICOMP sources 20 nA into F, more than the fault's
excess there (2f/11, about 5.5 nA), so the loop sits at zero with or without the floor. The miss is
listed in signoff/pending. We do not change the design to catch it. It should be caught once ICOMP
gives way to a correction inside the squarer.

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
