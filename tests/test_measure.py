"""Known-answer tests of the waveform measurements in foyrms.measure."""

import math
from pathlib import Path

import numpy as np
import pytest

from foyrms import measure

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-6


def sine(amplitude, offset=0.0, periods=10, points=200):
    time = np.linspace(0.0, periods * PERIOD, periods * points + 1)
    return time, offset + amplitude * np.sin(2 * math.pi * time / PERIOD)


# reading wrdata files

def test_read_columns_pairs_scale_and_values():
    time, (first, second) = measure.read_columns(CASES / "ramp.txt", 2)
    assert time.tolist() == [0.0, 1e-3, 2e-3]
    assert first.tolist() == [0.0, 1e-6, 2e-6]
    assert second.tolist() == [1.0, 1.0, 1.0]


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "no such file"),
        ("empty.txt", "no data"),
        ("garbled.txt", "not a number"),
        ("short_row.txt", "2 columns, expected 4"),
        ("backwards.txt", "not monotonic"),
    ],
)
def test_read_columns_bad_files_fail_clearly(name, message):
    with pytest.raises(measure.MeasurementError, match=message):
        measure.read_columns(CASES / name, 2 if name != "backwards.txt" else 1)


def test_read_columns_wrong_count_fails():
    with pytest.raises(measure.MeasurementError, match="expected 2"):
        measure.read_columns(CASES / "ramp.txt", 1)


# averages and RMS

def test_window_mean_of_offset_sine_is_offset():
    time, value = sine(10e-6, offset=3e-6)
    assert measure.window_mean(time, value, 2 * PERIOD, 7 * PERIOD) == pytest.approx(3e-6, rel=1e-6)


def test_window_mean_of_half_period_is_rectified_mean():
    time, value = sine(1.0)
    # the positive half of a unit sine averages 2/pi, not 1/pi or 1/2
    assert measure.window_mean(time, value, 0.0, PERIOD / 2) == pytest.approx(2 / math.pi, rel=1e-4)


def test_window_rms_of_sine_is_amplitude_over_root_two():
    time, value = sine(20e-6 * math.sqrt(2))
    assert measure.window_rms(time, value, 0.0, 10 * PERIOD) == pytest.approx(20e-6, rel=1e-4)


def test_window_rms_of_square_wave_is_its_level():
    time = np.array([0.0, 0.5, 0.5 + 1e-12, 1.0])
    value = np.array([2.0, 2.0, -2.0, -2.0])
    assert measure.window_rms(time, value, 0.0, 1.0) == pytest.approx(2.0, rel=1e-3)


def test_window_outside_run_fails():
    time, value = sine(1.0, periods=2)
    with pytest.raises(measure.MeasurementError, match="outside the run"):
        measure.window_mean(time, value, 0.0, 3 * PERIOD)
    with pytest.raises(measure.MeasurementError, match="empty window"):
        measure.window_mean(time, value, PERIOD, PERIOD)


def test_period_average_takes_the_periods_before_stop():
    time = np.linspace(0.0, 1e-3, 1001)
    value = np.where(time < 0.5e-3, 1.0, 3.0)
    assert measure.period_average(time, value, PERIOD, 1e-3, periods=2) == pytest.approx(3.0)
    assert measure.period_average(time, value, PERIOD, 0.4e-3, periods=2) == pytest.approx(1.0)


def test_period_averages_counts_whole_periods():
    time, value = sine(1.0, offset=5.0)
    ends, means = measure.period_averages(time, value, PERIOD, 0.0, 3.5 * PERIOD)
    assert len(ends) == 3
    assert ends[-1] == pytest.approx(3 * PERIOD)
    assert means == pytest.approx([5.0] * 3, rel=1e-6)


# errors, settling and overshoot

def test_error_pct_is_signed():
    assert measure.error_pct(105.0, 100.0) == pytest.approx(5.0)
    assert measure.error_pct(95.0, 100.0) == pytest.approx(-5.0)
    with pytest.raises(measure.MeasurementError):
        measure.error_pct(1.0, 0.0)


def test_settling_error_is_a_magnitude():
    assert measure.settling_error_pct(98.0, 100.0) == pytest.approx(2.0)
    assert measure.settling_error_pct(102.0, 100.0) == pytest.approx(2.0)


@pytest.mark.parametrize("means, settled", [
    ([5.0, 9.0, 9.7, 10.2, 9.9, 10.0], 3e-3),  # from below, last excursion at the third period
    ([15.0, 10.8, 9.2, 10.1, 10.0, 10.0], 4e-3),  # from above, a dip past 5% on the way
])
def test_settling_time_is_the_end_of_the_last_period_outside(means, settled):
    ends = 1e-3 * np.arange(1, len(means) + 1)
    assert measure.settling_time(ends, means, 10.0, 5.0) == pytest.approx(settled)


def test_settling_time_within_from_the_start_is_the_first_period():
    assert measure.settling_time([1e-3, 2e-3], [10.1, 10.0], 10.0, 5.0) == pytest.approx(1e-3)


