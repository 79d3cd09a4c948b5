"""Model parameter fits on block results of known answer, and block results that must be refused."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from foyrms import extract, measure, post
from records import write_wrdata

CASES = Path(__file__).parent / "cases"
IC = 0.25e-6
LAW = {"ispec": 33e-9, "vmir": 0.58, "sgate": 0.098}


def ramps(divisor, points=801):
    up = np.linspace(0.0, 8 * divisor, points)
    return np.concatenate([up, -up])


def gate_voltage(current, law=LAW):
    """Gate voltage of the reference unit at a current, the inverse of extract.reference."""
    root = np.sqrt(np.asarray(current, dtype=float) / law["ispec"])
    return law["vmir"] + law["sgate"] * np.log(np.expm1(root))


# squarer/divider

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


def test_core_zero_takes_out_the_bench_mirror():
    # one unit too many on IDIV, so the bench's IDIV2 falls short of twice the divisor
    mirror = {"kdiv": 21 / 20, "kdiv2": 1.0, "floor1": 30e-9, "floor2": 60e-9}
    filtered = 0.5e-6
    divisor = 21 * filtered + 30e-9
    twice = 40 * filtered + 60e-9
    fitted = 12e-9 - extract.COPY * (twice - 2 * divisor)
    assert fitted == pytest.approx(0.921e-6, rel=0.01)
    assert extract.core_zero(fitted, divisor, mirror) == pytest.approx(12e-9, rel=1e-6)


@pytest.mark.parametrize("vin, rin", [(0.74, 23e3), (1.11, 6.3e3)])
def test_pin_fit_returns_the_line_over_three_divisors(vin, rin):
    divisor = 10e-6
    iin = ramps(divisor)
    # beyond three divisors the pin bends away, which the fit must leave out
    pin = vin + rin * iin + 2e3 * np.maximum(np.abs(iin) - 3 * divisor, 0)
    fitted = extract.fit_pin(iin, pin, divisor)
    assert fitted["vin"] == pytest.approx(vin, abs=1e-6)
    assert fitted["rin"] == pytest.approx(rin, rel=1e-6)


def test_pin_fit_refuses_a_falling_pin():
    divisor = 10e-6
    iin = ramps(divisor)
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        extract.fit_pin(iin, 0.9 - 9e3 * iin, divisor)


def test_pin_fit_refuses_a_ramp_that_stops_short():
    divisor = 10e-6
    iin = np.linspace(-divisor, divisor, 201)
    with pytest.raises(measure.MeasurementError, match="do not span"):
        extract.fit_pin(iin, 0.9 + 9e3 * iin, divisor)


# filter and mirror

def synthetic_steps(units=extract.DIVISOR_UNITS):
    draw = np.array(extract.MIRROR_STEPS)
    filtered = 0.98 * draw + 2e-9
    irms = 40 * 1.01 * filtered
    return {"draw": draw, "if": filtered, "irms": irms, "idiv2": 2 * units * 0.99 * filtered + 60e-9,
            "idiv": units * 1.02 * filtered + 30e-9, "supply": 14e-6 + 3.0 * irms,
            "drop": 0.9 + 650e3 * draw, "gate": gate_voltage(filtered), "ic": np.full(draw.size, IC)}


def test_filter_fit_returns_gain_offset_and_the_source_behind_the_input():
    fitted = extract.fit_filter_dc(synthetic_steps())
    assert fitted["gfilt"] == pytest.approx(0.98, rel=1e-6)
    assert fitted["ifoff"] == pytest.approx(2e-9, abs=1e-12)
    assert fitted["rfilt"] == pytest.approx(650e3, rel=1e-6)
    assert fitted["vfilt"] == pytest.approx(0.9, rel=1e-6)


def test_filter_fit_refuses_an_input_that_rises_with_its_draw():
    steps = synthetic_steps()
    steps["drop"] = 0.9 - 650e3 * steps["draw"]
    with pytest.raises(measure.MeasurementError, match="does not fall"):
        extract.fit_filter_dc(steps)


def test_filter_capacitance_puts_the_pole_back():
    capacitance = extract.filter_capacitance(650e3, 1.7e3)
    assert capacitance == pytest.approx(144.0e-12, rel=1e-3)
    assert 1 / (2 * math.pi * 650e3 * capacitance) == pytest.approx(1.7e3)


def test_filter_capacitance_refuses_a_dead_pole():
    with pytest.raises(measure.MeasurementError):
        extract.filter_capacitance(650e3, 0.0)


@pytest.mark.parametrize("units", [extract.DIVISOR_UNITS, extract.CREST_UNITS])
def test_mirror_fit_returns_ratios_floors_and_supply(units):
    fitted = extract.fit_mirror(synthetic_steps(units), units)
    assert fitted["krms"] == pytest.approx(1.01, rel=1e-6)
    assert fitted["kdiv2"] == pytest.approx(0.99, rel=1e-6)
    assert fitted["kdiv"] == pytest.approx(1.02, rel=1e-6)
    assert fitted["floor2"] == pytest.approx(60e-9, rel=1e-6)
    assert fitted["floor1"] == pytest.approx(30e-9, rel=1e-6)
    assert fitted["iq0"] == pytest.approx(14e-6, rel=1e-6)
    assert fitted["iqrms"] == pytest.approx(3.0, rel=1e-6)


def test_crest_mirror_judged_on_default_units_reads_double():
    fitted = extract.fit_mirror(synthetic_steps(extract.CREST_UNITS))
    assert fitted["kdiv"] == pytest.approx(2.04, rel=1e-6)


def test_mirror_fit_leaves_out_a_top_step_off_the_line():
    # IDIV2 out of headroom on the top step, as in crest mode at slow_cold
    steps = synthetic_steps(extract.CREST_UNITS)
    steps["idiv2"][-1] *= 0.84
    assert extract.linear_steps(steps) == len(extract.MIRROR_STEPS) - 1
    fitted = extract.fit_mirror(steps, extract.CREST_UNITS)
    assert fitted["kdiv2"] == pytest.approx(0.99, rel=1e-6)
    assert fitted["floor2"] == pytest.approx(60e-9, rel=1e-6)


def test_mirror_fit_refuses_a_mirror_off_its_line():
    steps = synthetic_steps()
    steps["idiv"] = steps["idiv"] * (1 + 0.2 * np.sin(np.arange(steps["idiv"].size) * 2.0))
    with pytest.raises(measure.MeasurementError, match="off its line"):
        extract.fit_mirror(steps)


def test_mirror_fit_refuses_a_dead_filter():
    steps = synthetic_steps()
    steps["if"] = -steps["if"]
    with pytest.raises(measure.MeasurementError, match="not positive"):
        extract.fit_mirror(steps)


@pytest.mark.parametrize("ispec, sgate", [(33e-9, 0.098), (80e-9, 0.06)])
def test_reference_fit_returns_the_law_it_was_given(ispec, sgate):
    law = {"ispec": ispec, "vmir": 0.6, "sgate": sgate}
    current = np.array(extract.MIRROR_STEPS)
    fitted = extract.fit_reference(current, gate_voltage(current, law))
    assert fitted["ispec"] == pytest.approx(ispec, rel=0.01)
    assert fitted["vmir"] == pytest.approx(0.6, abs=1e-3)
    assert fitted["sgate"] == pytest.approx(sgate, rel=0.01)


def test_reference_fit_refuses_a_gate_that_falls():
    current = np.array(extract.MIRROR_STEPS)
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        extract.fit_reference(current, 1.5 - gate_voltage(current))


def test_reference_fit_refuses_too_few_steps():
    current = np.array(extract.MIRROR_STEPS[:3])
    with pytest.raises(measure.MeasurementError, match="four or more"):
        extract.fit_reference(current, gate_voltage(current))


def test_reference_gm_is_the_slope_of_the_law():
    gate = float(gate_voltage(0.25e-6))
    delta = 1e-5
    slope = (extract.reference(gate + delta, **LAW) - extract.reference(gate - delta, **LAW)) / (2 * delta)
    assert extract.reference_gm(0.25e-6, LAW["ispec"], LAW["sgate"]) == pytest.approx(float(slope), rel=1e-4)


def write_pole(path, pole):
    frequency = np.geomspace(100, 1e7, 241)
    np.savetxt(path, np.column_stack([frequency, 1 / np.sqrt(1 + (frequency / pole) ** 2)]), fmt="%.9e")


def test_gate_capacitance_from_the_pole(tmp_path):
    gm = extract.reference_gm(0.25e-6, LAW["ispec"], LAW["sgate"])
    write_pole(tmp_path / "model_gate.txt", gm / (2 * math.pi * 10e-12))
    capacitance = extract.gate_capacitance(tmp_path / "model_gate.txt", 0.25e-6, LAW)
    assert capacitance == pytest.approx(10e-12, rel=0.01)


def test_gate_capacitance_refuses_a_garbled_transfer(tmp_path):
    shutil.copy(CASES / "garbled_ac.txt", tmp_path / "model_gate.txt")
    with pytest.raises(measure.MeasurementError):
        extract.gate_capacitance(tmp_path / "model_gate.txt", 0.25e-6, LAW)


def write_mirror(path, stop, columns=8):
    time = np.linspace(0.0, stop, 601)
    data = [time, 1e-7 * (1 + time / stop)] * columns
    np.savetxt(path, np.column_stack(data), fmt="%.9e")


def test_mirror_steps_refuse_a_short_run(tmp_path):
    write_mirror(tmp_path / "model_mirror.txt", 3e-3)
    with pytest.raises(measure.MeasurementError, match="before the last step"):
        extract.mirror_steps(tmp_path / "model_mirror.txt")


def test_mirror_steps_refuse_the_old_layout(tmp_path):
    write_mirror(tmp_path / "model_mirror.txt", 6e-3, columns=7)
    with pytest.raises(measure.MeasurementError, match="14 columns, expected 16"):
        extract.mirror_steps(tmp_path / "model_mirror.txt")


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt", "empty.txt"])
def test_mirror_steps_refuse_a_garbled_result(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "model_mirror.txt")
    with pytest.raises(measure.MeasurementError):
        extract.mirror_steps(tmp_path / "model_mirror.txt")


# power-down

def write_powerdown(path, supplies, pins, stop=900e-6):
    time = np.linspace(0.0, stop, 901)
    ends = [end for end, _ in extract.POWERDOWN_STEPS]
    step = np.searchsorted(ends, time, side="left").clip(max=len(ends) - 1)
    write_wrdata(path, time, np.asarray(supplies)[step], np.asarray(pins)[step])


@pytest.mark.parametrize("supplies, worst", [((5e-9, 38e-9, 6e-9), 38e-9), ((38e-9, 5e-9, 6e-9), 38e-9),
                                             ((5e-9, 6e-9, -38e-9), -38e-9)])
def test_powerdown_fit_takes_the_worst_leakage(tmp_path, supplies, worst):
    write_powerdown(tmp_path / "powerdown.txt", supplies, (0.0, 15.8e-3, -15.8e-3))
    fitted = extract.fit_powerdown(extract.powerdown_steps(tmp_path / "powerdown.txt"))
    assert fitted["ileak"] == pytest.approx(worst, rel=1e-6)
    assert fitted["rinoff"] == pytest.approx(790, rel=1e-6)


def test_powerdown_fit_refuses_a_pin_against_its_input(tmp_path):
    write_powerdown(tmp_path / "powerdown.txt", (5e-9,) * 3, (0.0, -15.8e-3, 15.8e-3))
    with pytest.raises(measure.MeasurementError, match="does not follow"):
        extract.fit_powerdown(extract.powerdown_steps(tmp_path / "powerdown.txt"))


def test_powerdown_steps_refuse_a_short_run(tmp_path):
    write_powerdown(tmp_path / "powerdown.txt", (5e-9,) * 3, (0.0, 1e-3, -1e-3), stop=500e-6)
    with pytest.raises(measure.MeasurementError, match="before the last step"):
        extract.powerdown_steps(tmp_path / "powerdown.txt")


# input pin and input pole

def pin_ac(frequency, rin, cin):
    """Voltage and current of a pin of rin || cin for a unit current into it."""
    admittance = 1 / rin + 2j * math.pi * frequency * cin
    return 1 / admittance, np.ones(frequency.size, dtype=complex)


def write_input_ac(path, rin, cin, dc):
    frequency = np.geomspace(1e3, 1e7, 81)
    voltage, current = pin_ac(frequency, rin, cin)
    write_wrdata(path, frequency, voltage.real, voltage.imag, current.real, current.imag, np.zeros(frequency.size),
                 np.zeros(frequency.size), np.full(frequency.size, dc))


def one_pole(frequency, pole):
    return 1 / np.sqrt(1 + (np.asarray(frequency, dtype=float) / pole) ** 2)


def write_sine(path, divisor, frequency, mean):
    """A sine run: the applied sine of the loop's swing and a quotient rippling about its mean."""
    stop = 2e-6 + extract.SINE_PERIODS / frequency
    time = np.linspace(0.0, stop, int(round(stop * frequency)) * 400 + 1)
    applied = extract.SINE_SWING * divisor * np.sin(2 * math.pi * frequency * time)
    drawn = mean * (1 - 0.5 * np.cos(4 * math.pi * frequency * time)) / post.LOOP_SCALE
    write_wrdata(path, time, applied, drawn)


