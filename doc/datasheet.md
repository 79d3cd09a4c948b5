# FoyRMS Current Sense datasheet

FoyRMS is a hard macro on IHP SG13G2 that measures the true RMS of a bipolar sensed current and
returns it as a DC current that sinks into the next stage. It covers 4 to 40 uA rms at 5% from 2.7
to 3.6 V and -40 to 125 C, untrimmed, draws about 86 uA while it runs and a few tens of nanoamperes
when it is disabled, and settles within 3 ms of enable. It is meant for watching converter and
harvester currents without a digitiser.

## How it works

```
 EN ──► pdown ──► clamps on every bias net, shunt on I0 and IIN
 I0 ──► v2gen ──► cascode and filter biases, floor reference, divisor offset, remainder keep-alive
          │ V2 = IDIV + Ic through the turnaround
          ▼                                Isq/11 out of F              If = Irms/40
 IIN ──► sqdiv (pair, V2 stack, M3, summing mirror, remainder) ──► lpf ──────► mirror ──► IRMS
          ▲ ◄── IDIV2 = Irms + 2f ─────────────────────────────────────────────┤
          └ QG from v2gen                                                       └──► IDIV to v2gen
```

The squarer/divider rests on the constant-sum principle of Bult and Wallinga. A stack of two
diode-connected sg13_hv NMOS (S1 and S2) carries the divisor current Id and so sets a voltage V2
equal to two gate-source voltages. The input pair M1 and M2 is wired so that its two gate-source
voltages add up to the same V2: M1 is a diode from the input node to ground, and M2 has its gate at
V2 and its source on the input node. The input current Iin enters that node, so I1 - I2 = Iin.
For square-law devices with a fixed sum of gate-source voltages, the sum of the currents is

    S = I1 + I2 = 2 Id + Iin^2 / (8 Id)    for |Iin| <= 4 Id

so S - 2 Id is the square of the input divided by the divisor. M3 copies I1, a cascoded PMOS mirror
adds it to I2, and the sum is copied onto a node where the output mirror sinks 2 Id. What is left,
the remainder Isq = Iin^2 / (8 Id), runs through the diode XQ, and a 1:11 copy of it is drawn out of
the filter node F. Above 4 Id one device of the pair turns off, S becomes |Iin| and the quotient
grows as |Iin| - 2 Id, so overload and start-up clip without ever reversing.

The loop closes around the divisor. A current-mode low-pass filter (a PMOS current invertor with an
rhigh resistor and a cap_cmim capacitor, pole near 1.7 kHz) averages the drawn quotient into If,
and the output mirror returns 40 If as the output IRMS, 40 If as IDIV2 and 20 If as IDIV. The
divisor is therefore Id = Irms/2. The filter passes a tenth of the quotient and the mirror
multiplies it by 40, so in steady state the mean quotient is Irms/4. With Id = Irms/2 that mean is
also mean(Iin^2) / (4 Irms), so Irms^2 = mean(Iin^2). Take a 20 uA rms sine as an
example: the loop settles at Id = 10 uA, the input peaks at 28.3 uA (2.8 divisors, inside the square
law), the mean quotient is 5 uA, If is 0.5 uA and IRMS is 20 uA. Because the pair and the stack are
biased by currents, the transistor parameters drop out of the result to first order.

Three details take out what the transistors do beyond the square law. At a small divisor the core
runs in moderate inversion, where its quadratic gain is high, so the quotient copy is 1:11 rather
than 1:10. The core also runs at Id + Ic (Ic = 0.25 uA from I0) while IDIV2 carries 2Ic more, which
lowers the gain most where Id is small and cancels at zero input. And the mirror adds a floor f of
about 30 nA to IDIV and 2f to IDIV2, so the divisor never reaches zero while the subtraction stays
exact. The remainder diode takes its gate from IDIV2 through a source follower, which keeps the
cascodes on IDIV2 in saturation, and a 0.44 uA keep-alive holds it on at every zero crossing of the
input, with its 1:11 copy handed back to F.

There is no clocked logic in the macro. The enable path is two transistor inverters in
foyrms_pdown, simulated as transistors in every testbench, so no logic testbench, Icarus reset test
or OpenROAD flow applies.

## Pins