def test_settling_time_never_settled_fails():
    with pytest.raises(measure.MeasurementError, match="still"):
        measure.settling_time([1e-3, 2e-3], [5.0, 8.0], 10.0, 5.0)


def test_overshoot_of_rising_step_looks_above_final():
    means = [25.0, 42.0, 40.5, 40.0]
    assert measure.overshoot_pct(means, 20.0, 40.0) == pytest.approx(10.0)


def test_overshoot_of_falling_step_looks_below_final():
    means = [35.0, 19.0, 19.8, 20.0]
    assert measure.overshoot_pct(means, 40.0, 20.0) == pytest.approx(5.0)
    # the same means read as a rising step have no overshoot: the edge matters
    assert measure.overshoot_pct([25.0, 30.0, 40.0], 40.0, 20.0) == pytest.approx(0.0)


def test_overshoot_of_monotonic_settling_is_zero():
    assert measure.overshoot_pct([22.0, 30.0, 39.0, 40.0], 20.0, 40.0) == 0.0


# DC transfer of the squarer/divider

def square_law(divisor, gain=1.0, points=401):
    iin = np.linspace(-8 * divisor, 8 * divisor, points)
    return iin, gain * iin**2 / (8 * divisor)


@pytest.mark.parametrize("divisor", [2e-6, 10e-6, 20e-6])
def test_dc_transfer_error_of_ideal_law_is_zero(divisor):
    iin, isq = square_law(divisor)
    assert measure.dc_transfer_error_fs(iin, isq, divisor) == pytest.approx(0.0, abs=1e-9)


def test_dc_transfer_error_of_twenty_percent_gain_is_twenty_percent_fs():
    divisor = 2e-6
    iin, isq = square_law(divisor, gain=1.2)
    # at Iin = 2 Id the quotient is 1.2 * Id/2, so the error is 20 % of full scale
    assert measure.dc_transfer_error_fs(iin, isq, divisor) == pytest.approx(20.0, rel=1e-6)


def test_dc_transfer_error_judges_only_within_twice_the_divisor():
    divisor = 10e-6
    iin, isq = square_law(divisor)
    isq = np.where(np.abs(iin) > 2.5 * divisor, 0.0, isq)
    assert measure.dc_transfer_error_fs(iin, isq, divisor) == pytest.approx(0.0, abs=1e-9)


def test_dc_transfer_error_of_offset_is_offset_over_full_scale():
    divisor = 20e-6
    iin, isq = square_law(divisor)
    assert measure.dc_transfer_error_fs(iin, isq + 0.2e-6, divisor) == pytest.approx(2.0, rel=1e-6)


def test_reversal_of_monotonic_law_is_zero():
    iin, isq = square_law(10e-6)
    assert measure.reversal_fs(iin, isq, 10e-6) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("side", [1.0, -1.0])
def test_reversal_finds_a_fall_on_either_sign(side):
    divisor = 10e-6
    iin, isq = square_law(divisor)
    # clip at 1 Id beyond |Iin| = 4 Id, then fall by 0.1 Id beyond 6 Id on one sign only
    isq = np.minimum(isq, 1.0 * divisor)
    isq = np.where(side * iin > 6 * divisor, 0.9 * divisor, isq)
    assert measure.reversal_fs(iin, isq, divisor) == pytest.approx(20.0, rel=1e-6)


def test_reversal_needs_both_signs():
    iin = np.linspace(0.0, 8e-6, 10)
    with pytest.raises(measure.MeasurementError, match="both signs"):
        measure.reversal_fs(iin, iin**2, 1e-6)


# picking the worst

@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]])
def test_worst_magnitude_in_any_order(values):
    assert measure.worst_magnitude(values) == 3.0


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.5], [2.5, 1.0, -3.0]])
def test_worst_signed_keeps_the_sign(values):
    assert measure.worst_signed(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasurementError):
        measure.worst_magnitude([])
    with pytest.raises(measure.MeasurementError):
        measure.worst_signed([])


# filter pole and capacitance

@pytest.mark.parametrize("corner", [120.0, 1700.0])
def test_corner_frequency_of_single_pole(corner):
    frequency = np.logspace(0, 6, 121)
    gain = 0.9 / np.sqrt(1 + (frequency / corner) ** 2)
    assert measure.corner_frequency(frequency, gain) == pytest.approx(corner, rel=0.01)


def test_corner_frequency_without_roll_off_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasurementError, match="never falls"):
        measure.corner_frequency(frequency, np.ones_like(frequency))


def test_cmim_total_counts_area_and_skips_comments():
    # 10u x 20u plus 5u x 5u = 225 um2 at 1.5 fF/um2
    assert measure.cmim_total_pf(CASES / "cmim.spice") == pytest.approx(0.3375, rel=1e-9)


def test_cmim_total_without_capacitor_fails():
    with pytest.raises(measure.MeasurementError, match="no cap_cmim"):
        measure.cmim_total_pf(CASES / "nocmim.spice")
    with pytest.raises(measure.MeasurementError, match="no such file"):
        measure.cmim_total_pf(CASES / "missing.spice")
