"""Model bench decks and stimuli, and the figures of the model commands on waveforms of known answer."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from foyrms import extract, model
from records import figures

HEADER = Path("/run/header.spice")
NETLIST = Path("/run/cells.spice")
CARD = Path("/run/fit.model")


def pulse_samples(source, period, points=200001):
    inside = re.fullmatch(r"pulse\((.*)\)", source).group(1)
    low, high, delay, rise, fall, width, repeat = (float(v) for v in inside.split())
    assert (low, delay, repeat) == (0.0, 0.0, pytest.approx(period))
    time = np.linspace(0.0, period, points, endpoint=False)
    wave = np.interp(time, [0, rise, rise + width, rise + width + fall, period], [0, high, high, 0, 0])
    return wave


@pytest.mark.parametrize("crest", [2.0, 3.0])
def test_pulse_train_has_its_crest_factor_and_rms(crest):
    wave = pulse_samples(model.pulse_train(10e-6, crest), 1 / model.FREQUENCY)
    rms = math.sqrt(np.mean(wave * wave))
    assert rms == pytest.approx(10e-6, rel=0.01)
    assert wave.max() / rms == pytest.approx(crest, rel=0.01)


# decks

def test_model_deck_swaps_the_macro_for_the_model():
    text = model.loop_deck(HEADER, NETLIST, 4e-6, model=CARD, stop=6e-3)
    assert "XDUT" not in text
    assert "NDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms_fit" in text
    assert ".include /run/fit.model" in text
    assert ".include /run/cells.spice" not in text
    assert ".param irms=4e-06" in text
    assert "tran 5e-07 0.006 0 5e-07" in text


def test_model_deck_can_skip_the_settling():
    text = model.loop_deck(HEADER, NETLIST, 20e-6, model=CARD, stop=6e-3, start=4.9e-3)
    assert "tran 5e-07 0.006 0.0049 5e-07" in text


def test_transistor_deck_keeps_the_macro_in_the_default_mode():
    text = model.loop_deck(HEADER, NETLIST, 20e-6)
    assert "XDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms" in text
    assert ".include /run/cells.spice" in text
    assert ".param crest=0" in text
    assert "crest_pin" not in text


def test_crest_deck_raises_the_pin_and_records_it():
    text = model.loop_deck(HEADER, NETLIST, 10e-6, model=CARD, crest=True)
    assert ".param crest=1" in text
    assert ".param crest=0" not in text
    assert "let crest_pin = v(CREST) / v(VDD)\nwrdata loop_sine.txt i(VIINS) iout crest_pin" in text


def test_a_deck_without_the_macro_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text("title\n.param irms=20u\nIIN 0 IINX sin(0 1u 10k)\n.control\ntran 1u 1m\n.endc\n")
    monkeypatch.setattr(model, "LOOP_DECK", deck)
    with pytest.raises(extract.SimulationError, match="the macro found 0 times"):
        model.loop_deck(HEADER, NETLIST, 20e-6, model=CARD)


def test_a_deck_without_the_mode_is_refused_in_crest_mode(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text("title\n.param irms=20u\nXDUT VDD 0 IIN I0 EN CREST CAVG IRMS foyrms\n"
                    ".control\nwrdata loop_sine.txt i(VIINS) iout\n.endc\n")
    monkeypatch.setattr(model, "LOOP_DECK", deck)
    with pytest.raises(extract.SimulationError, match="the mode found 0 times"):
        model.loop_deck(HEADER, NETLIST, 20e-6, model=CARD, crest=True)


# model_check

def test_check_adds_the_slow_and_fast_sines_at_typical_only():
    typical = model.check_points("typical")
    assert [point.name for point in typical] == ["4u", "20u", "40u", "20u_1khz", "20u_1mhz"]
    slow, fast = typical[-2:]
    assert (slow.level, slow.frequency, slow.periods) == (pytest.approx(20e-6), 1e3, 5)
    assert slow.stop - slow.periods / slow.frequency >= 3e-3
    assert (fast.level, fast.frequency, fast.periods) == (pytest.approx(20e-6), 1e6, 100)
    assert fast.stop == pytest.approx(1.5e-3)
    assert fast.step * fast.frequency == pytest.approx(0.02)
    # the record holds the judged periods
    assert fast.start <= fast.stop - fast.periods / fast.frequency
    assert fast.start >= 1e-3
    assert [point.name for point in model.check_points("slow_cold")] == ["4u", "20u", "40u"]


def test_fast_sine_deck_steps_finely_and_records_the_end_only():
    fast = model.check_points("typical")[-1]
    text = model.loop_deck(HEADER, NETLIST, fast.level, model=CARD, stimulus="sin(0 {irms*sqrt(2)} 1e+06 0 0 0)",
                           stop=fast.stop, step=fast.step, start=fast.start)
    assert "tran 2e-08 0.0015 0.00138 2e-08" in text
    assert "IIN 0 IINX sin(0 {irms*sqrt(2)} 1e+06 0 0 0)" in text


def test_check_needs_the_corner(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert model.main(["model", "check"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def write_loop(path, frequency, output, extra=None, stop=None):
    """A loop record: a sine of 20 uA rms and an output rippling at twice its frequency."""
    period = 1 / frequency
    stop = stop or 40 * period
    time = np.linspace(0.0, stop, int(round(stop / period)) * 200 + 1)
    stimulus = 20e-6 * math.sqrt(2) * np.sin(2 * math.pi * frequency * time)
    columns = [stimulus, output + 0.3 * output * np.cos(4 * math.pi * frequency * time)]
    if extra is not None:
        columns.append(np.full(time.size, extra))
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data), fmt="%.12e")


def test_compare_runs_both_loops_on_the_slow_sine(tmp_path, monkeypatch):
    decks = {}

    def run_loop(folder, name, text):
        decks[name] = text
        path = folder / f"{name}.txt"
        write_loop(path, 1e3, 19.0e-6 if "NDUT" in text else 19.2e-6, stop=8e-3)
        return path

    monkeypatch.setattr(model, "run_loop", run_loop)
    reference, transistors, behavioural = model.compare(tmp_path, HEADER, NETLIST, CARD, "20u_1khz", 20e-6, 1e3,
                                                        8e-3, 5)
    assert sorted(decks) == ["loop_model_20u_1khz", "loop_transistors_20u_1khz"]
    for text in decks.values():
        assert "IIN 0 IINX sin(0 {irms*sqrt(2)} 1000 0 0 0)" in text
        assert "tran 5e-07 0.008 0 5e-07" in text
    assert reference == pytest.approx(20e-6, rel=1e-3)
    assert transistors == pytest.approx(19.2e-6, rel=1e-4)
    assert behavioural == pytest.approx(19.0e-6, rel=1e-4)


def test_difference_is_signed_against_the_transistors():
    assert model.difference_pct(20.2e-6, 20e-6) == pytest.approx(1.0)
    assert model.difference_pct(19.8e-6, 20e-6) == pytest.approx(-1.0)


@pytest.mark.parametrize("outputs, worst", [((4.06, 19.9, 40.0, 20.0, 20.1), 1.5),
                                             ((4.02, 19.7, 40.0, 20.0, 20.1), 1.5),
                                             ((4.02, 19.9, 40.0, 20.0, 19.4), 3.0)])
def test_check_reports_the_worst_difference(tmp_path, monkeypatch, capsys, outputs, worst):
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setattr(extract, "extract", lambda folder, header, netlist: CARD)
    names = ("4u", "20u", "40u", "20u_1khz", "20u_1mhz")
    behavioural = {name: value * 1e-6 for name, value in zip(names, outputs)}
    steps = {}

    def compare(folder, header, netlist, card, name, irms, frequency, stop, periods, step, start):
        steps[name] = step
        return irms, irms, behavioural[name]

    monkeypatch.setattr(model, "compare", compare)
    model.check(tmp_path, HEADER, NETLIST)
    values = figures(capsys.readouterr().out)
    differences = [values[f"difference_pct_{name}"] for name in names]
    assert differences == pytest.approx([100 * (value / level - 1)
                                         for value, level in zip(outputs, (4, 20, 40, 20, 20))], abs=1e-3)
    assert steps["20u_1mhz"] == pytest.approx(20e-9)
    assert steps["20u"] is None
    assert values["irms_model_ua_4u"] == pytest.approx(outputs[0])
    assert values["error_pct"] == pytest.approx(worst, abs=1e-3)


# model_crest

def test_crest_reports_the_pin_and_the_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(extract, "extract", lambda folder, header, netlist: CARD)
    decks = []

    def run_loop(folder, name, text):
        decks.append(text)
        path = folder / f"{name}.txt"
        write_loop(path, model.FREQUENCY, 22e-6, extra=1.0, stop=6e-3)
        return path

    monkeypatch.setattr(model, "run_loop", run_loop)
    model.crest(tmp_path, HEADER, NETLIST)
    values = figures(capsys.readouterr().out)
    assert ".param crest=1" in decks[0]
    assert values["crest_pin"] == pytest.approx(1.0)
    assert values["error_signed_pct"] == pytest.approx(10.0, abs=0.05)
    assert values["error_pct"] == pytest.approx(10.0, abs=0.05)