def sine_means(divisor, squarer, rin, cin, pole):
    """Mean quotient of the sine runs that a squarer behind a pin and a known input pole gives."""
    theta = 2 * math.pi * np.arange(720) / 720
    means = {}
    for megahertz in extract.SINE_MEGAHERTZ:
        frequency = megahertz * 1e6
        gain = float(extract.pin_share(frequency, rin, cin)) * float(one_pole(frequency, pole))
        peak = extract.SINE_SWING * divisor * gain
        means[megahertz] = float(np.mean(extract.law(peak * np.sin(theta), divisor + IC, *squarer)))
    return means


def test_pin_capacitance_is_the_slope_of_the_admittance():
    frequency = np.geomspace(1e3, 1e7, 81)
    for cin in (4.6e-12, 9.2e-12):
        voltage, current = pin_ac(frequency, 9.2e3, cin)
        assert extract.pin_capacitance(frequency, voltage, current) == pytest.approx(cin, rel=1e-9)


def test_pin_capacitance_refuses_an_inductive_pin():
    frequency = np.geomspace(1e3, 1e7, 81)
    voltage, current = pin_ac(frequency, 9.2e3, -4.6e-12)
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        extract.pin_capacitance(frequency, voltage, current)


def test_pin_capacitance_of_a_resistive_pin_is_zero():
    # 5 kohm with -0.3 pF, as a common-gate stage reads: 2% of reactance at 2 MHz
    frequency = np.geomspace(1e3, 1e7, 81)
    voltage, current = pin_ac(frequency, 5e3, -0.3e-12)
    assert extract.pin_capacitance(frequency, voltage, current) == 0.0


