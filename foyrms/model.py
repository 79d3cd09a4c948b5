"""Model benches as commands: python3 -m foyrms.model fit|sweep|crest."""

import re
import sys

from foyrms import extract, measure, post

LOOP_DECK = extract.ROOT / "benches/loop_sine.sp"
TRANSISTORS = re.compile(r"^XDUT VDD 0 IIN I0 EN IRMS foyrms\s*$", re.MULTILINE | re.IGNORECASE)
STIMULUS = re.compile(r"^IIN 0 IINX .*$", re.MULTILINE)
TRANSIENT = re.compile(r"^tran .*$", re.MULTILINE)
LEVEL = re.compile(r"^\.param irms=\S+$", re.MULTILINE)
OUTPUT = "loop_sine.txt"

SWEEP_UA = (2, 3, 4, 6, 10, 20, 40)
CREST_FACTOR = 3.0
CREST_RMS = 10e-6
FREQUENCY = 10e3
EDGE = 100e-9
SETTLE_PERIODS = 10


def substitute(pattern, replacement, text, what):
    text, count = pattern.subn(lambda _: replacement, text)
    if count != 1:
        raise extract.SimulationError(f"loop deck: {what} found {count} times, expected once")
    return text


def loop_deck(header, netlist, irms, model=None, stimulus=None, stop=None, step=None, start=0):
    """The loop_sine deck at one level, on transistors or, given a .model card file, on the model."""
    text = extract.block_deck(LOOP_DECK, header, netlist)
    text = substitute(LEVEL, f".param irms={irms:.6g}", text, "the level")
    if model is not None:
        text = substitute(TRANSISTORS, "NDUT VDD 0 IIN I0 EN IRMS foyrms_fit", text, "the macro")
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


def fit(folder, header, netlist):
    model = extract.extract(folder, header, netlist)
    transistors = run_loop(folder, "loop_transistors", loop_deck(header, netlist, 20e-6))
    behavioural = run_loop(folder, "loop_model", loop_deck(header, netlist, 20e-6, model=model))
    _, transistor_out, reference = loop_error(transistors)
    _, model_out, _ = loop_error(behavioural)
    print(f"irms_in_ua = {reference * 1e6:.5g}")
    print(f"irms_transistors_ua = {transistor_out * 1e6:.5g}")
    print(f"irms_model_ua = {model_out * 1e6:.5g}")
    print(f"error_pct = {abs(model_out - transistor_out) / transistor_out * 100:.4g}")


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
    path = run_loop(folder, "model_crest", loop_deck(header, netlist, CREST_RMS, model=model,
                                                     stimulus=source, stop=6e-3, step=20e-9))
    error, average, reference = loop_error(path)
    print(f"irms_in_ua = {reference * 1e6:.5g}")
    print(f"irms_out_ua = {average * 1e6:.5g}")
    print(f"error_signed_pct = {error:.4g}")
    print(f"error_pct = {abs(error):.4g}")


BENCHES = {"fit": fit, "sweep": sweep, "crest": crest}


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
