# FoyRMS Current Sense

FoyRMS is a hard macro on IHP SG13G2 that returns the true RMS of a bipolar sensed current
(4 to 40 uA rms) as a DC output current. It is aimed at 5% accuracy from 2.7 to 3.6 V and -40 to
125 C, untrimmed. Two matched sg13_hv NMOS hold a constant gate-source sum V2, so their current sum
is a square of their difference. With the divisor subtracted twice this forms a squarer/divider,
which we close as an implicit RMS loop whose divisor is the filtered output. Because every
square-law cell is biased by currents, K and VT drop out of the result to first order. With EN low
no branch conducts, and the macro wakes within 3 ms.

```
 EN ──► pdown ──► clamps on every bias net, shunt on I0 and IIN
 I0 ──► v2gen ──► NCAS, PCAS, PBIAS, IBLPF, IFLOOR, Ic into the turnaround, 2Ic out of IDIV2,
          │        keep-alive Ika into IDIV2 and Ika/11 into F, QG one VGS below IDIV2
          │ V2 = IDIV + Ic through the turnaround
          ▼                                Isq/11 out of F              If = Irms/40
 IIN ──► sqdiv (pair, V2 stack, M3, summing mirror, remainder) ──► lpf ──────► mirror ──► IRMS
          ▲ ◄── IDIV2 = Irms + 2f ─────────────────────────────────────────────┤
          └ QG from v2gen                                                       └──► IDIV to v2gen
```

