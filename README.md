# FoyRMS Current Sense

FoyRMS is a hard macro on IHP SG13G2 that returns the true RMS of a bipolar sensed current
(4 to 40 uA rms) as a DC output current. It is aimed at 5% accuracy from 2.7 to 3.6 V and -40 to
125 C, untrimmed. Two matched sg13_hv NMOS hold a constant gate-source sum V2, so their current sum
is a square of their difference. With the divisor subtracted twice this forms a squarer/divider,
which we close as an implicit RMS loop whose divisor is the filtered output. Because every
square-law cell is biased by currents, K and VT drop out of the result to first order. With EN low
no branch conducts, and the macro wakes within 3 ms. A common-gate input stage keeps the pin's
capacitance off the squarer, so a converter's current at 1 MHz still reads within 5%.

Two options go beyond the specification. CREST high selects a crest mode, in which the divisor is
the whole output rather than half of it, so pulses up to three times the RMS stay inside the
square law. CAVG brings the filter's capacitor node out, so a capacitor to VSS there lowers the
filter pole for slow inputs.

```
 EN, CREST ──► pdown ──► clamps on every bias net, shunt on I0 and IIN, crest lines QGC, IFC, PBC
 I0 ──► v2gen ──► NCAS, PCAS, PBIAS, IBLPF, IFLOOR, Ic into the turnaround, 2Ic out of IDIV2,
          │        keep-alive Ika into IDIV2 and Ika/11 into F, QG one VGS below IDIV2
          │ V2 = IDIV + Ic through the turnaround
          ▼                                Isq/11 out of F (CAVG)       If = Irms/40
 IIN ──► sqdiv (input stage, pair, V2 stack, M3, summing mirror, remainder) ──► lpf ──► mirror ──► IRMS
          ▲ ◄── IDIV2 = Irms + 2f (crest: 2 Irms + 2f) ───────────────────────┤
          └ QG from v2gen                                                       └──► IDIV to v2gen
```

