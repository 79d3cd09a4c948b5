"""Model bench decks and stimuli."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from foyrms import extract, model

HEADER = Path("/run/header.spice")
NETLIST = Path("/run/cells.spice")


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


def test_model_deck_swaps_the_macro_for_the_model():
    text = model.loop_deck(HEADER, NETLIST, 4e-6, model=Path("/run/fit.model"), stop=6e-3)
    assert "XDUT" not in text
    assert "NDUT VDD 0 IIN I0 EN IRMS foyrms_fit" in text
    assert ".include /run/fit.model" in text
    assert ".include /run/cells.spice" not in text
    assert ".param irms=4e-06" in text
    assert "tran 5e-07 0.006 0 5e-07" in text


def test_model_deck_can_skip_the_settling():
    text = model.loop_deck(HEADER, NETLIST, 20e-6, model=Path("/run/fit.model"), stop=6e-3, start=4.9e-3)
    assert "tran 5e-07 0.006 0.0049 5e-07" in text


def test_transistor_deck_keeps_the_macro():
    text = model.loop_deck(HEADER, NETLIST, 20e-6)
    assert "XDUT VDD 0 IIN I0 EN IRMS foyrms" in text
    assert ".include /run/cells.spice" in text


def test_a_deck_without_the_macro_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text("title\n.param irms=20u\nIIN 0 IINX sin(0 1u 10k)\n.control\ntran 1u 1m\n.endc\n")
    monkeypatch.setattr(model, "LOOP_DECK", deck)
    with pytest.raises(extract.SimulationError, match="the macro found 0 times"):
        model.loop_deck(HEADER, NETLIST, 20e-6, model=Path("/run/fit.model"))