| pin | direction | range | testbench drive or load |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | corner supply |
| VSS | ground | 0 V | |
| IIN | bipolar current in | 4 to 40 uA rms, peak below twice the output, pin near 0.9 V | current source with 20 Mohm and 2 pF to VSS |
| I0 | reference current in | 5 uA, pin near 1 V | 5 uA source with 10 Mohm and 1 pF |
| EN | logic in, high enables | 0 or VDD | 1 kohm source |
| IRMS | current out, sinks | 4 to 40 uA, pin from 0.6 V to VDD | diode-connected sg13_hv_pmos W/L = 20u/2u from VDD with 1 pF |

With EN low, pdown shunts I0 and IIN to VSS, pulls every PMOS gate line to VDD and every NMOS gate
line to VSS, so no branch conducts. I0 may stay applied.

## Operating conditions

| parameter | range |
|---|---|
| supply | 2.7 to 3.6 V |
| temperature | -40 to 125 C |
| reference current I0 | 5 uA |
| input level | 4 to 40 uA rms |
| crest factor | at most 2 (input peak below 4 Id = 2 Irms) |
| input frequency | about 1.1 kHz and above for 5% (see below); the rows are specified at 10 kHz |

## Results

The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, resistors and capacitors
wcs) and fast_hot (ff, 3.6 V, 125 C, bcs). Each figure names its view: schematic (every block a
schematic with estimated wire loads), extracted (the squarer/divider core as drawn and extracted
with capacitance, the other blocks schematic) or model (the Verilog-A model with parameters fitted to
block runs at the same corner).

Unless a row says otherwise, the extracted figures come from `signoff run --release
signoff/foyrms.toml`, the schematic figures from `signoff sim signoff/foyrms.toml loop_sine --schematic`
and `signoff sim signoff/foyrms.toml sqdiv_dc --schematic` at the three corners, and the model
figures from the model_sweep, model_fit and model_crest benches of the same release run.

| row | limit | view | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| RMS error, 10 kHz sine, 4 uA rms | within 5% | schematic | -1.05% | -2.48% | +1.03% |
| | | extracted | -1.03% | -2.46% | +1.05% |
| | | model | -2.09% | -3.26% | -0.56% |
| RMS error, 10 kHz sine, 20 uA rms | within 5% | schematic | +0.77% | +0.65% | +0.69% |
| | | extracted | +0.78% | +0.66% | +0.69% |
| | | model | -0.28% | +0.51% | -0.96% |
| RMS error, 10 kHz sine, 40 uA rms | within 5% | schematic | -0.19% | +0.00% | -1.94% |
| | | extracted | -0.19% | +0.01% | -1.94% |
| | | model | -1.12% | -2.00% | -3.66% |
| RMS error mismatch sigma, 20 uA rms, 30 seeds | at most 1.5% | extracted | 1.15% | | |
| DC transfer for \|Iin\| up to twice the divisor | at most 2% of full scale | schematic | 2.89% | 2.91% | 5.70% |
| | | extracted | 2.93% | 2.91% | 5.75% |
| Largest fall of the quotient up to 8 divisors | at most 0.1% of full scale | extracted | 0.0002% | 0.035% | 0.0006% |
| Saturation margin, 40 uA rms | at least 150 mV | extracted | | 160.6 mV | |
| Local loop phase margin, 4 and 40 uA rms | at least 45 deg | extracted | 56.7 deg | 58.2 deg | 55.0 deg |
| Local loop gain margin, 4 and 40 uA rms | at least 10 dB | extracted | 19.97 dB | 20.06 dB | 19.95 dB |
| Filter pole | 1 to 3 kHz | schematic | 1690 Hz | 1163 Hz | 2546 Hz |
| Filter capacitance | at most 150 pF | schematic | 145.1 pF | | |
| Wake-up, distance from final 3 ms after enable | at most 5% | extracted | 1e-8% | 2e-8% | 3e-7% |
| Start-up with zero input, settled output | at most 200 nA | extracted | 50.7 nA | 32.8 nA | 119.9 nA |
| Overload recovery, 3 ms after the step | at most 5% | extracted | 1e-7% | 2e-7% | 3e-7% |
| Loop step overshoot, 20 to 40 uA rms and back | at most 5% | extracted | 9e-7% | 8e-8% | 1e-6% |
| Power-down supply current, I0 off | at most 200 nA | extracted | | | 38.7 nA |
| Active supply current, 20 uA rms | at most 250 uA | extracted | 86.0 uA | | |
| Model against transistors, 20 uA rms | within 2% | model and extracted | 1.05% | | |
| RMS error from 2 to 40 uA rms, worst (stretch) | within 10% | model | 6.76% | 9.11% | 3.66% |
| RMS error, pulse train of crest factor 3, 10 uA rms (stretch) | within 5% | model | -18.7% | -16.8% | -43.2% |