| cell | function | drawn | size (um) | area (um2) |
|---|---|---|---|---|
| foyrms_v2gen | the divisor turnaround (the V2 stack's current source), the biases from I0, the divisor offset, 3 pF on V2, the remainder diode's follower with its compensation, and the remainder keep-alive with its crest units | yes | 278.4 x 188.0 | 52350 |
| foyrms_sqdiv | complementary common-gate input stage with its two mirrors, constant-sum pair, V2 stack, M3 and its cascode, cascoded summing mirror, remainder diode and its 1:11 copy out of F, and the crest units of both | yes | 185.3 x 340.2 | 63037 |
| foyrms_lpf | PMOS current invertor with an rhigh and cap_cmim low-pass, sourcing If | yes | 225.1 x 552.2 | 124289 |
| foyrms_mirror | NMOS unit group: 40 If to IRMS and IDIV2, 20 If to IDIV, floor f on IDIV and 2f on IDIV2, and 40 and 20 crest units more on IDIV2 and IDIV | yes | 350.1 x 140.7 | 49267 |
| foyrms_pdown | enable buffer and its OFF line, power-down switches, and the crest decode with its line switches | yes | 28.2 x 48.2 | 1357 |

| pin | direction | range | testbench drive or load |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | corner supply |
| VSS | ground | 0 V | |
| IIN | bipolar current in, about 5 kohm | 4 to 40 uA rms (crest mode 4 to 20 uA rms), pin near 1.3 V | current source with 20 Mohm and 2 pF to VSS |
| I0 | reference current in | 5 uA, pin near 1 V | 5 uA source with 10 Mohm and 1 pF |
| EN | logic in, high enables | 0 or VDD | 1 kohm source, 10 ns edges |
| CREST | logic in, high selects crest mode | 0 or VDD, ignored while EN is low | 1 kohm source, 10 ns edges |
| CAVG | filter capacitor node | open, or a capacitor to VSS | open in every locked row; 1 nF or 10 nF in the rows that say so |
| IRMS | current out, sinks | 4 to 40 uA, pin from 0.6 V to VDD | diode-connected sg13_hv_pmos W/L = 20u/2u from VDD with 1 pF |

The top level is spice/foyrms.spice. Each block is a hand-written SPICE subcircuit in spice/, and
each bench is a plain ngspice deck in benches/ (the headroom bench is a short Python command around
its deck, so that its probes find the devices of the blocks as extracted). Every block is drawn
by its own short script in layout/, on the drawing primitives of layout/primitives.py, with its
ratio devices in common-centroid arrays with dummies and a tie strip under every row. The core
holds three isolated p-wells (M2, S2 and M3C, each with its bulk on its source), and the output and
feedback mirror one for each of its four cascode groups. The other ratios that set the remainder
are drawn in their blocks: IDIV2's units interleaved with IDIV's in the mirror, and XPT and XPG in
rows that read the same both ways in the V2 generator. Each drawn block has its own configuration,
signoff/foyrms_BLOCK.toml, with its locked row judged on its own extraction. The loop of
signoff/foyrms.toml runs the core extracted and, until the next step, the other four blocks on
their schematics with estimated wire loads between blocks.

The core works in moderate inversion at small divisors, where its quadratic gain runs high. Two
corrections take most of that out, and both vanish at zero input. The quotient copy is 1:11, one
unit above the loop's nominal 1:10, so the sqdiv_dc bench judges the quotient at the loop's scale of
10 times the drawn copy. And the core runs at Id + Ic (Ic = 0.25 uA from I0) while IDIV2 carries 2Ic
more, which lowers the gain most where Id is small. Every constant-sum device is two 10.5u/3.5u segments
in series, which halves the drain sensitivity that the pair shares with its references.

The pin is not the pair's node. A complementary common-gate stage (XIN, XIP, at a quiescent 5 uA
set by the replica chain XIQ, XINB, XIPB and XIGP) holds IIN near 1.3 V at about 5 kohm, and two
mirrors hand each polarity of its current to the pair's node PAIR, inverted, which the square does
not see. The stage has no feedback loop and no cascodes, and with EN low its gate line VGN is held
at VSS by the OFF line. Before it, the pin carried the pair's 5.3 pF and a 1 MHz sine read 43 to
58% low at 4 uA rms; with it, the source's 2 pF no longer divides the current, and the segments'
length sets the pole at PAIR: 3.5 um was chosen against 4.5 um by the trade between that pole and
the mismatch.

The remainder diode XQ takes its gate QG from IDIV2 through a source follower, so IDIV2 stays high
enough for the cascodes on it. That forms a local loop, compensated by a capacitor that bypasses the
follower and 2 pF on IDIV2. A keep-alive of 0.44 uA from eleven PMOS units keeps XQ on at every zero
crossing, and one unit of the same gate line returns its 1:11 copy to F.

In crest mode (CREST and EN high) the divisor is Id = Irms. Twenty more output-mirror units join
IDIV (40 If) and forty more join IDIV2 (80 If), with the floors unchanged. A second copy XQO2 doubles
the draw from F, a second keep-alive return XKF2 cancels the doubled copy of the keep-alive, and
a twelfth diode unit XQX with a twelfth keep-alive unit XKA2 scales the output by sqrt(11/12). The
last pair is there because a sine in crest mode only reaches 1.4 divisors, where the core's
square-law excess is larger than over the default mode's 2.8 divisors, and it read 0.4 to 9%
high without it. Each crest unit group has its gate switched in foyrms_pdown: NMOS groups between their
line (QG, IF) and VSS, the PMOS group between PBIAS and VDD, since a PMOS gate at VSS would turn
its unit hard on. The lines carry no DC current, so the switches add no error. The mode claims
peaks up to three divisors. Beyond that M3 leaves saturation at fast_hot and M2 and M3C lose their
margin at slow_cold. A change of CREST while enabled settles like a wake-up.

CAVG is the filter's capacitor node F. A capacitor from CAVG to VSS adds to the 145 pF on chip
and lowers the pole in proportion, to about 24 Hz with 10 nF at typical, and the wake-up slows in
the same proportion. Any leakage into CAVG adds to the quotient, and 1 nA costs about 0.55% at
4 uA rms. Left open, the pin changes nothing but its own wiring capacitance.

