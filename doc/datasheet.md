# FoyRMS Current Sense datasheet

FoyRMS is a hard macro on IHP SG13G2 that measures the true RMS of a bipolar sensed current and
returns it as a DC current that sinks into the next stage. It covers 4 to 40 uA rms at 5% from 2.7
to 3.6 V and -40 to 125 C, untrimmed, draws about 112 uA while it runs and a few tens of nanoamperes
when it is disabled, and settles within 3 ms of enable. It is meant for watching converter and
harvester currents without a digitiser.

Two options reach beyond that. With CREST high the macro runs in a crest mode, in which pulses up
to three times the RMS stay inside the square law. CAVG brings out the filter's capacitor node, so
a capacitor there extends the input range down to tens of hertz.

## How it works

```
 EN, CREST ──► pdown ──► clamps on every bias net, shunt on I0 and IIN, crest lines QGC, IFC, PBC
 I0 ──► v2gen ──► cascode and filter biases, floor reference, divisor offset, remainder keep-alive
          │ V2 = IDIV + Ic through the turnaround
          ▼                                Isq/11 out of F (CAVG)       If = Irms/40
 IIN ──► sqdiv (input stage, pair, V2 stack, M3, summing mirror, remainder) ──► lpf ──► mirror ──► IRMS
          ▲ ◄── IDIV2 = Irms + 2f (crest: 2 Irms + 2f) ───────────────────────┤
          └ QG from v2gen                                                       └──► IDIV to v2gen
```

The squarer/divider rests on the constant-sum principle of Bult and Wallinga. A stack of two
diode-connected sg13_hv NMOS (S1 and S2) carries the divisor current Id and so sets a voltage V2
equal to two gate-source voltages. The input pair M1 and M2 is wired so that its two gate-source
voltages add up to the same V2: M1 is a diode from the pair's node PAIR to ground, and M2 has its gate at
V2 and its source on PAIR. The input current Iin reaches that node, so I1 - I2 = Iin.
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

The input current does not enter PAIR straight from the pin. A complementary common-gate stage
holds the pin IIN near 1.3 V at about 5 kohm: the NMOS XIN and the PMOS XIP have their sources on
IIN and run at a quiescent 5 uA, set by a replica chain from the PBIAS line. Current out of the pin
flows through XIN, current into it through XIP, and two mirrors (XAN to XON and XBP to XOP) hand
each polarity to PAIR. The stage inverts the input, which the square does not see, and it has no
feedback loop, so it stays resistive at high frequency. The pair's own capacitance now sits on
PAIR, away from the source's 2 pF, and the constant-sum devices are short (two 10.5u/3.5u segments
in series each), so the pole at PAIR stays well above 1 MHz. With EN low the OFF line holds the
stage's NMOS gate line at VSS and PBIAS goes to VDD, so the stage draws nothing.

### Crest mode

With the divisor at Irms/2 the square law holds for peaks below 4 Id = 2 Irms, so the default mode
covers crest factors up to 2. In crest mode (CREST and EN high) the divisor is the whole output,
Id = Irms. The mirror then sinks 40 If into IDIV and 80 If from IDIV2 through 20 and 40 more units,
with the floors unchanged, and a second copy XQO2 doubles the draw from F. The keep-alive's return
to F doubles with it (XKF2), so the keep-alive still cancels. The mode claims peaks up to three
divisors. Past that, M3 leaves saturation at fast_hot, and M2 and M3C lose their headroom at
slow_cold.

A sine in crest mode peaks at only 1.4 divisors, where the core's square-law excess is larger than
over the default mode's 2.8 divisors, and it read 0.4 to 9% high. So a twelfth diode unit XQX and a
twelfth keep-alive unit XKA2 join in crest mode and scale the output by sqrt(11/12), about -4.3%.

Each crest group has its gate switched in foyrms_pdown. The NMOS groups (IFC for the mirror, QGC
for XQO2 and XQX) go between their line and VSS, and the PMOS group (PBC for XKA2 and XKF2) goes
between PBIAS and VDD, since a PMOS gate taken to VSS would turn its unit hard on. The lines carry
no DC current, so the switches add no error. With EN low CREST is ignored, and a change of CREST
while enabled settles like a wake-up.