def test_input_ac_refuses_a_run_short_of_the_band(tmp_path):
    path = tmp_path / "model_input_10u_0.txt"
    write_input_ac(path, 9.2e3, 4.6e-12, 0.96)
    data = np.loadtxt(path)
    np.savetxt(path, data[data[:, 0] < 1e6], fmt="%.12e")
    with pytest.raises(measure.MeasurementError, match="does not reach 2 MHz"):
        extract.input_ac(path)


@pytest.mark.parametrize("case", ["garbled.txt", "short_row.txt", "empty.txt"])
def test_input_runs_refuse_a_garbled_result(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "model_input_10u_0.txt")
    shutil.copy(CASES / case, tmp_path / "model_input_10u_1mhz.txt")
    with pytest.raises(measure.MeasurementError):
        extract.input_ac(tmp_path / "model_input_10u_0.txt")
    with pytest.raises(measure.MeasurementError):
        extract.sine_mean(tmp_path / "model_input_10u_1mhz.txt", 1e6)


def test_pin_share_divides_against_the_source_and_the_capacitance():
    rin, cin = 9.2e3, 4.6e-12
    assert float(extract.pin_share(0.0, rin, cin)) == pytest.approx(20e6 / (20e6 + rin), rel=1e-12)
    # at 1 MHz the source is its 2 pF, 79.6 kohm, against the pin's 8.3 - 2.4j kohm
    omega = 2 * math.pi * 1e6
    pin = rin / (1 + 1j * omega * rin * cin)
    source = 20e6 / (1 + 1j * omega * 20e6 * 2e-12)
    expected = abs(source / (source + pin)) / abs(1 + 1j * omega * rin * cin)
    assert float(extract.pin_share(1e6, rin, cin)) == pytest.approx(expected, rel=1e-12)
    assert 0.93 < expected < 0.94


