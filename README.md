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
 I0 ──► v2gen ──► NCAS, PCAS, IBLPF, IFLOOR, and 2Ic out of IDIV2
                    ▲ IDIV = Irms/2 + f (PMOS turnaround, plus Ic inside)
                    │ V2
 IIN ──► sqdiv ◄────┘                  Isq/11 out of F            If = Irms/40
          │ ◄── IDIV2 = Irms + 2f ──────────────► lpf ─────────────────► mirror ──► IRMS
          └────────── Isq = S − IDIV2 ──┘                                   ├──► IDIV2 to sqdiv
                                                                            └──► IDIV to v2gen
```

| cell | function |
|---|---|
| foyrms_v2gen | V2 from IDIV through a diode stack matched to the core, and the biases from I0 |
| foyrms_sqdiv | constant-sum core, cascoded summing mirror, remainder Isq and its 1:11 copy out of F |
| foyrms_lpf | PMOS current invertor with an rhigh and cap_cmim low-pass, sourcing If |
| foyrms_mirror | NMOS unit group: 40 If to IRMS and IDIV2, 20 If to IDIV, floor f on IDIV and 2f on IDIV2 |
| foyrms_pdown | enable buffer and power-down switches |

The top level is spice/foyrms.spice (pins VDD VSS IIN I0 EN IRMS). Each block is a hand-written
SPICE subcircuit in spice/, and each bench is a plain ngspice deck in benches/.

The core works in moderate inversion at small divisors, where its quadratic gain runs high. Two
corrections take most of that out, and both vanish at zero input. The quotient copy is 1:11, one
unit above the loop's nominal 1:10, so the sqdiv_dc bench judges the quotient at the loop's scale of
10 times the drawn copy. And the core runs at Id + Ic (Ic = 0.25 uA from I0) while IDIV2 carries 2Ic
more, which lowers the gain most where Id is small.

## Results

Every figure below is from the schematic (no layout is drawn or extracted yet), from one whole run
of `signoff run signoff/foyrms.toml` on the current sources. Rows still missed are listed, with
their best figures, in signoff/pending.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| RMS error, 10 kHz sine, 4 uA rms | within 5% | -0.46% | -2.20% | +1.79% | met |
| RMS error, 10 kHz sine, 20 uA rms | within 5% | +0.53% | +0.22% | +0.07% | met |
| RMS error, 10 kHz sine, 40 uA rms | within 5% | -0.48% | -0.44% | -2.54% | met |
| RMS error mismatch sigma, 20 uA rms, 30 samples | at most 1.5% | 2.04% | | | missed |
| DC transfer, worst over 2, 10 and 20 uA divisors | at most 2% FS | 5.10% | 2.97% | 7.94% | missed |
| Clip reversal up to 8 times the divisor | at most 0.1% FS | 0.018% | 0.016% | 0.022% | met |
| Saturation margin at 40 uA rms | at least 150 mV | | -79 mV | | missed |
| Filter pole | 1 to 3 kHz | 1695 Hz | 1164 Hz | 2568 Hz | met |
| Filter capacitance | at most 150 pF | 145.1 pF | | | met |
| Wake-up, distance from final at 3 ms | at most 5% | 1e-5% | 6e-6% | 5e-5% | met |
| Start-up with zero input | at most 200 nA | 96 nA | 81 nA | 148 nA | met |
| Overload recovery, 3 ms after the step | at most 5% | 6e-6% | 9e-6% | 4e-5% | met |
| Loop step overshoot | at most 5% | 0.0001% | 0.0003% | 0.0005% | met |
| Power-down supply current | at most 200 nA | | | 21.1 nA | met |
| Active supply current | at most 250 uA | 80.4 uA | | | met |

The Verilog-A model, the drawn core and its extraction are not built yet.

## Running it

signoff is a required tool. It is the project's sign-off, and only its last line SIGNOFF PASS
means signed off (SIGNOFF OPEN says that everything failing is on the pending list). ngspice and
the IHP SG13G2 kit under $PDK_ROOT are needed as well.

The loop at typical, 20 uA rms, with its result printed:

    signoff sim signoff/foyrms.toml loop_sine --corner typical --at irms=20u --samples 0

The tests:

    python3 -m pip install pytest numpy
    python3 -m pytest -q tests

`make sim BENCH=NAME CORNER=NAME` runs one bench at one corner, `make signoff` runs the whole
sign-off, `make mismatch` runs the 300-seed mismatch record that is too long for CI, and `.ci/run`
is what CI runs. The design failures met so far are in doc/failures.md, and
the review of the plan with its cases is in doc/design_review.rst.