There is no clocked logic in the macro. The enable path is two transistor inverters, and the crest
decode a NAND and an inverter, inside foyrms_pdown, simulated in every bench, so no logic
testbench, Icarus reset test or OpenROAD flow applies.

The Verilog-A model, model/foyrms.va, writes the loop as its equations, with the CREST and CAVG
pins, and is compiled by OpenVAF. Its parameters are never typed in: each model bench first runs
the blocks at its own corner through the sign-off's netlist (the squarer/divider's DC transfer at
2, 10 and 20 uA divisors on the extracted core, the input pin's AC admittance and 1 and 2 MHz sines
through it at the same divisors, the filter and mirror at six DC points in each mode, the filter's
and the mirror gate line's AC transfers, and power-down) and fits them with foyrms/extract.py. The
sines give the model its input pole, so it follows frequency. model_fit compares the model with the
transistor loop at typical, model_check at 4, 20 and 40 uA rms at every corner and, at typical, at
1 kHz and 1 MHz, and model_sweep and model_crest carry the long records on the model alone.

## Results

Figures from the whole `signoff run signoff/foyrms.toml` and `signoff run
signoff/foyrms_sqdiv.toml` of a `.ci/run` on a fresh clone (the mismatch row with its 30 seeds).
In both, foyrms_sqdiv is Magic's extraction of the drawn core (capacitance only) with
its isolated wells added by layout/extract_isolbox.py, and the other four blocks are schematics
with estimated wire loads. signoff labels every row of the models configuration "on the
schematic", because four of the five blocks are. The model rows run the Verilog-A model on
parameters fitted to block runs at the same corner. CREST is low and CAVG open in every row of
the specification. Every figure is for devices without mismatch, except the mismatch sigma row.
Mismatch spreads them on a chip: the zero-input output exceeds 200 nA on some samples at every
corner, most often at fast_hot, and at 4 uA rms the reading can leave 5%. The datasheet
(doc/datasheet.md) adds the plots and the known limits.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| RMS error, 10 kHz sine, 4 uA rms | within 5% | -0.46% | -2.66% | +1.82% | met |
| RMS error, 10 kHz sine, 20 uA rms | within 5% | +0.64% | +0.04% | +0.62% | met |
| RMS error, 10 kHz sine, 40 uA rms | within 5% | -0.66% | -0.89% | -2.34% | met |
| RMS error mismatch sigma, 20 uA rms, 30 samples | at most 1.5% | 1.12% | | | met |
| DC transfer, worst over 2, 10 and 20 uA divisors | at most 2% FS | 4.85% | 2.50% | 8.01% | out of reach untrimmed |
| Clip reversal up to 8 times the divisor | at most 0.1% FS | 0.0030% | 0.0028% | 0.0037% | met |
| Saturation margin at 40 uA rms | at least 150 mV | | 166.6 mV | | met |
| Local loop phase margin, 4 and 40 uA rms | at least 45 deg | 56.4 deg | 55.3 deg | 58.7 deg | met |
| Local loop gain margin, 4 and 40 uA rms | at least 10 dB | 17.14 dB | 17.04 dB | 17.36 dB | met |
| Filter pole | 1 to 3 kHz | 1689 Hz | 1162 Hz | 2544 Hz | met |
| Filter capacitance | at most 150 pF | 145.1 pF | | | met |
| Wake-up, distance from final at 3 ms | at most 5% | 8e-6% | 1e-6% | 1e-7% | met |
| Start-up with zero input | at most 200 nA | 91.4 nA | 59.0 nA | 164.9 nA | met |
| Overload recovery, 3 ms after the step | at most 5% | 4e-7% | 7e-6% | 1e-7% | met |
| Loop step overshoot | at most 5% | 7e-5% | 5e-7% | 3e-6% | met |
| Power-down supply current | at most 200 nA | | | 32.9 nA | met |
| Active supply current | at most 250 uA | 111.7 uA | | | met |
| Model against transistors, 20 uA rms | within 2% | 0.08% | | | met |
| RMS error from 2 to 40 uA rms, model (stretch) | within 10% | 3.18% | 7.34% | 2.88% | met |
| RMS error, crest factor 3 at 10 uA rms, model in crest mode (stretch) | within 5% | 6.07% | 0.18% | 11.41% | missed at typical and fast_hot |