@pytest.mark.parametrize("pole", [2.8e6, 10.7e6])
def test_input_pole_through_one_pole_shares(pole):
    frequency = [1e6, 2e6]
    assert extract.fit_input_pole(frequency, one_pole(frequency, pole)) == pytest.approx(pole, rel=0.01)


def test_input_pole_is_none_when_the_share_does_not_fall():
    assert extract.fit_input_pole([1e6, 2e6], [1.002, 1.007]) == extract.NO_POLE


def test_input_pole_refuses_a_share_that_is_no_low_pass():
    with pytest.raises(measure.MeasurementError, match="not a low-pass"):
        extract.fit_input_pole([1e6, 2e6], [0.9, -0.4])


SQUARER = (20e-9, 1.05, 8.0, 8.0, 0.02 / 10e-6, 0.02 / 10e-6, 8.0, 8.0)


def ramp_transfer(divisor, squarer=SQUARER):
    iin = ramps(divisor)
    return iin, extract.law(iin, divisor + IC, *squarer)


@pytest.mark.parametrize("pole", [2.8e6, 10.7e6])
def test_input_fit_returns_the_pole_of_the_sine_runs(tmp_path, pole):
    divisor, rin, cin = 10e-6, 9.2e3, 4.6e-12
    for megahertz, mean in sine_means(divisor, SQUARER, rin, cin, pole).items():
        write_sine(tmp_path / f"model_input_10u_{megahertz}mhz.txt", divisor, megahertz * 1e6, mean)
    iin, quotient = ramp_transfer(divisor)
    fitted = extract.fit_input(tmp_path, 10, list(SQUARER), divisor + IC, rin, cin, iin, quotient)
    assert fitted == pytest.approx(pole, rel=0.02)


