# FoyRMS Current Sense

FoyRMS is a hard macro on IHP SG13G2 that returns the true RMS of a bipolar sensed current
(4 to 40 uA rms) as a DC output current. It is aimed at 5% accuracy from 2.7 to 3.6 V and -40 to
125 C, untrimmed. Two matched sg13_hv NMOS hold a constant gate-source sum V2, so their current sum
is a square of their difference. With the divisor subtracted twice this forms a squarer/divider,
which we close as an implicit RMS loop whose divisor is the filtered output. Because every
square-law cell is biased by currents, K and VT drop out of the result to first order. With EN low
no branch conducts, and the macro wakes within 3 ms.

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

| cell | function |
|---|---|
| foyrms_v2gen | the divisor turnaround (the V2 stack's current source), the biases from I0, the divisor offset, 3 pF on V2, the remainder diode's follower with its compensation, and the remainder keep-alive with its crest units |
| foyrms_sqdiv | complementary common-gate input stage with its two mirrors, constant-sum pair, V2 stack, M3 and its cascode, cascoded summing mirror, remainder diode and its 1:11 copy out of F, and the crest units of both; the drawn core |
| foyrms_lpf | PMOS current invertor with an rhigh and cap_cmim low-pass, sourcing If |
| foyrms_mirror | NMOS unit group: 40 If to IRMS and IDIV2, 20 If to IDIV, floor f on IDIV and 2f on IDIV2, and 40 and 20 crest units more on IDIV2 and IDIV |
| foyrms_pdown | enable buffer and its OFF line, power-down switches, and the crest decode with its line switches |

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
its deck, so that its probes find the devices of the extracted core). foyrms_sqdiv holds the
devices whose ratios set the remainder S - IDIV2 inside the core, and it is drawn by
layout/foyrms_sqdiv.py in common-centroid arrays with dummies, three isolated p-wells (M2, S2 and
M3C, each with its bulk on its source) and a tie strip under every row. The 2:1 of IDIV2 to IDIV
(foyrms_mirror) and the turnaround XPT:XPG (foyrms_v2gen) also set the remainder and are not drawn
yet. The other four blocks are schematics with estimated wire loads between them.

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
the specification. The datasheet (doc/datasheet.md) adds the plots and the known limits.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| RMS error, 10 kHz sine, 4 uA rms | within 5% | -1.01% | -2.45% | +1.03% | met |
| RMS error, 10 kHz sine, 20 uA rms | within 5% | +0.78% | +0.66% | +0.69% | met |
| RMS error, 10 kHz sine, 40 uA rms | within 5% | -0.19% | +0.01% | -1.94% | met |
| RMS error mismatch sigma, 20 uA rms, 30 samples | at most 1.5% | 0.83% | | | met |
| DC transfer, worst over 2, 10 and 20 uA divisors | at most 2% FS | 2.95% | 2.91% | 5.76% | out of reach untrimmed |
| Clip reversal up to 8 times the divisor | at most 0.1% FS | 0.0002% | 0.0001% | 0.0007% | met |
| Saturation margin at 40 uA rms | at least 150 mV | | 160.6 mV | | met |
| Local loop phase margin, 4 and 40 uA rms | at least 45 deg | 56.7 deg | 58.3 deg | 55.0 deg | met |
| Local loop gain margin, 4 and 40 uA rms | at least 10 dB | 19.95 dB | 20.04 dB | 19.93 dB | met |
| Filter pole | 1 to 3 kHz | 1689 Hz | 1162 Hz | 2544 Hz | met |
| Filter capacitance | at most 150 pF | 145.1 pF | | | met |
| Wake-up, distance from final at 3 ms | at most 5% | 5e-6% | 3e-6% | 3e-7% | met |
| Start-up with zero input | at most 200 nA | 52.0 nA | 33.7 nA | 119.1 nA | met |
| Overload recovery, 3 ms after the step | at most 5% | 5e-7% | 5e-6% | 2e-7% | met |
| Loop step overshoot | at most 5% | 3e-6% | 7e-7% | 1e-7% | met |
| Power-down supply current | at most 200 nA | | | 39.3 nA | met |
| Active supply current | at most 250 uA | 86.0 uA | | | met |
| Model against transistors, 20 uA rms | within 2% | 0.28% | | | met |
| RMS error from 2 to 40 uA rms, model (stretch) | within 10% | 6.13% | 8.62% | 2.67% | met |
| RMS error, crest factor 3 at 10 uA rms, model in crest mode (stretch) | within 5% | 5.41% | 0.51% | 4.12% | missed at typical |

The rows of our own hold the specification's limits against the options, on transistors with the
core extracted unless they say model. They are stretch rows and gate nothing.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| Crest mode, 10 kHz sine, 4, 10 and 20 uA rms | within 5% | -2.03 to +0.68% | -3.61 to -1.98% | -1.53 to +3.82% | met |
| Crest mode, pulses of crest factor 3, 10 uA rms, either polarity | within 5% | +7.48%, +8.28% | +1.66%, +2.29% | +7.66%, +15.27% | missed |
| The same pulses with 1 nF on CAVG | within 5% | -3.34%, -2.65% | -5.88%, -5.28% | -3.80%, -0.64% | missed at slow_cold |
| Crest mode, start-up with zero input | at most 200 nA | 83.5 nA | 45.9 nA | 225.2 nA | missed at fast_hot |
| Crest mode, saturation margin, pulses of either sign peaking at 60 uA | at least 150 mV | | 150.3 mV | | met |
| CREST raised and lowered while enabled, distance from final 3 ms later | at most 5% | 6e-6% | 4e-6% | 3e-7% | met |
| Power-down supply current with CREST high | at most 200 nA | | | 39.5 nA | met |
| 10 nF on CAVG, 50 Hz sine, 20 uA rms | within 5% | -1.27% | -0.63% | -2.56% | met |
| 10 nF on CAVG, wake-up to within 5% of final | at most 210 ms | 15 ms | | | met |
| 10 nF on CAVG, start-up with zero input | at most 200 nA | | | 119.1 nA | met |
| Model against transistors, 4, 20 and 40 uA rms, and 1 kHz at typical | within 2% | 0.47% | 0.48% | 0.74% | met |

