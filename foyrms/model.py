"""Model benches as commands: python3 -m foyrms.model fit|sweep|crest|check."""

import os
import re
import sys
from typing import NamedTuple

from foyrms import extract, measure, post

LOOP_DECK = extract.ROOT / "benches/loop_sine.sp"
PINS = "VDD 0 IIN I0 EN CREST CAVG IRMS"
TRANSISTORS = re.compile(rf"^XDUT {PINS} foyrms\s*$", re.MULTILINE | re.IGNORECASE)
STIMULUS = re.compile(r"^IIN 0 IINX .*$", re.MULTILINE)
TRANSIENT = re.compile(r"^tran .*$", re.MULTILINE)
LEVEL = re.compile(r"^\.param irms=\S+$", re.MULTILINE)
MODE = re.compile(r"^\.param crest=\S+$", re.MULTILINE)
RECORD = re.compile(r"^wrdata loop_sine\.txt .*$", re.MULTILINE)
OUTPUT = "loop_sine.txt"

SWEEP_UA = (2, 3, 4, 6, 10, 20, 40)
CREST_FACTOR = 3.0
CREST_RMS = 10e-6
FREQUENCY = 10e3
EDGE = 100e-9
SETTLE_PERIODS = 10

# model_check: 10 kHz at every corner, and at typical 1 kHz, where the divisor ripples most, and
# 1 MHz, where the input pin's capacitance and the input path's pole take their share
CHECK_UA = (4, 20, 40)
SLOW_UA = 20
SLOW_FREQUENCY = 1e3
SLOW_STOP = 8e-3
SLOW_PERIODS = 5
FAST_UA = 20
FAST_FREQUENCY = 1e6
FAST_STOP = 1.5e-3
FAST_STEP = 20e-9
FAST_PERIODS = 100

# Only the last periods of the 1 MHz runs are written, so the transistor run keeps 6000 points
# a vector rather than 75000.
FAST_RECORD = 120e-6


class CheckPoint(NamedTuple):
    name: str
    level: float
    frequency: float = FREQUENCY
    stop: float | None = None
    periods: int = SETTLE_PERIODS
    step: float | None = None
    start: float = 0.0


def substitute(pattern, replacement, text, what):
    """Replace the one match of pattern by a string, or by what a function makes of the match."""
    text, count = pattern.subn(replacement if callable(replacement) else lambda _: replacement, text)
    if count != 1:
        raise extract.SimulationError(f"loop deck: {what} found {count} times, expected once")
    return text


def loop_deck(header, netlist, irms, model=None, stimulus=None, stop=None, step=None, start=0, crest=False):
    """The loop_sine deck at one level, on transistors or, given a .model card file, on the model.

    In crest mode the deck also records CREST as a fraction of VDD, a third column.
    """
    text = extract.block_deck(LOOP_DECK, header, netlist)
    text = substitute(LEVEL, f".param irms={irms:.6g}", text, "the level")
    if crest:
        text = substitute(MODE, ".param crest=1", text, "the mode")
        text = substitute(RECORD, lambda match: f"let crest_pin = v(CREST) / v(VDD)\n{match[0]} crest_pin",
                          text, "the record")
    if model is not None:
        text = substitute(TRANSISTORS, f"NDUT {PINS} foyrms_fit", text, "the macro")
        text = text.replace(f".include {netlist}\n", f".include {model}\n", 1)
    if stimulus is not None:
        text = substitute(STIMULUS, f"IIN 0 IINX {stimulus}", text, "the stimulus")
    if stop is not None:
        step = step or min(0.5e-6, stop / 4000)
        text = substitute(TRANSIENT, f"tran {step:.6g} {stop:.6g} {start:.6g} {step:.6g}", text, "the transient")
    return text


def loop_error(path, period=post.PERIOD, periods=SETTLE_PERIODS):
    """Settled error of a loop run against its stimulus's own RMS."""
    time, (stimulus, output) = measure.read_columns(path, 2)
    return post.settled_rms_error(time, stimulus, output, periods, period)


def run_loop(folder, name, text):
    extract.run_deck(folder, name, text)
    target = folder / f"{name}.txt"
    (folder / OUTPUT).replace(target)
    return target


def pulse_train(rms, crest, frequency=FREQUENCY, edge=EDGE):
    """A unipolar pulse source of the given RMS and crest factor: duty 1/crest^2."""
    period = 1 / frequency
    width = period / crest ** 2
    peak = rms * crest
    return f"pulse(0 {peak:.6g} 0 {edge:.6g} {edge:.6g} {width - edge:.6g} {period:.6g})"