The wake-up, overload and step figures are tiny because the loop has settled well before the 3 ms
mark. At typical the period-averaged output is within 5% of final 0.3 ms after enable and within
0.1% after 0.5 ms. The mismatch, headroom, local-loop, power-down and active rows are judged at the
corners the specification names. The extracted and schematic views agree within 0.05% on every RMS figure, so
the drawn core adds no error of its own that the benches can see.

![RMS error against input level](plot_rms_level.png)

![Squarer/divider DC transfer at the 10 uA divisor](plot_dc_transfer.png)

![Wake-up at typical, 20 uA rms](plot_wake.png)

The plots are made by `make datasheet` (doc/plots.py), which reruns the transistor benches it needs
with `signoff sim` at the three corners and the model decks on the fitted parameters. The
transistor points of the level plot are the extracted loop_sine runs, and the model lines are the
model at twelve levels.

## Known limits

The crest factor is limited to 2. With the divisor at half the output, the square law holds for
peaks below 4 Id = 2 Irms, and above that the quotient only grows as |Iin| - 2 Id, so peaky
waveforms read low. A sine (crest factor 1.41) uses 71% of the range. On a 10 kHz pulse train of
crest factor 3 at 10 uA rms the model reads 18.7% low at typical, 16.8% at slow_cold and 43.2% at
fast_hot, where the positive side of the core also rolls off early. A divisor at the full output
would reach crest factor 4 at four times the sensitivity to subtraction errors. It is not built.

The input must not be too slow. The filter pole (1.2 to 2.5 kHz over the corners) lets part of the
input's square through to the divisor, and the loop then follows the input rather than its average.
At low frequency the model reads 9.4% low, near the mean of |Iin|, which is 10% below the RMS of a
sine. The model at typical and 20 uA rms stays within 5% from about 1.1 kHz upward (1136 Hz in
`make datasheet`), and at 1 kHz the transistors read -5.09% against -5.52% for the model, both with
the core extracted.

![RMS error against input frequency](plot_rms_frequency.png)

The output ripples at twice the input frequency. At 10 kHz and 20 uA rms it swings 3.0 uA peak to
peak (15% of the output) at typical, so a stage that needs a steady value must average it.

The squarer/divider's own DC transfer misses its 2% of full scale row (5.75% at fast_hot and a
2 uA divisor, 2.93% at typical and 2.91% at slow_cold). Most of it is a zero-input output that
rises with the supply and a gain that drifts with the divisor and the corner. The loop hides much of
it, because the divisor and its subtraction come from the same mirror, so the RMS error stays within
2.5% at every corner. The analysis and the three attempts are in the design failures, and the row
stays open.

Below 4 uA rms, outside the specified range, the output reads lower and lower: the model gives
-6.8% at 2 uA rms at typical and -9.1% at slow_cold, still within the 10% of the stretch row.

The sign-off's LVS cannot read the kit's isolbox, which the three isolated p-wells of the core need.
That item is open with a reason that starts with 'tool:', and `make lvs-standin` stands in for it
(see Layout).

## Verilog-A model

The model is model/foyrms.va, one Verilog-A module with the macro's pins, compiled by OpenVAF into
build/model/foyrms.osdi (`make model`). It writes the loop as its equations: the squarer/divider law
at the divisor IDIV plus the divisor offset Ic, the subtraction of IDIV2 against twice the divisor at
10/11 scale, a floor at minus the keep-alive's share for the remainder that cannot run dry, the
filter as a single pole on a tenth of the quotient, the mirror ratios and floors, the output with a
soft compliance into its load, and the supply current. EN low or I0 missing takes every current to
zero and the supply to its leakage. The model uses continuous-time constructs only.