The rows of our own hold the specification's limits against the options and at converter
frequencies, on transistors with the core extracted unless they say model. loop_fast binds, since
it is met. The others are stretch rows and gate nothing.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| RMS error, 1 MHz sine, 4, 20 and 40 uA rms | within 5% | -2.24 to -0.67% | -4.13 to -1.03% | -3.89 to -0.67% | met |
| Crest mode, 10 kHz sine, 4, 10 and 20 uA rms | within 5% | -1.84 to +3.33% | -5.11 to -2.08% | -0.72 to +7.68% | missed at slow_cold and fast_hot |
| Crest mode, pulses of crest factor 3, 10 uA rms, either polarity | within 5% | +8.52%, +8.75% | +0.83%, +1.14% | +15.42%, +11.02% | missed |
| The same pulses with 1 nF on CAVG | within 5% | -1.83%, -1.69% | -6.54%, -6.32% | +0.95%, -1.03% | missed at slow_cold |
| Crest mode, start-up with zero input | at most 200 nA | 160.8 nA | 91.1 nA | 322.8 nA | missed at fast_hot |
| Crest mode, saturation margin, pulses of either sign peaking at 60 uA | at least 150 mV | | 186.5 mV | | met |
| CREST raised and lowered while enabled, distance from final 3 ms later | at most 5% | 7e-6% | 6e-6% | 2e-7% | met |
| Power-down supply current with CREST high | at most 200 nA | | | 33.1 nA | met |
| 10 nF on CAVG, 50 Hz sine, 20 uA rms | within 5% | -1.37% | -1.24% | -2.55% | met |
| 10 nF on CAVG, wake-up to within 5% of final | at most 210 ms | 16 ms | | | met |
| 10 nF on CAVG, start-up with zero input | at most 200 nA | | | 164.9 nA | met |
| Model against transistors, 4, 20 and 40 uA rms, and 1 kHz and 1 MHz at typical | within 2% | 0.16% | 0.24% | 0.48% | met |

In crest mode a sine reads within 5% from 4 to 20 uA rms at typical, and at 10 uA rms at every
corner. At the ends it reads high at fast_hot and 4 uA rms, where the zero-input quotient of the
shorter constant-sum segments weighs most, and low at slow_cold and 20 uA rms. Pulse trains read
high with CAVG open, because the filter pole near 1.7 kHz lets the divisor sag between pulses
100 us apart. With 1 nF on CAVG they read within 5% at typical and fast_hot, and 6.3 to 6.5% low at
slow_cold. The crest mode's zero-input output is about twice the default mode's, 323 nA at
fast_hot. These misses are recorded in signoff/pending.

All three planted faults are caught in the sign-off: IDIV2 without its doubled floor by
startup_zero, one unit too many in the IDIV branch of the output mirror by rms_typical, and the
tie strips without their pSD implant by DRC. signoff judges a planted fault on a binding row only,
and the model's one binding row compares it with the transistors, so the row named for the second
fault is the transistors' rms_typical.

The drawn core is 185.3 um by 340.2 um (63037 um2). It has no DRC error in the kit's deck as
signoff runs it, and its own configuration judges the DC transfer row on it alone (the same figures
as above). The sign-off's LVS cannot read the isolbox of the schematic, so that item is pending with
a reason that starts with 'tool:'. In its place, `make lvs-standin` matches the layout against a
twin schematic without the isolbox lines and counts three isolated wells against three isolbox
instances. Our own measurement of the kit's rules (`make kit-rules`) puts every N+ area within
16.50 um of a tie (LU.b asks for 20 um), and the core has no metal line wide enough for the
wide-line spacing rules.

The other four blocks are signed off on their own extractions in their own configurations, with
the rest of the loop on schematics (`signoff run signoff/foyrms_BLOCK.toml`):

| block | row | limit | typical | slow_cold | fast_hot | verdict |
|---|---|---|---|---|---|---|
| foyrms_mirror | floor on IDIV, no filter output | at most 100 nA | 29.95 nA | 29.57 nA | 30.52 nA | OPEN: LVS through the stand-in (4 isolated wells) |
| foyrms_v2gen | saturation margin at 40 uA rms | at least 150 mV | | 166.6 mV | | PASS |
| foyrms_lpf | filter pole | 1 to 3 kHz | 1686 Hz | 1160 Hz | 2539 Hz | PASS |
| foyrms_pdown | power-down supply current | at most 200 nA | | | 35.8 nA | PASS |

