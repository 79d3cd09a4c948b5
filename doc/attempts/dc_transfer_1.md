# DC transfer, attempt 1: drain sensitivity cut

## What changed

The squarer/divider's output at zero input rose with VDD and carried most of the error at a small
divisor. Every pair of devices whose currents are subtracted to form the remainder should see
equal drains, and two did not: the turnaround copy XPG (drain at V2) against its diode XPT, and M2
(drain at PSUM, which follows VDD) against the stack's S2 (a diode at V2). Neither has room for a
cascode at 2.7 V, slow, -40 C, so we cut the drain sensitivity instead.

- The eight constant-sum devices (M1, M2, M3, M3C, S1, S2 and their matches) became two 30u/10u
  segments in series, W/L kept at 1.5. The drain segment takes almost all of VDS.
- The turnaround XPT and XPG went from 200u/4u to 500u/10u.
- 2Ic is taken by two copies of the Ic stack rather than one unit (a 1.9% ratio error before).

The change landed in the commit "Move the V2 stack into the squarer/divider, the follower into the
V2 generator; series composites, L=10u turnaround, 2Ic from two Ic stacks".

## Run and figures

sqdiv_dc at the three corners, schematic, in the bench of that time (divisor and twice the divisor
from bench sources, quotient drawn from the filter's input). Worst error in % of full scale:

| | typical | slow_cold | fast_hot |
|---|---|---|---|
| before (M3 cascoded, Ic = 0.25 uA, 1:11 copy) | 5.10% | 2.97% | 7.94% |
| after | 2.85% | 2.91% | 5.60% |

The zero-input output at typical and a 2 uA divisor fell from 32, 49 and 57 nA to 15, 25 and
31 nA at 2.7, 3.3 and 3.6 V. Forcing each drain to its mate's voltage in a scratch copy showed the
two drains still carried about equal shares of what was left.

## Kept

Yes. It took the supply slope of the zero-input output down by about a third and the worst error
from 7.94% to 5.60%, with no cost in headroom. The row stayed missed.