For a quotient q at loop scale, input x and effective divisor Idc = IDIV + Ic, the law is

    q = zero + g Idc p / (1 + (c g Idc p)^n)^(1/n),   p = (x/Idc)^2 / 8 / sqrt(1 + (x / (k Idc))^2)

where g is the gain over the square law, k a knee in divisors where the transfer bends towards the
clip line, c the reciprocal of a ceiling and n its sharpness. Knee, ceiling and sharpness are set for
each polarity, because at fast_hot the positive side rolls off much earlier than the negative. The
law rises monotonically with |x|, so it clips the way the transistors do.

Every parameter comes from block runs at the corner in use. The extraction (foyrms/extract.py) runs
three block decks through the corner's header and netlist, so the core is the extracted one where
it is drawn, and fits:

| parameters | block run | fit |
|---|---|---|
| zero, gain, knees, ceilings and sharpness at 2, 10 and 20 uA divisors | sqdiv_dc: v2gen and the core with the filter and mirror loading F, slow ramps of Iin to eight divisors each way | grid start, then a simplex on the squared error, points beyond three divisors weighted by a quarter |
| filter gain and offset, krms, kdiv2, kdiv, floors on IDIV2 and IDIV, Ic, supply current, IIN pin voltage | model_mirror: the filter driven by six DC draws from 50 nA to 1 uA, the mirror working into v2gen, the core and the output load | straight lines through the step averages |
| filter pole | lpf: AC current transfer of the filter loaded by the mirror | 3 dB point |

Between the three divisors the squarer parameters are interpolated in the logarithm of the divisor,
and held at the end values outside. The 10/11 subtraction scale and the keep-alive floor are the
design's ratios, and the leakage with EN low is a plain parameter (the powerdown bench holds the
transistors' figure).

The model_fit bench runs the transistor loop and the model side by side at typical on the same
10 kHz, 20 uA rms testbench: 20.153 uA from the transistors (core extracted) and 19.942 uA from the
model, 1.05% apart against 2% allowed. Over the levels the model reads about 1% below the
transistors at typical (see the level plot). In runs of the block decks outside the benches, the law
matches the transistor core within 0.14% on a 10 kHz sine at a fixed 10 uA divisor, and the filter
with the mirror gives the same output under a 10 kHz rectified draw as under its DC mean, so the
difference arises in the closed loop. It was not traced further.

To use the model in a testbench, load the OSDI file (`osdi build/model/foyrms.osdi` in .spiceinit,
or the [spice] osdi key of a signoff configuration) and include a fitted card, which the model
benches write as foyrms_fit.model in their run folders:

    NDUT VDD 0 IIN I0 EN IRMS foyrms_fit

The second planted circuit fault of the sign-off, one unit too many in the IDIV branch of the output
mirror, moves the model with the transistors. The transistor loop at typical and 20 uA rms reads
+9.2%, the model follows through kdiv to +8.3% (model_sweep, from -0.28%), and model_agreement
stays at 0.75%. The sign-off judges a planted fault on a binding row only, and the one binding row
of the model compares it with the transistors, so the fault is caught by the transistor row
rms_typical. The first planted circuit fault (IDIV2 without its doubled floor) is caught by
startup_zero, and the layout fault (the tie strips without their pSD implant) by DRC.

## Layout

![The drawn squarer/divider core](foyrms_sqdiv_layout.png)

The squarer/divider core is drawn by layout/foyrms_sqdiv.py with gdstk. It measures 153.8 um by
245.8 um (37794 um2). Every device whose ratio sets the remainder S - IDIV2 sits in common-centroid
arrays with dummies: the pair, the V2 stack, M3 with its cascode, the summing mirror and the
remainder diode with its copy. M2, S2 and M3C each sit in an isolated p-well on nBuLay with the bulk
on the source, and a substrate tie strip runs under every row. The core has no DRC error in the
kit's deck as the sign-off runs it, and the benches simulate Magic's extraction (capacitance only)
with the isolated wells added by layout/extract_isolbox.py. `make lvs-standin` matches the layout
against a twin schematic without the isolbox lines (20 devices and 10 ports) and counts three
isolated wells against three isolbox instances. Our own measurement of the kit's rules (`make
kit-rules`) puts every N+ area within 8.50 um of a tie, against 20 um for LU.b, and finds no metal
line wide enough for the wide-line spacing rules. The other four blocks are schematics with
estimated wire loads.