Each has no DRC error in the kit's deck as signoff runs it, and `make kit-rules` puts every N+ area
within 10.50, 9.35, 10.50 and 4.50 um of a tie in the mirror, the V2 generator, the filter and
power-down. The wide-line spaces it finds are 3.0 um beside the V2 generator's Metal5 plates and
none elsewhere.

## Release

`signoff run --release` cannot pass on either configuration while these stand in signoff/pending:

- The DC transfer row of the squarer/divider (8.01% of full scale at fast_hot, 4.85% at typical and
  2.50% at slow_cold, against 2%, and 5.76% at best before the shorter constant-sum segments). It
  stands out of reach untrimmed. The locked row names the three DC transfer attempt records, which
  hold the runs and the analysis: most of the worst figure is the zero-input output from the drains
  of XPG and M2, and what binds once that is gone is the quad's gain over the square law, which
  moves with temperature. Such a row may stand at a release.
- The LVS of the drawn core, which the sign-off cannot run on a schematic with the kit's isolbox
  (a 'tool:' row; `make lvs-standin` stands in). A 'tool:' row may not stand at a release.
- The LVS of the output and feedback mirror, for the same reason (a 'tool:' row, with the same
  stand-in).
- The whole loop on all five extracted blocks, the equal well walls of M2 and S2 in the core, and
  the macro's top cell.

A whole `.ci/run` on a fresh clone with an empty HOME (tests, model, the five layouts, their
extractions, the two LVS stand-ins, kit-rule figures and the six sign-offs) took 15 min 58 s on 8
cores. It ended with SIGNOFF OPEN on signoff/foyrms.toml (18 of the 19 binding rows met,
loop_fast among them, dc_transfer open as out of reach), on the core and on the mirror (their LVS
'tool:' rows), and SIGNOFF PASS on the V2 generator, the filter and power-down, with every planted
fault caught. The merged fingers of the extracted core took the loop benches to about a quarter of
their former time, which pays for loop_fast's nine 1 MHz runs and model_check's 1 MHz point.

## Running it

The loop at typical, 20 uA rms, on the drawn core, with its result printed (on a fresh clone it
first builds its Python environment, the layout, the extraction and the model):

    make loop

The tests, in the same environment:

    make test

On a fresh clone with an empty HOME `make loop` took 28 s (it also runs the crest-mode row
at 20 uA rms, which shares the bench) and `make test` 27 s (after `make loop` had built the environment), on 8 cores.

signoff is a required tool. It is the project's sign-off, and only its last line SIGNOFF PASS
means signed off (SIGNOFF OPEN says that everything failing is on the pending list). ngspice,
Magic, OpenVAF, the IHP SG13G2 kit under $PDK_ROOT and a Python 3 that can make a virtual
environment are needed as well. make installs pytest, numpy and gdstk from PyPI into build/venv.

`make sim BENCH=NAME CORNER=NAME` runs one bench at one corner, `make signoff` runs the whole
sign-off, `make datasheet` reruns the benches behind the datasheet's plots and redraws them (it
installs matplotlib from PyPI into build/plotenv), `make bandwidth` records the loop from 10 kHz to 2 MHz at
typical into doc/bandwidth.md (about 16 minutes on 4 cores), `make mismatch` runs the 300-seed mismatch
record that is too long for CI, `make mismatch-crest` the 30-seed record in crest mode, `make
mismatch-split` splits the mismatch sigma by device group (`python3 benches/mismatch_split.py 30
GROUP ...` runs some groups only), `make forced-drains` reruns the DC
transfer with XPG's and M2's drains forced to their mates, `make crossings` runs the crossings of
the ranges, `make lvs-standin` and `make kit-rules` check the drawn core, `make layout-png` redraws
its picture, and `.ci/run` is what CI runs. The design failures met so far are in doc/failures.md,
and the review of the plan with its cases is in doc/design_review.rst.