In crest mode a sine reads within 5% from 4 to 20 uA rms at every corner, and the mismatch sigma at
20 uA rms is 1.48% over 30 seeds (`make mismatch-crest`). Pulse trains read high with CAVG open,
because the filter pole near 1.7 kHz lets the divisor sag between pulses 100 us apart. With 1 nF
on CAVG they read within 5% at typical and fast_hot, and 5.3 to 5.9% low at slow_cold. The crest
mode's zero-input output is about twice the default mode's, 225 nA at fast_hot. These misses are
recorded in signoff/pending.

All three planted faults are caught in the sign-off: IDIV2 without its doubled floor by
startup_zero, one unit too many in the IDIV branch of the output mirror by rms_typical, and the
tie strips without their pSD implant by DRC. signoff judges a planted fault on a binding row only,
and the model's one binding row compares it with the transistors, so the row named for the second
fault is the transistors' rms_typical.

The drawn core is 178.7 um by 248.6 um. It has no DRC error in the kit's deck as signoff runs it,
and its own configuration judges the DC transfer row on it alone (the same figures as above). The
sign-off's LVS cannot read the isolbox of the schematic, so that item is pending with a reason that
starts with 'tool:'. In its place, `make lvs-standin` matches the layout against a twin schematic
without the isolbox lines (23 devices and 11 ports match) and counts three isolated wells against
three isolbox instances. Our own measurement of the kit's rules (`make kit-rules`) puts every N+
area within 8.50 um of a tie (LU.b asks for 20 um), and the core has no metal line wide enough for
the wide-line spacing rules.

## Release

`signoff run --release` cannot pass on either configuration while these stand in signoff/pending:

- The DC transfer row of the squarer/divider (5.76% of full scale at fast_hot, 2.95% at typical and
  2.91% at slow_cold, against 2%). It stands out of reach untrimmed. The locked row names the three
  DC transfer attempt records, which hold the runs and the analysis: most of the worst figure is the
  zero-input output from the drains of XPG and M2, and what binds once that is gone is the quad's
  gain over the square law, which moves with temperature. Such a row may stand at a release.
- The LVS of the drawn core, which the sign-off cannot run on a schematic with the kit's isolbox
  (a 'tool:' row; `make lvs-standin` stands in). A 'tool:' row may not stand at a release.
- The four blocks not drawn yet, each with its own locked row and configuration to come.

A whole `.ci/run` on a fresh clone with an empty HOME (tests, model, layout, extraction, LVS
stand-in, kit-rule figures and both sign-offs) took 29 min 30 s and, in a second run, 32 min 35 s
on 8 cores, and ended with SIGNOFF OPEN on both configurations: 17 of the 18 binding rows met,
dc_transfer open as out of reach, and every planted fault caught. That is at or a little over the
30 minutes that CI aims at. Most of it is the spec check of signoff/foyrms.toml (26 and 29 min),
about 175 CPU minutes in all, of which the 30 mismatch seeds take a fifth, the crest-mode pulse
trains another fifth and model_check a tenth.

## Running it

The loop at typical, 20 uA rms, on the drawn core, with its result printed (on a fresh clone it
first builds its Python environment, the layout, the extraction and the model):

    make loop

The tests, in the same environment:

    make test

On a fresh clone with an empty HOME `make loop` took 1 min 38 s (it also runs the crest-mode row
at 20 uA rms, which shares the bench) and `make test` 30 s, on 8 cores.

signoff is a required tool. It is the project's sign-off, and only its last line SIGNOFF PASS
means signed off (SIGNOFF OPEN says that everything failing is on the pending list). ngspice,
Magic, OpenVAF, the IHP SG13G2 kit under $PDK_ROOT and a Python 3 that can make a virtual
environment are needed as well. make installs pytest, numpy and gdstk from PyPI into build/venv.

`make sim BENCH=NAME CORNER=NAME` runs one bench at one corner, `make signoff` runs the whole
sign-off, `make datasheet` reruns the benches behind the datasheet's plots and redraws them (it
installs matplotlib from PyPI into build/plotenv), `make bandwidth` records the loop from 10 kHz to 2 MHz at
typical into doc/bandwidth.md (19 minutes on 4 cores), `make mismatch` runs the 300-seed mismatch
record that is too long for CI, `make mismatch-crest` the 30-seed record in crest mode, `make
mismatch-split` splits the mismatch sigma by device group (`python3 benches/mismatch_split.py 30
GROUP ...` runs some groups only), `make forced-drains` reruns the DC
transfer with XPG's and M2's drains forced to their mates, `make crossings` runs the crossings of
the ranges, `make lvs-standin` and `make kit-rules` check the drawn core, `make layout-png` redraws
its picture, and `.ci/run` is what CI runs. The design failures met so far are in doc/failures.md,
and the review of the plan with its cases is in doc/design_review.rst.