| cell | function |
|---|---|
| foyrms_v2gen | the divisor turnaround (the V2 stack's current source), the biases from I0, the divisor offset, the remainder diode's follower with its compensation, and the remainder keep-alive |
| foyrms_sqdiv | constant-sum pair, V2 stack, M3 and its cascode, cascoded summing mirror, remainder diode and its 1:11 copy out of F; the drawn core |
| foyrms_lpf | PMOS current invertor with an rhigh and cap_cmim low-pass, sourcing If |
| foyrms_mirror | NMOS unit group: 40 If to IRMS and IDIV2, 20 If to IDIV, floor f on IDIV and 2f on IDIV2 |
| foyrms_pdown | enable buffer and power-down switches |

The top level is spice/foyrms.spice (pins VDD VSS IIN I0 EN IRMS). Each block is a hand-written
SPICE subcircuit in spice/, and each bench is a plain ngspice deck in benches/ (the headroom bench
is a short Python command around its deck, so that its probes find the devices of the extracted
core). foyrms_sqdiv holds every device whose ratio sets the remainder S - IDIV2, and it is drawn by
layout/foyrms_sqdiv.py in common-centroid arrays with dummies, three isolated p-wells (M2, S2 and
M3C, each with its bulk on its source) and a tie strip under every row. The other blocks are
schematics with estimated wire loads between them.

The core works in moderate inversion at small divisors, where its quadratic gain runs high. Two
corrections take most of that out, and both vanish at zero input. The quotient copy is 1:11, one
unit above the loop's nominal 1:10, so the sqdiv_dc bench judges the quotient at the loop's scale of
10 times the drawn copy. And the core runs at Id + Ic (Ic = 0.25 uA from I0) while IDIV2 carries 2Ic
more, which lowers the gain most where Id is small. Every constant-sum device is two 30u/10u segments
in series, which halves the drain sensitivity that the pair shares with its references.

The remainder diode XQ takes its gate QG from IDIV2 through a source follower, so IDIV2 stays high
enough for the cascodes on it. That forms a local loop, compensated by a capacitor that bypasses the
follower and 2 pF on IDIV2. A keep-alive of 0.44 uA from eleven PMOS units keeps XQ on at every zero
crossing, and one unit of the same gate line returns its 1:11 copy to F.

There is no clocked logic in the macro. The enable path is two transistor inverters inside
foyrms_pdown, simulated in every bench, so no logic testbench, Icarus reset test or OpenROAD flow
applies.

The Verilog-A model, model/foyrms.va, writes the loop as its equations and is compiled by OpenVAF.
Its parameters are never typed in: each model bench first runs the blocks at its own corner through
the sign-off's netlist (the squarer/divider's DC transfer at 2, 10 and 20 uA divisors on the
extracted core, the filter and mirror at six DC points, the filter's AC transfer) and fits them with
foyrms/extract.py. model_fit compares the model with the transistor loop at typical, and
model_sweep and model_crest carry the long records on the model alone.

## Results

Figures from `signoff run --release signoff/foyrms.toml` and `signoff run --release
signoff/foyrms_sqdiv.toml` on the current sources. In both, foyrms_sqdiv is Magic's extraction of
the drawn core (capacitance only) with its isolated wells added by layout/extract_isolbox.py, and
the other four blocks are schematics. signoff labels every row of the models configuration "on the
schematic", because four of the five blocks are. The model rows run the Verilog-A model on
parameters fitted to block runs at the same corner. The datasheet (doc/datasheet.md) adds the
schematic view, the plots and the known limits.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| RMS error, 10 kHz sine, 4 uA rms | within 5% | -1.03% | -2.46% | +1.05% | met |
| RMS error, 10 kHz sine, 20 uA rms | within 5% | +0.78% | +0.66% | +0.69% | met |
| RMS error, 10 kHz sine, 40 uA rms | within 5% | -0.19% | +0.01% | -1.94% | met |
| RMS error mismatch sigma, 20 uA rms, 30 samples | at most 1.5% | 1.15% | | | met |
| DC transfer, worst over 2, 10 and 20 uA divisors | at most 2% FS | 2.93% | 2.91% | 5.75% | missed, out of reach untrimmed |
| Clip reversal up to 8 times the divisor | at most 0.1% FS | 0.0002% | 0.035% | 0.0006% | met |
| Saturation margin at 40 uA rms | at least 150 mV | | 160.6 mV | | met |
| Local loop phase margin, 4 and 40 uA rms | at least 45 deg | 56.7 deg | 58.2 deg | 55.0 deg | met |
| Local loop gain margin, 4 and 40 uA rms | at least 10 dB | 19.97 dB | 20.06 dB | 19.95 dB | met |
| Filter pole | 1 to 3 kHz | 1690 Hz | 1163 Hz | 2546 Hz | met |
| Filter capacitance | at most 150 pF | 145.1 pF | | | met |
| Wake-up, distance from final at 3 ms | at most 5% | 1e-8% | 2e-8% | 3e-7% | met |
| Start-up with zero input | at most 200 nA | 50.7 nA | 32.8 nA | 119.9 nA | met |
| Overload recovery, 3 ms after the step | at most 5% | 1e-7% | 2e-7% | 3e-7% | met |
| Loop step overshoot | at most 5% | 9e-7% | 8e-8% | 1e-6% | met |
| Power-down supply current | at most 200 nA | | | 38.7 nA | met |
| Active supply current | at most 250 uA | 86.0 uA | | | met |
| Model against transistors, 20 uA rms | within 2% | 1.05% | | | met |
| RMS error from 2 to 40 uA rms, model (stretch) | within 10% | 6.76% | 9.11% | 3.66% | met |
| RMS error, crest factor 3 at 10 uA rms, model (stretch) | within 5% | 18.7% | 16.8% | 43.2% | missed |

Both planted circuit faults (IDIV2 without its doubled floor, caught by startup_zero, and one unit
too many in the IDIV branch of the output mirror, caught by rms_typical) and the layout fault (the
tie strips without their pSD implant, caught by DRC) are caught. The second circuit fault moves
the model with the transistors: at typical and 20 uA rms the transistors read +9.2% and the model
+8.3%. signoff judges a planted fault on a binding row only, and the model's one binding row
compares it with the transistors, so the row named for that fault is the transistors' rms_typical.

The crest-factor row is a stretch row and is expected to stay unmet in this design. With the
divisor at half the output the square law holds for peaks up to twice the output, so the crest
factor is limited to 2.

The drawn core is 153.8 um by 245.8 um. It has no DRC error in the kit's deck as signoff runs it,
and its own configuration judges the DC transfer row on it alone (the same figures as above). The
sign-off's LVS cannot read the isolbox of the schematic, so that item is pending with a reason that
starts with 'tool:'. In its place, `make lvs-standin` matches the layout against a twin schematic
without the isolbox lines (20 devices and 10 ports match) and counts three isolated wells against
three isolbox instances. Our own measurement of the kit's rules (`make kit-rules`) puts every N+
area within 8.50 um of a tie (LU.b asks for 20 um), and the core has no metal line wide enough for
the wide-line spacing rules.

## Release

`signoff run --release` ends in SIGNOFF FAIL on both configurations, so no release can be cut.
Two items stand in the way, and both are in signoff/pending:

- The DC transfer row of the squarer/divider (5.75% of full scale at fast_hot, 2.93% at typical and
  2.91% at slow_cold, against 2%). Analysis and three recorded attempts (Design failures, from
  "Zero-input output of the squarer/divider follows the supply" to "DC transfer: the divisor offset
  retuned, and what is left") show it out of reach in this core without a trim: with the best single offset subtracted at each corner the
  worst error is still 2.2 to 4.0%, and the gain spreads from 0.967 to 1.035 over the corners and
  divisors. The locked row carries no out_of_reach records, so the release bar still counts it.
- The LVS of the drawn core, which the sign-off cannot run on a schematic with the kit's isolbox
  (a 'tool:' row; `make lvs-standin` stands in).

The whole `signoff run --release signoff/foyrms.toml` took 10 min 15 s on 8 cores, and the one of
signoff/foyrms_sqdiv.toml 1 min 9 s. A whole `.ci/run` on a fresh clone with an empty HOME (tests,
model, layout, extraction, LVS stand-in, kit-rule figures and both sign-offs) took 11 min 21 s on
8 cores and ended with SIGNOFF OPEN on both configurations.

## Running it

signoff is a required tool. It is the project's sign-off, and only its last line SIGNOFF PASS
means signed off (SIGNOFF OPEN says that everything failing is on the pending list). ngspice and
the IHP SG13G2 kit under $PDK_ROOT are needed as well.

The drawn core needs gdstk (from PyPI) and Magic, and the model needs OpenVAF. `make model layout
extract` compiles the model and writes the GDS and the extracted netlist into build/, which both
configurations use, so run it before signoff.

The loop at typical, 20 uA rms, with its result printed:

    signoff sim signoff/foyrms.toml loop_sine --corner typical --at irms=20u --samples 0

The tests:

    python3 -m pip install pytest numpy gdstk
    python3 -m pytest -q tests

`make sim BENCH=NAME CORNER=NAME` runs one bench at one corner, `make signoff` runs the whole
sign-off, `make datasheet` reruns the benches behind the datasheet's plots and redraws them (it
installs matplotlib from PyPI into build/plotenv), `make mismatch` runs the 300-seed mismatch
record that is too long for CI, `make mismatch-split` splits the mismatch sigma by device group, `make crossings` runs the crossings of
the ranges, `make lvs-standin` and `make kit-rules` check the drawn core, `make layout-png` redraws
its picture, and `.ci/run` is what CI runs. The design failures met so far are in doc/failures.md, and
the review of the plan with its cases is in doc/design_review.rst.