def compare(folder, header, netlist, model, name, irms, frequency=FREQUENCY, stop=None, periods=SETTLE_PERIODS,
            step=None, start=0.0):
    """Transistor and model loops on the same testbench: (input RMS, transistor output, model output)."""
    stimulus = None if frequency == FREQUENCY else f"sin(0 {{irms*sqrt(2)}} {frequency:.6g} 0 0 0)"
    outputs = []
    for label, card in (("transistors", None), ("model", model)):
        text = loop_deck(header, netlist, irms, model=card, stimulus=stimulus, stop=stop, step=step, start=start)
        _, output, reference = loop_error(run_loop(folder, f"loop_{label}_{name}", text), 1 / frequency, periods)
        outputs.append(output)
    return reference, *outputs


def difference_pct(model_out, transistor_out):
    return (model_out - transistor_out) / transistor_out * 100


def fit(folder, header, netlist):
    model = extract.extract(folder, header, netlist)
    reference, transistor_out, model_out = compare(folder, header, netlist, model, "20u", 20e-6)
    print(f"irms_in_ua = {reference * 1e6:.5g}")
    print(f"irms_transistors_ua = {transistor_out * 1e6:.5g}")
    print(f"irms_model_ua = {model_out * 1e6:.5g}")
    print(f"error_pct = {abs(difference_pct(model_out, transistor_out)):.4g}")


def corner():
    try:
        return os.environ["SIGNOFF_CORNER"]
    except KeyError:
        raise extract.SimulationError("SIGNOFF_CORNER is not set") from None


def check_points(corner_name):
    """Every model_check point at a corner."""
    points = [CheckPoint(f"{level}u", level * 1e-6) for level in CHECK_UA]
    if corner_name == "typical":
        points.append(CheckPoint(f"{SLOW_UA}u_{SLOW_FREQUENCY / 1e3:g}khz", SLOW_UA * 1e-6, SLOW_FREQUENCY,
                                 SLOW_STOP, SLOW_PERIODS))
        points.append(CheckPoint(f"{FAST_UA}u_{FAST_FREQUENCY / 1e6:g}mhz", FAST_UA * 1e-6, FAST_FREQUENCY,
                                 FAST_STOP, FAST_PERIODS, FAST_STEP, FAST_STOP - FAST_RECORD))
    return points


def check(folder, header, netlist):
    points = check_points(corner())
    model = extract.extract(folder, header, netlist)
    differences = []
    for point in points:
        name = point.name
        reference, transistor_out, model_out = compare(folder, header, netlist, model, *point)
        differences.append(difference_pct(model_out, transistor_out))
        print(f"irms_in_ua_{name} = {reference * 1e6:.5g}")
        print(f"irms_transistors_ua_{name} = {transistor_out * 1e6:.5g}")
        print(f"irms_model_ua_{name} = {model_out * 1e6:.5g}")
        print(f"difference_pct_{name} = {differences[-1]:.4g}")
    print(f"error_pct = {measure.worst_magnitude(differences):.4g}")


def sweep(folder, header, netlist):
    model = extract.extract(folder, header, netlist)
    errors = []
    for level in SWEEP_UA:
        path = run_loop(folder, f"model_{level}u", loop_deck(header, netlist, level * 1e-6, model=model,
                                                             stop=6e-3))
        error, _, _ = loop_error(path)
        print(f"error_pct_{level}u = {error:.4g}")
        errors.append(error)
    print(f"error_pct = {abs(measure.worst_magnitude(errors)):.4g}")


def crest(folder, header, netlist):
    model = extract.extract(folder, header, netlist)
    source = pulse_train(CREST_RMS, CREST_FACTOR)
    path = run_loop(folder, "model_crest", loop_deck(header, netlist, CREST_RMS, model=model, stimulus=source,
                                                     stop=6e-3, step=20e-9, crest=True))
    time, (stimulus, output, pin) = measure.read_columns(path, 3)
    error, average, reference = post.settled_rms_error(time, stimulus, output, SETTLE_PERIODS, post.PERIOD)
    start = time[-1] - SETTLE_PERIODS * post.PERIOD
    print(f"crest_pin = {measure.window_mean(time, pin, start, time[-1]):.3g}")
    print(f"irms_in_ua = {reference * 1e6:.5g}")
    print(f"irms_out_ua = {average * 1e6:.5g}")
    print(f"error_signed_pct = {error:.4g}")
    print(f"error_pct = {abs(error):.4g}")


BENCHES = {"fit": fit, "sweep": sweep, "crest": crest, "check": check}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m foyrms.model {'|'.join(BENCHES)}\n")
        return 2
    try:
        folder, header, netlist = extract.environment()
        BENCHES[argv[1]](folder, header, netlist)
    except (extract.SimulationError, measure.MeasurementError) as error:
        sys.stderr.write(f"model {argv[1]}: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