### External averaging

CAVG is the filter node F. A capacitor from CAVG to VSS adds to the 145 pF on chip and lowers the
filter pole in proportion. The loop's settling and the wake-up slow in the same proportion, and the
lowest input frequency for 5% falls with the pole. Left open, the pin changes nothing but its own
wiring capacitance, and every locked row runs with it open.

There is no clocked logic in the macro. The enable path is two transistor inverters, and the crest
decode a NAND and an inverter, in foyrms_pdown, simulated as transistors in every testbench, so no
logic testbench, Icarus reset test or OpenROAD flow applies.

## Pins

| pin | direction | range | testbench drive or load |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | corner supply |
| VSS | ground | 0 V | |
| IIN | bipolar current in, about 5 kohm | 4 to 40 uA rms, peak below twice the output, pin near 1.3 V (1.0 V at fast_hot, 1.5 V at slow_cold) | current source with 20 Mohm and 2 pF to VSS |
| I0 | reference current in | 5 uA, pin near 1 V | 5 uA source with 10 Mohm and 1 pF |
| EN | logic in, high enables | 0 or VDD | 1 kohm source, 10 ns edges |
| CREST | logic in, high selects crest mode | 0 or VDD, ignored while EN is low | 1 kohm source, 10 ns edges |
| CAVG | filter capacitor node | open, or a capacitor to VSS | open, or 1 nF or 10 nF where a row says so |
| IRMS | current out, sinks | 4 to 40 uA, pin from 0.6 V to VDD | diode-connected sg13_hv_pmos W/L = 20u/2u from VDD with 1 pF |

With EN low, pdown shunts I0 and IIN to VSS, pulls every PMOS gate line to VDD and every NMOS gate
line to VSS, so no branch conducts. I0 may stay applied, and CREST may be at either level.

## Operating conditions

| parameter | range |
|---|---|
| supply | 2.7 to 3.6 V |
| temperature | -40 to 125 C |
| reference current I0 | 5 uA |
| input level | 4 to 40 uA rms; in crest mode 4 to 20 uA rms |
| crest factor | at most 2 (input peak below 4 Id = 2 Irms); in crest mode at most 3 |
| input frequency | from about 1 kHz (model) to 1 MHz at every corner and level for 5% with CAVG open (transistors), to 1.8 MHz at 4 uA rms and at least 2 MHz at 20 and 40 uA rms at typical; from about 16 Hz with 10 nF on CAVG (model); see Known limits; the specification's rows are at 10 kHz |
| capacitor on CAVG | none, or any value to VSS; its leakage adds to the quotient (see below) |

## Results

The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, resistors and capacitors
wcs) and fast_hot (ff, 3.6 V, 125 C, bcs). Each figure names its view: extracted (the
squarer/divider core as drawn and extracted with capacitance, the other blocks schematic with
estimated wire loads), schematic (every block a schematic) or model (the Verilog-A model with
parameters fitted to block runs at the same corner).