def test_input_fit_finds_no_pole_where_the_pin_takes_it_all(tmp_path):
    divisor, rin, cin = 10e-6, 9.2e3, 4.6e-12
    for megahertz, mean in sine_means(divisor, SQUARER, rin, cin, extract.NO_POLE).items():
        write_sine(tmp_path / f"model_input_10u_{megahertz}mhz.txt", divisor, megahertz * 1e6, mean)
    iin, quotient = ramp_transfer(divisor)
    # against twice the pin's capacitance the runs would need a share above one, which no pole gives
    assert extract.fit_input(tmp_path, 10, list(SQUARER), divisor + IC, rin, cin, iin, quotient) > 1e8
    assert extract.fit_input(tmp_path, 10, list(SQUARER), divisor + IC, rin, 2 * cin, iin, quotient) == extract.NO_POLE


def test_input_fit_refuses_a_sine_of_the_wrong_swing(tmp_path):
    divisor, rin, cin = 10e-6, 9.2e3, 4.6e-12
    for megahertz, mean in sine_means(divisor, SQUARER, rin, cin, 5e6).items():
        write_sine(tmp_path / f"model_input_10u_{megahertz}mhz.txt", divisor / 2, megahertz * 1e6, mean)
    iin, quotient = ramp_transfer(divisor)
    with pytest.raises(measure.MeasurementError, match="peak"):
        extract.fit_input(tmp_path, 10, list(SQUARER), divisor + IC, rin, cin, iin, quotient)


def test_squarer_gain_refuses_a_mean_out_of_reach():
    with pytest.raises(measure.MeasurementError, match="out of the law's reach"):
        extract.squarer_gain(list(SQUARER), 10e-6 + IC, 28.3e-6, 9.0, 1.0)


