# DC transfer, attempt 3: the divisor offset retuned, and what binds

## What changed

The divisor offset Ic is the one correction that acts on the squarer/divider's gain at every
divisor: the core runs at Id + Ic while IDIV2 carries 2Ic more, so it cancels at zero input and
lowers the gain most where Id is small. In scratch copies of foyrms_v2gen we made Ic one I0 unit
(0.5 uA), four stacked units (0.125 uA) and nothing, with 2Ic following.

## Run and figures

`signoff sim signoff/foyrms.toml sqdiv_dc --corner typical,slow_cold,fast_hot`, core extracted, in
the bench of that time (divisor and twice the divisor from bench sources). Worst error in % of
full scale:

| Ic | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 11.94% | 10.00% | 14.99% |
| 0.125 uA | 5.98% | 4.08% | 9.03% |
| 0.25 uA, as built | 2.93% | 2.91% | 5.75% |
| 0.5 uA | 9.03% | 11.08% | 6.36% |

## Kept

The built 0.25 uA is the best of the four and stays. A larger Ic helps the 10 and 20 uA divisors
and overcorrects the 2 uA divisor, where its share of the core's current is largest. No value
meets the row.

## What binds

The worst figure, 5.75% at fast_hot and a 2 uA divisor, is mostly not a gain error. It is the
output at zero input, which rises with the supply and the temperature. Its causes are the drains
that the subtraction compares: XPG (drain at V2) against the turnaround diode XPT, and M2 (drain
at PSUM) against the stack's S2 (a diode at V2), with a small share from the drains of the Ic
stacks. Each can be removed in a diagnostic by holding the drain at its mate's voltage with a
controlled source in series. `make forced-drains` (benches/forced_drains.py) does this on the
schematic, in the sqdiv_dc bench that sets the divisor through the output mirror. Worst error in %
of full scale, with the zero-input output at the 2, 10 and 20 uA divisors:

| case | typical | slow_cold | fast_hot |
|---|---|---|---|
| as built | 2.91% (25.7, 53.2, 54.0 nA) | 2.90% (7.6, -21.1, -125.4 nA) | 5.71% (51.8, 101.4, 133.4 nA) |
| XPG forced | 2.19% (16.9, 29.2, 31.4 nA) | 3.10% (5.3, -8.2, -45.4 nA) | 4.27% (33.2, 52.9, 65.6 nA) |
| M2 forced | 2.16% (12.3, 27.9, 32.1 nA) | 3.04% (3.1, -12.3, -79.4 nA) | 4.05% (32.8, 62.8, 89.2 nA) |
| both forced | 1.81% (3.5, 3.9, 9.5 nA) | 3.24% (0.8, 0.6, 0.9 nA) | 4.56% (14.3, 14.3, 21.4 nA) |

At fast_hot and 2 uA the zero-input output alone is 51.8 nA, 5.2% of the 1 uA full scale, and it
falls to 1.4% with both drains forced. The two drains carry about equal shares, and the rest is
the Ic stacks and leakage.

With the offset gone, what is left is the quad's own gain over the square law. At the 10 and
20 uA divisors it falls with temperature through mobility reduction, so the transfer runs high at
slow_cold (3.24% at 10 uA with both drains forced) and low at the top of the positive range at
fast_hot (4.56% at 20 uA). At the 2 uA divisor the core is in moderate inversion, and its excess
stays near the same value at every corner. The 1:11 copy and Ic are fixed ratios, so they cannot
follow a gain that moves with temperature. With an offset and a gain fitted to each corner and
divisor on its own, the earlier release run left 1.0 to 1.9% of full scale, and those fitted gains
spread from 0.967 to 1.035. To stay within 2% untrimmed, the gain would have to hold within about
0.3% over the corners, which a fixed correction in this core cannot do.

The row stands out of reach untrimmed. Since the sqdiv_dc bench sets the divisor through the output
mirror, with its floors and its 2:1, the figures on the extracted core are 2.95%, 2.91% and 5.76%
of full scale at typical, slow_cold and fast_hot (`signoff run signoff/foyrms_sqdiv.toml`), against
2.93%, 2.91% and 5.75% with the divisor from bench sources. Reaching it would take both the
offset removed at its cause and a gain correction that follows temperature.
