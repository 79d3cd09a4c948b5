"""Model parameter fits on block results of known answer, and block results that must be refused."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from foyrms import extract, measure

CASES = Path(__file__).parent / "cases"
IC = 0.25e-6


def ramps(divisor, points=801):
    up = np.linspace(0.0, 8 * divisor, points)
    return np.concatenate([up, -up])


@pytest.mark.parametrize("zero, gain", [(30e-9, 1.12), (-50e-9, 0.95)])
def test_squarer_fit_returns_the_law_it_was_given(zero, gain):
    divisor = 10e-6
    iin = ramps(divisor)
    truth = dict(zero=zero, gain=gain, kneep=6.0, kneen=9.0, ceilp=1 / 30e-6, ceiln=1 / 40e-6,
                 sharpp=8.0, sharpn=8.0)
    quotient = extract.law(iin, divisor + IC, *truth.values())
    fitted = extract.fit_squarer(iin, quotient, divisor, IC)
    assert fitted["gain"] == pytest.approx(gain, rel=0.01)
    assert fitted["zero"] == pytest.approx(zero, abs=5e-9)
    # the polarities differ in knee and ceiling, so a swapped side shows
    assert fitted["kneep"] < fitted["kneen"]
    assert fitted["ceilp"] > fitted["ceiln"]
    model = extract.law(iin, divisor + IC, *fitted.values())
    assert np.max(np.abs(model - quotient)) < 0.005 * divisor


def test_squarer_fit_refuses_a_transfer_that_stops_short():
    divisor = 10e-6
    iin = np.linspace(-2 * divisor, 2 * divisor, 401)
    quotient = iin * iin / (8 * divisor)
    with pytest.raises(measure.MeasurementError, match="three divisors"):
        extract.fit_squarer(iin, quotient, divisor, IC)


def synthetic_steps():
    draw = np.array(extract.MIRROR_STEPS)
    filtered = 0.98 * draw + 2e-9
    irms = 40 * 1.01 * filtered
    return {"draw": draw, "if": filtered, "irms": irms, "idiv2": 40 * 0.99 * filtered + 60e-9,
            "idiv": 20 * 1.02 * filtered + 30e-9, "supply": 14e-6 + 3.0 * irms,
            "ic": np.full(draw.size, IC), "vin": np.full(draw.size, 0.9)}


def test_mirror_fit_returns_ratios_floors_and_supply():
    fitted = extract.fit_mirror(synthetic_steps())
    assert fitted["gfilt"] == pytest.approx(0.98, rel=1e-6)
    assert fitted["ifoff"] == pytest.approx(2e-9, abs=1e-12)
    assert fitted["krms"] == pytest.approx(1.01, rel=1e-6)
    assert fitted["kdiv2"] == pytest.approx(0.99, rel=1e-6)
    assert fitted["kdiv"] == pytest.approx(1.02, rel=1e-6)
    assert fitted["floor2"] == pytest.approx(60e-9, rel=1e-6)
    assert fitted["floor1"] == pytest.approx(30e-9, rel=1e-6)
    assert fitted["iq0"] == pytest.approx(14e-6, rel=1e-6)
    assert fitted["iqrms"] == pytest.approx(3.0, rel=1e-6)
    assert fitted["ic"] == pytest.approx(IC)
    assert fitted["vin"] == pytest.approx(0.9)


def test_mirror_fit_refuses_a_dead_filter():
    steps = synthetic_steps()
    steps["if"] = -steps["if"]
    with pytest.raises(measure.MeasurementError, match="not positive"):
        extract.fit_mirror(steps)


def write_mirror(path, stop, columns=8):
    time = np.linspace(0.0, stop, 601)
    data = [time, 1e-7 * (1 + time / stop)] * columns
    np.savetxt(path, np.column_stack(data), fmt="%.9e")


def test_mirror_steps_refuse_a_short_run(tmp_path):
    write_mirror(tmp_path / "model_mirror.txt", 3e-3)
    with pytest.raises(measure.MeasurementError, match="before the last step"):
        extract.mirror_steps(tmp_path / "model_mirror.txt")


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt", "empty.txt"])
def test_mirror_steps_refuse_a_garbled_result(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "model_mirror.txt")
    with pytest.raises(measure.MeasurementError):
        extract.mirror_steps(tmp_path / "model_mirror.txt")


def test_parameters_name_the_missing_block_result(tmp_path):
    write_mirror(tmp_path / "model_mirror.txt", 6e-3)
    frequency = np.geomspace(10, 1e6, 201)
    gain = 1 / np.sqrt(1 + (frequency / 1.7e3) ** 2)
    np.savetxt(tmp_path / "lpf.txt", np.column_stack([frequency, gain]), fmt="%.9e")
    with pytest.raises(measure.MeasurementError, match="sqdiv_dc_2u.txt: no such file"):
        extract.parameters(tmp_path)


def test_block_deck_takes_cells_from_the_netlist(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include spice/foyrms_v2gen.spice\n.include spice/foyrms.spice\nVDD VDD 0 1\n.end\n")
    text = extract.block_deck(deck, Path("/run/header.spice"), Path("/run/cells.spice"))
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "foyrms_v2gen" not in text
    assert f".include {extract.ROOT / 'spice/foyrms.spice'}" in lines


def test_nelder_mead_finds_a_known_minimum():
    best, value = extract.nelder_mead(lambda p: (p[0] - 3) ** 2 + 10 * (p[1] + 2) ** 2, [0, 0], [1, 1])
    assert best == pytest.approx([3, -2], abs=1e-4)
    assert value < 1e-8