def test_squarer_gain_undoes_a_known_gain():
    theta = 2 * math.pi * np.arange(720) / 720
    mean = [float(np.mean(extract.law(28.3e-6 * gain * np.sin(theta), 10e-6 + IC, *SQUARER))) for gain in (1.0, 0.8)]
    assert extract.squarer_gain(list(SQUARER), 10e-6 + IC, 28.3e-6, mean[1] / mean[0], 1.0) == pytest.approx(0.8, rel=1e-6)


# every block result together

TRUTH = {"gfilt": 0.98, "ifoff": 2e-9, "rfilt": 650e3, "vfilt": 0.9, "cfilt": 145e-12, "cgate": 10e-12,
         "cgatec": 6e-12, "kdiv": 1.0, "kdivc": 0.997, "kdiv2": 1.0, "kdiv2c": 0.996, "ileak": 38e-9,
         "rinoff": 790.0, "vin": 0.96, "rin": 9.2e3, "cin": 4.6e-12, "fin": 2.8e6}


def write_mirror_run(path, units, kdiv, kdiv2):
    time = np.linspace(0.0, len(extract.MIRROR_STEPS) * extract.MIRROR_HOLD, 3001)
    step = np.maximum(np.ceil(time / extract.MIRROR_HOLD - 1e-9).astype(int) - 1, 0)
    draw = np.array(extract.MIRROR_STEPS)[step]
    filtered = TRUTH["gfilt"] * draw + TRUTH["ifoff"]
    irms = 40 * filtered
    write_wrdata(path, time, filtered, -irms, 2 * units * kdiv2 * filtered + 60e-9, units * kdiv * filtered + 30e-9,
                 -(14e-6 + 3 * irms), TRUTH["vfilt"] + TRUTH["rfilt"] * draw, gate_voltage(filtered),
                 np.full(time.size, IC))


def write_blocks(folder):
    write_mirror_run(folder / "model_mirror.txt", extract.DIVISOR_UNITS, TRUTH["kdiv"], TRUTH["kdiv2"])
    write_mirror_run(folder / "model_mirror_crest.txt", extract.CREST_UNITS, TRUTH["kdivc"], TRUTH["kdiv2c"])
    write_pole(folder / "lpf.txt", 1 / (2 * math.pi * TRUTH["rfilt"] * TRUTH["cfilt"]))
    current = TRUTH["gfilt"] * extract.GATE_DRAW + TRUTH["ifoff"]
    gm = extract.reference_gm(current, LAW["ispec"], LAW["sgate"])
    write_pole(folder / "model_gate.txt", gm / (2 * math.pi * TRUTH["cgate"]))
    write_pole(folder / "model_gate_crest.txt", gm / (2 * math.pi * (TRUTH["cgate"] + TRUTH["cgatec"])))
    write_powerdown(folder / "powerdown.txt", (5e-9, TRUTH["ileak"], 6e-9), (0.0, 15.8e-3, -15.8e-3))
    for divisor_ua in post.DIVISORS_UA:
        divisor = divisor_ua * 1e-6
        time = np.linspace(0.0, 4e-3 + 2 * post.RAMP, 1101)
        iin = np.interp(time, [0, 1e-3, 1e-3 + post.RAMP, 2e-3 + post.RAMP, 4e-3 + post.RAMP, 4e-3 + 2 * post.RAMP],
                        [0, 0, 8 * divisor, 0, 0, -8 * divisor])
        squarer = (20e-9, 1.05, 8.0, 8.0, 0.2 / divisor, 0.2 / divisor, 8.0, 8.0)
        quotient = extract.law(iin, divisor + IC, *squarer)
        write_wrdata(folder / f"sqdiv_dc_{divisor_ua}u.txt", time, iin, quotient / post.LOOP_SCALE,
                     np.full(time.size, divisor), TRUTH["vin"] + TRUTH["rin"] * iin)
        for point in extract.INPUT_POINTS:
            write_input_ac(folder / f"model_input_{divisor_ua}u_{point}.txt", TRUTH["rin"], TRUTH["cin"],
                           TRUTH["vin"] + TRUTH["rin"] * point * divisor)
        for megahertz, mean in sine_means(divisor, squarer, TRUTH["rin"], TRUTH["cin"], TRUTH["fin"]).items():
            write_sine(folder / f"model_input_{divisor_ua}u_{megahertz}mhz.txt", divisor, megahertz * 1e6, mean)