The extracted figures and the rows' model figures come from the whole `signoff run
signoff/foyrms.toml` of a `.ci/run` on a fresh clone (the mismatch row with its 30 seeds). The
model's 10 kHz figures at each level come from `make datasheet`, on parameters fitted at the same
corner. CAVG is open and CREST low unless a row says otherwise. Every figure is for devices
without mismatch, except the mismatch sigma row. Mismatch spreads them on a chip: the zero-input
output exceeds 200 nA on some samples at every corner, most often at fast_hot, and at 4 uA rms the
reading can leave 5%.

| row | limit | view | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| RMS error, 10 kHz sine, 4 uA rms | within 5% | extracted | -0.46% | -2.66% | +1.82% |
| | | model | -0.48% | -2.68% | +1.66% |
| RMS error, 10 kHz sine, 20 uA rms | within 5% | extracted | +0.64% | +0.04% | +0.62% |
| | | model | +0.72% | -0.20% | +0.24% |
| RMS error, 10 kHz sine, 40 uA rms | within 5% | extracted | -0.66% | -0.89% | -2.34% |
| | | model | -0.82% | -1.09% | -2.80% |
| RMS error mismatch sigma, 20 uA rms, 30 seeds | at most 1.5% | extracted | 1.12% | | |
| DC transfer for \|Iin\| up to twice the divisor | at most 2% of full scale | extracted | 4.85% | 2.50% | 8.01% |
| Largest fall of the quotient up to 8 divisors | at most 0.1% of full scale | extracted | 0.0030% | 0.0028% | 0.0037% |
| Saturation margin, 40 uA rms | at least 150 mV | extracted | | 166.6 mV | |
| Local loop phase margin, 4 and 40 uA rms | at least 45 deg | extracted | 56.4 deg | 55.3 deg | 58.7 deg |
| Local loop gain margin, 4 and 40 uA rms | at least 10 dB | extracted | 17.14 dB | 17.04 dB | 17.36 dB |
| Filter pole | 1 to 3 kHz | schematic | 1689 Hz | 1162 Hz | 2544 Hz |
| Filter capacitance | at most 150 pF | schematic | 145.1 pF | | |
| Wake-up, distance from final 3 ms after enable | at most 5% | extracted | 8e-6% | 1e-6% | 1e-7% |
| Start-up with zero input, settled output | at most 200 nA | extracted | 91.4 nA | 59.0 nA | 164.9 nA |
| Overload recovery, 3 ms after the step | at most 5% | extracted | 4e-7% | 7e-6% | 1e-7% |
| Loop step overshoot, 20 to 40 uA rms and back | at most 5% | extracted | 7e-5% | 5e-7% | 3e-6% |
| Power-down supply current, I0 off | at most 200 nA | extracted | | | 32.9 nA |
| Active supply current, 20 uA rms | at most 250 uA | extracted | 111.7 uA | | |
| Model against transistors, 20 uA rms | within 2% | model and extracted | 0.08% | | |
| Model against transistors, 4, 20 and 40 uA rms, and 1 kHz and 1 MHz at typical (stretch, our own) | within 2% | model and extracted | 0.16% | 0.24% | 0.48% |
| RMS error from 2 to 40 uA rms, worst (stretch) | within 10% | model | 3.18% | 7.34% | 2.88% |
| RMS error, pulse train of crest factor 3, 10 uA rms, crest mode (stretch) | within 5% | model | 6.07% | 0.18% | 11.41% |

The rows below are our own. loop_fast binds, since it is met, and the others gate nothing. They
hold the specification's limits at converter frequencies and against the options, all on
transistors with the core extracted.

| row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| RMS error, 1 MHz sine, 4 uA rms | within 5% | -2.24% | -4.13% | -0.67% |
| RMS error, 1 MHz sine, 20 uA rms | within 5% | -0.67% | -1.03% | -1.31% |
| RMS error, 1 MHz sine, 40 uA rms | within 5% | -1.80% | -1.89% | -3.89% |
| Crest mode, 10 kHz sine, 4 uA rms | within 5% | +3.33% | -2.08% | +7.68% |
| Crest mode, 10 kHz sine, 10 uA rms | within 5% | +0.87% | -2.87% | +2.88% |
| Crest mode, 10 kHz sine, 20 uA rms | within 5% | -1.84% | -5.11% | -0.72% |
| Crest mode, pulses of crest factor 3, 10 uA rms, positive / negative, CAVG open | within 5% | +8.52% / +8.75% | +0.83% / +1.14% | +15.42% / +11.02% |
| Crest mode, the same pulses with 1 nF on CAVG | within 5% | -1.83% / -1.69% | -6.54% / -6.32% | +0.95% / -1.03% |
| Crest mode, start-up with zero input | at most 200 nA | 160.8 nA | 91.1 nA | 322.8 nA |
| Crest mode, saturation margin, pulses of either sign peaking at 60 uA, 20 uA rms | at least 150 mV | | 186.5 mV | |
| CREST raised and lowered while enabled, distance from final 3 ms later | at most 5% | 7e-6% | 6e-6% | 2e-7% |
| Power-down supply current with CREST high | at most 200 nA | | | 33.1 nA |
| 10 nF on CAVG, 50 Hz sine, 20 uA rms | within 5% | -1.37% | -1.24% | -2.55% |
| 10 nF on CAVG, wake-up to within 5%, 1 kHz sine, 20 uA rms | at most 210 ms (3 ms scaled by the capacitance) | 16 ms | | |
| 10 nF on CAVG, start-up with zero input | at most 200 nA | | | 164.9 nA |

The wake-up, overload and step figures are tiny because the loop has settled well before the 3 ms
mark. At typical the period-averaged output is within 5% of final 0.3 ms after enable and within
0.1% after 0.5 ms. The mismatch, headroom, local-loop, power-down and active rows are judged at the
corners the specification names. At typical the schematic reads -0.458% and +0.644% at 4 and 20 uA
rms (`signoff sim signoff/foyrms.toml loop_sine --corner typical --at irms=4u,20u --samples 0
--schematic`) against -0.456% and +0.645% with the core extracted, so the drawn core adds no error
of its own that the benches can see at 10 kHz.

![RMS error against input level](plot_rms_level.png)

![Squarer/divider DC transfer at the 10 uA divisor](plot_dc_transfer.png)

![Wake-up at typical, 20 uA rms](plot_wake.png)

The plots are made by `make datasheet` (doc/plots.py), which reruns the transistor benches it needs
with `signoff sim` at the three corners and the model decks on the fitted parameters. The
transistor points of the level plot are the extracted loop_sine runs, in the default mode (dots)
and in crest mode (squares), and the model lines are the model at twelve levels.

## External averaging

A capacitor C on CAVG sits in parallel with the filter's own capacitance Cint, so the pole scales
as fp x Cint / (Cint + C), and the loop's settling, wake-up and the lowest input frequency for 5%
scale with it. The table uses the lpf bench's poles and the cap_cmim total of the netlist at each
corner (145.1 pF typical, 10% more at slow_cold and 10% less at fast_hot); the capacitor on CAVG is
taken as ideal.

| capacitor on CAVG | typical | slow_cold | fast_hot |
|---|---|---|---|
| open | 1689 Hz | 1162 Hz | 2544 Hz |
| 1 nF | 214 Hz | 160 Hz | 294 Hz |
| 10 nF | 24.2 Hz | 18.3 Hz | 32.8 Hz |
| 100 nF | 2.45 Hz | 1.85 Hz | 3.32 Hz |

With 10 nF a 50 Hz sine at 20 uA rms reads -1.27%, -0.63% and -2.56% at the three corners, and
the output settles to within 5% of final 15 ms after enable at typical (1 kHz input), against
0.3 ms with CAVG open.

Any current into CAVG other than the quotient adds to it. At 4 uA rms the mean draw at F is about
91 nA, and the loop halves the effect, so 1 nA of leakage costs about 0.55% of the reading (0.11%
at 20 uA rms). The capacitor's own leakage and the leakage of whatever else touches the pin
(a pad's ESD diodes leak a few pA at F's bias at 125 C) should stay well below a nanoampere for a
reading at the low end. The macro holds CAVG near VDD - 1.2 V, never below about 0.78 V, while
enabled and parks it at VDD while disabled, so the capacitor is charged to VDD at each wake-up.

## Known limits

In the default mode the crest factor is limited to 2. With the divisor at half the output, the
square law holds for peaks below 4 Id = 2 Irms, and above that the quotient only grows as
|Iin| - 2 Id, so peaky waveforms read low. A sine (crest factor 1.41) uses 71% of the range. For
crest factors up to 3, crest mode is the choice. In the previous landing, before crest mode, the
model read a 10 kHz pulse train of crest factor 3 at 10 uA rms 18.7% low at typical, 16.8% at
slow_cold and 43.2% at fast_hot.

In crest mode a sine reads within 5% from 4 to 20 uA rms at typical, and at 10 uA rms at every
corner. Since the constant-sum segments were shortened for bandwidth, the core's zero-input quotient
at fast_hot is larger, and crest mode doubles its weight, so the low end reads high there (+7.7% at
4 uA rms). At slow_cold the core's gain near three divisors is lowest, and 20 uA rms reads -5.1%.
So the mode is claimed at 10 uA rms at every corner, and from 4 to 20 uA rms at typical only.
Pulse trains at 10 kHz read high with CAVG open (+8.5% to +15.4% at typical and fast_hot). The
filter pole near 1.7 kHz cannot hold the divisor steady between pulses that are 100 us apart, so it
sags before each pulse and the quotient of the pulse is inflated. Sines are not affected, because
their ripple cancels to first order. With 1 nF on CAVG the pole is about 210 Hz at typical, and the
same pulses read -1.8% and -1.7% at typical, +0.9% and -1.0% at fast_hot, and -6.5% and -6.3% at
slow_cold. The crest mode's zero-input output is about twice the default mode's, 323 nA at
fast_hot. Above 20 uA rms the divisor leaves the core's characterised range, and peaks beyond three
divisors put M3 in triode at fast_hot and take M2 and M3C below 150 mV at slow_cold.

The input must not be too slow. The filter pole (1.2 to 2.5 kHz over the corners) lets part of the
input's square through to the divisor, and the loop then follows the input rather than its average.
At low frequency the model reads about 9.4% low, near the mean of |Iin|, which is 10% below the RMS
of a sine. The model at typical and 20 uA rms stays within 5% from about 1.0 kHz upward (1001 Hz)
with CAVG open, and from 15.6 Hz upward with 10 nF on CAVG (`make datasheet`). At 1 kHz the
transistors read -5.15% against -5.00% for the model, both with the core extracted.

At the top, a converter's switching frequency is in range. A 1 MHz sine reads within 5% at 4, 20
and 40 uA rms at every corner (the loop_fast row of our own: -4.13% at slow_cold and 4 uA rms at
worst, core extracted). At typical the transistors hold 5% up to about 1.8 MHz at 4 uA rms (-2.24%
at 1 MHz, -5.42% at 2 MHz) and up to at least 2 MHz, the highest point run, at 20 and 40 uA rms
(-1.90% and -2.61% there), from `make bandwidth` (doc/bandwidth.md) and `make datasheet`. The
loss at the top is the input path's pole (the stage and PAIR), lowest at the smallest divisor: the model fits it at
8.0, 14.4 and 17.5 MHz at 2, 10 and 20 uA divisors at typical from model_input's sines. The pin
takes 99.8% of the applied current at 1 MHz through the bench's 2 pF. Before the input stage and
the shorter segments, a 1 MHz sine read 47% low at 4 uA rms at typical.

![RMS error against input frequency](plot_rms_frequency.png)

The output ripples at twice the input frequency. At 10 kHz and 20 uA rms it swings 2.9 uA peak to
peak (15% of the output) at typical, so a stage that needs a steady value must average it.

The squarer/divider's own DC transfer misses its 2% of full scale row (8.01% at fast_hot and a
2 uA divisor, 4.85% at typical and 2.50% at slow_cold, with the divisor set through the output
mirror, against 5.76%, 2.95% and 2.91% with the longer segments before the bandwidth work). Most
of the worst figure is a zero-input output from the drains of XPG and M2, which rises with the
supply and the temperature, and the shorter segments' larger drain sensitivity raised it. What
binds once that is gone is the quad's gain over the square law, which moves with temperature, so
no fixed correction meets the row. The loop hides much of it, because the divisor and its
subtraction come from the same mirror, so the RMS error stays within 2.7% at every corner. The row
stands out of reach untrimmed, and the three DC transfer attempt records hold the runs and the
analysis.

The corner figures in Results are for devices without mismatch, and on a chip mismatch spreads
them: the zero-input output exceeds 200 nA on some samples at every corner, most often at fast_hot,
and at 4 uA rms the reading can leave 5%.

Below 4 uA rms, outside the specified range, the output reads lower and lower: the model gives
-3.2% at 2 uA rms at typical and -7.3% at slow_cold, still within the 10% of the stretch row.

The sign-off's LVS cannot read the kit's isolbox, which the three isolated p-wells of the core need.
That item is open with a reason that starts with 'tool:', and `make lvs-standin` stands in for it
(see Layout).

## Verilog-A model

The model is model/foyrms.va, one Verilog-A module with the macro's pins, compiled by OpenVAF into
build/model/foyrms.osdi (`make model`). It writes the loop as its equations: the squarer/divider law
at the divisor IDIV plus the divisor offset Ic, the subtraction of IDIV2 against twice the divisor at
10/11 scale, a floor at minus the keep-alive's share for the remainder that cannot run dry, the
filter as the node CAVG with its own capacitance, fed through a resistance from a level below VDD
and drawn by a tenth of the quotient, the output mirror's gate line with its reference law and gate
capacitance, the mirror ratios and floors of each mode, the output with a soft compliance into its
load, the input pin with its capacitance and the input path's pole, and the supply current. EN low or I0 missing takes every current to zero, the
input pin to its power-down shunt and the supply to its leakage. CREST, taken with EN, switches the
divisor to the whole output, the mirror to its crest-mode ratios, and the draw from CAVG to two
copies of a twelve-unit diode. A capacitor on the CAVG pin adds to the model's own, as it does on
the macro. The model uses continuous-time constructs only.

For a quotient q at loop scale, input x and effective divisor Idc = IDIV + Ic, the law is

    q = zero + g Idc p / (1 + (c g Idc p)^n)^(1/n),   p = (x/Idc)^2 / 8 / sqrt(1 + (x / (k Idc))^2)

where g is the gain over the square law, k a knee in divisors where the transfer bends towards the
clip line, c the reciprocal of a ceiling and n its sharpness. Knee, ceiling and sharpness are set for
each polarity, because at fast_hot the positive side rolls off much earlier than the negative. The
law rises monotonically with |x|, so it clips the way the transistors do.

Every parameter comes from block runs at the corner in use. The extraction (foyrms/extract.py) runs
the block decks through the corner's header and netlist, so the core is the extracted one where it
is drawn, and fits:

| parameters | block run | fit |
|---|---|---|
| zero, gain, knees, ceilings and sharpness at 2, 10 and 20 uA divisors | sqdiv_dc: v2gen and the core, the divisor set through the output mirror, F held where the loop puts it, slow ramps of Iin to eight divisors each way | grid start, then a simplex on the squared error, points beyond three divisors weighted by a quarter; the bench mirror's own subtraction error is taken out of zero |
| input pin voltage and resistance at the same divisors | sqdiv_dc, the IIN pin voltage | a line over three divisors each way |
| input pin capacitance and input pole at the same divisors | model_input: the pin's AC admittance at -1, 0 and +1 divisor, and sines of 2.83 divisors peak at 1 and 2 MHz through the bench's 20 Mohm and 2 pF | the slope of the admittance's imaginary part up to 2 MHz (none where the pin reads resistive, as the common-gate stage does); then the one pole that, behind the pin's share, moves the sine's mean as the transistors' moved |
| filter gain and offset, the resistance and level behind CAVG, the reference law, krms, kdiv2, kdiv, floors on IDIV2 and IDIV, Ic, supply current, in each mode | model_mirror: the filter driven by six DC draws from 50 nA to 1 uA, the mirror working into v2gen, the core and the output load, run with CREST low and high | straight lines through the step averages, leaving out steps that fall off the line by more than 1% of full scale |
| capacitance on CAVG | lpf: AC current transfer of the filter loaded by the mirror | from the 3 dB point and the resistance |
| gate capacitance of the mirror's gate line, in each mode | model_gate: AC transfer from IF to IRMS at a 250 nA draw | from the 3 dB point and the reference law's gm |
| supply leakage and input shunt with EN low | powerdown | the largest step average, and the pin voltage against ±20 uA |

Between the three divisors the squarer and pin parameters are interpolated in the logarithm of the
divisor, and held at the end values outside. The 10/11 subtraction scale, the crest mode's 2 x 11/12
draw and the keep-alive floor are the design's ratios.

Checked against the transistors on the same testbench (the model_check bench, core extracted), the
model differs by 0.16% at typical, 0.24% at slow_cold and 0.48% at fast_hot at worst, over 4, 20 and
40 uA rms at 10 kHz and, at typical, 20 uA rms at 1 kHz and at 1 MHz (0.09% there, in a run of the
bench at typical). The locked model_agreement row (20 uA rms, typical) reads 0.08%. The mirror's gate line was the missing piece before. Its gate capacitance of
about 10 pF against the reference unit is a second pole at 11 to 57 kHz, and the model without it
read about 1% low.

These limits rest on the model alone: the RMS error from 2 to 40 uA rms (the level plot's lines and
the stretch row model_range), the lowest input frequency for 5% with CAVG open and with 10 nF, and
the model_crest row. The specification's binding rows and every row of our own above are on
transistors.

To use the model in a testbench, load the OSDI file (`osdi build/model/foyrms.osdi` in .spiceinit,
or the [spice] osdi key of a signoff configuration) and include a fitted card, which the model
benches write as foyrms_fit.model in their run folders:

    NDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms_fit

The second planted circuit fault of the sign-off, one unit too many in the IDIV branch of the output
mirror, moves the model with the transistors through kdiv. In the previous landing's run the
transistor loop at typical and 20 uA rms read +9.2% and the model +8.3%, with model_agreement at
0.75%. The sign-off judges a planted fault on a binding row only, and the one binding row of the
model compares it with the transistors, so the fault is caught by the transistor row rms_typical.
The first planted circuit fault (IDIV2 without its doubled floor) is caught by startup_zero, and the
layout fault (the tie strips without their pSD implant) by DRC.

## Layout

![The drawn squarer/divider core](foyrms_sqdiv_layout.png)

The squarer/divider core is drawn by layout/foyrms_sqdiv.py with gdstk. It measures 185.3 um by
340.2 um (63037 um2). The devices of the core whose ratios set the remainder S - IDIV2 sit in
common-centroid arrays with dummies: the pair, the V2 stack, M3 with its cascode, the summing
mirror in A B B A rows and the remainder diode with its copies. XQO keeps the centre of XQ's array,
so the default mode's pair is exact. The crest units XQO2 and XQX share the middle row, and the
crest mode's pair (XQ with XQX against XQO with XQO2) is 1.88 um apart. The input stage's mirrors
are A B B A islands, and XIPB and XIP each sit in an NWell on its own source. M2, S2 and M3C each
sit in an isolated p-well on nBuLay with the bulk on the source, and a substrate tie strip runs
under every row. The core has no DRC error in the kit's deck as the sign-off runs it, and the
benches simulate Magic's extraction (capacitance only), its parallel fingers merged into the
schematic's form, with the isolated wells added by layout/extract_isolbox.py. `make lvs-standin`
matches the layout against a twin schematic without the isolbox lines and counts three isolated
wells against three isolbox instances. Our own measurement of the kit's rules (`make kit-rules`)
puts every N+ area within 16.50 um of a tie, against 20 um for LU.b, and finds no metal line wide
enough for the wide-line spacing rules.

![The five blocks, each as drawn: the core, the output and feedback mirror, the V2 generator, the filter and power-down](foyrms_blocks_layout.png)

The other four blocks are drawn the same way, each by its own script (`make layout-png` places them
side by side for the picture above, which is no top cell). The output and feedback mirror is an
array of 11 rows of unit slots that mirror about the reference unit, with IDIV2's units on both
sides of each IDIV unit and every unit's current running the same way, and each cascode group in
its own isolated p-well above the array. The V2 generator holds XPT and XPG in five rows that read
the same both ways, the Ic stacks beside the I0 diode, the keep-alive units around their returns,
and its three MIM capacitors beside the transistors. The filter is its 18 MIM devices in a 3 by 6
array above the constant-sum invertor, the subtract mirror and the rhigh serpentine, and power-down
is two NMOS rows and one PMOS row. Each signs off on its own extraction: the mirror's floor reads
29.6 to 30.5 nA (at most 100 nA), the V2 generator's headroom 166.6 mV at slow_cold, the filter's
pole 1160 to 2539 Hz, and power-down 35.8 nA at fast_hot. The loop of the results above still runs
these four on their schematics with estimated wire loads, so the whole loop on extracted blocks is
the next step.