def test_parameters_from_every_block_result(tmp_path):
    write_blocks(tmp_path)
    found = extract.parameters(tmp_path)
    for key in ("gfilt", "rfilt", "vfilt", "cfilt", "cgate", "cgatec", "kdiv", "kdivc", "kdiv2", "kdiv2c",
                "ileak", "rinoff"):
        assert found[key] == pytest.approx(TRUTH[key], rel=0.01), key
    assert found["ifoff"] == pytest.approx(TRUTH["ifoff"], abs=1e-12)
    assert found["ispec"] == pytest.approx(LAW["ispec"], rel=0.01)
    for index in (1, 2, 3):
        assert found[f"vin{index}"] == pytest.approx(TRUTH["vin"], abs=1e-6)
        assert found[f"rin{index}"] == pytest.approx(TRUTH["rin"], rel=1e-6)
        assert found[f"gain{index}"] == pytest.approx(1.05, rel=0.01)
        assert found[f"cin{index}"] == pytest.approx(TRUTH["cin"], rel=1e-6)
        assert found[f"fin{index}"] == pytest.approx(TRUTH["fin"], rel=0.03)
    # a bench mirror of exact ratios leaves the zero as fitted
    assert found["zero2"] == pytest.approx(20e-9, abs=2e-9)
    assert found["div2"] == pytest.approx(10e-6)
    card = extract.model_card(found)
    assert card.startswith(".model foyrms_fit foyrms_va (")
    assert " cgatec=6" in card


def test_parameters_refuse_swapped_gate_runs(tmp_path):
    write_blocks(tmp_path)
    default, crest = tmp_path / "model_gate.txt", tmp_path / "model_gate_crest.txt"
    text = default.read_text()
    default.write_text(crest.read_text())
    crest.write_text(text)
    with pytest.raises(measure.MeasurementError, match="lighter in crest mode"):
        extract.parameters(tmp_path)


@pytest.mark.parametrize("missing", ["model_mirror_crest.txt", "model_gate_crest.txt", "powerdown.txt",
                                     "sqdiv_dc_2u.txt", "model_input_10u_-1.txt", "model_input_20u_2mhz.txt"])
def test_parameters_name_the_missing_block_result(tmp_path, missing):
    write_blocks(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(measure.MeasurementError, match=f"{missing}: no such file"):
        extract.parameters(tmp_path)


def test_parameters_refuse_an_operating_point_off_the_ramps(tmp_path):
    write_blocks(tmp_path)
    write_input_ac(tmp_path / "model_input_10u_1.txt", TRUTH["rin"], TRUTH["cin"], TRUTH["vin"] - TRUTH["rin"] * 10e-6)
    with pytest.raises(measure.MeasurementError, match="on the ramps"):
        extract.parameters(tmp_path)


def test_block_deck_takes_cells_from_the_netlist(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include spice/foyrms_v2gen.spice\n.include spice/foyrms.spice\nVDD VDD 0 1\n.end\n")
    text = extract.block_deck(deck, Path("/run/header.spice"), Path("/run/cells.spice"))
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "foyrms_v2gen" not in text
    assert f".include {extract.ROOT / 'spice/foyrms.spice'}" in lines


def test_every_block_deck_is_in_the_tree():
    for deck in extract.BLOCK_DECKS.values():
        assert deck.is_file(), deck


def test_nelder_mead_finds_a_known_minimum():
    best, value = extract.nelder_mead(lambda p: (p[0] - 3) ** 2 + 10 * (p[1] + 2) ** 2, [0, 0], [1, 1])
    assert best == pytest.approx([3, -2], abs=1e-4)
    assert value < 1e-8
