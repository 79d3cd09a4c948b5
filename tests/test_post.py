"""The bench post scripts on waveforms of known answer, written by the tests in wrdata's layout."""

import math

import numpy as np
import pytest

from foyrms import measure, post
from records import figures, write_wrdata


@pytest.mark.parametrize("gain", [0.96, 1.03])
def test_loop_sine_error_is_signed_against_stimulus_rms(tmp_path, capsys, gain):
    time = np.linspace(0.0, 3e-3, 30001)
    stimulus = 20e-6 * math.sqrt(2) * np.sin(2 * math.pi * time / post.PERIOD)
    # the output ripples at twice the input frequency around gain times the RMS
    output = gain * 20e-6 + 1e-6 * np.cos(4 * math.pi * time / post.PERIOD)
    write_wrdata(tmp_path / "loop_sine.txt", time, stimulus, output)
    post.loop_sine(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["error_pct"] == pytest.approx(100 * (gain - 1), abs=0.01)
    assert values["irms_in_ua"] == pytest.approx(20.0, rel=1e-3)


def write_sqdiv_runs(folder, gains, delivered=1.0):
    """Ramps of the sqdiv_dc bench with a quotient of the given gain over the divisor that the mirror delivers."""
    for divisor_ua, gain in zip(post.DIVISORS_UA, gains):
        divisor = delivered * divisor_ua * 1e-6
        time = np.linspace(0.0, 4e-3 + 2 * post.RAMP, 44001)
        iin = np.interp(time, [0, 1e-3, 1e-3 + post.RAMP, 2e-3 + post.RAMP, 4e-3 + post.RAMP, 4e-3 + 2 * post.RAMP],
                        [0, 0, 8 * divisor_ua * 1e-6, 0, 0, -8 * divisor_ua * 1e-6])
        quotient = gain * np.minimum(iin**2 / (8 * divisor), divisor)
        pin = 0.9 + 2e4 * iin
        write_wrdata(folder / f"sqdiv_dc_{divisor_ua}u.txt", time, iin, quotient / post.LOOP_SCALE,
                     np.full_like(time, divisor), pin)


def test_sqdiv_dc_reads_the_quotient_at_loop_scale(tmp_path, capsys):
    write_sqdiv_runs(tmp_path, (1.2, 1.05, 1.0))
    post.sqdiv_dc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["error_fs_pct_2u"] == pytest.approx(20.0, rel=1e-3)
    assert values["error_fs_pct_10u"] == pytest.approx(5.0, rel=1e-3)
    assert values["error_fs_pct_20u"] == pytest.approx(0.0, abs=1e-6)
    assert values["error_fs_pct"] == pytest.approx(20.0, rel=1e-3)
    assert values["reversal_pct"] == pytest.approx(0.0, abs=1e-6)


def test_sqdiv_dc_judges_against_the_delivered_divisor(tmp_path, capsys):
    # a quotient exact over a divisor 3% above the setting is no error of the squarer/divider
    write_sqdiv_runs(tmp_path, (1.0, 1.0, 1.0), delivered=1.03)
    post.sqdiv_dc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["divisor_ua_10u"] == pytest.approx(10.3, rel=1e-4)
    assert values["error_fs_pct"] == pytest.approx(0.0, abs=1e-6)


def test_sqdiv_dc_divisor_far_from_its_setting_fails(tmp_path):
    write_sqdiv_runs(tmp_path, (1.0, 1.0, 1.0), delivered=0.5)
    with pytest.raises(measure.MeasurementError, match="divisor"):
        post.sqdiv_dc(tmp_path)


def test_sqdiv_dc_missing_divisor_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such file"):
        post.sqdiv_dc(tmp_path)


def test_overshoot_rising_and_falling(tmp_path, capsys):
    time = np.linspace(0.0, 6.1e-3, 6101)
    level = np.select([time < 2.1e-3, time < 4.1e-3], [20e-6, 40e-6], 20e-6)
    # 4 uA above 40 uA for the first period after the rise (20 % of the step), none after the fall
    bump = np.where((time > 2.1e-3) & (time < 2.2e-3), 4e-6, 0.0)
    write_wrdata(tmp_path / "loop_step.txt", time, level, level + bump)
    post.loop_step(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["overshoot_up_pct"] == pytest.approx(20.0, rel=0.02)
    assert values["overshoot_down_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["overshoot_pct"] == pytest.approx(20.0, rel=0.02)


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "startup"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_post_unknown_bench_fails(capsys):
    assert post.main(["post", "nobench"]) == 2


def test_post_empty_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "startup.txt").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1
    assert "no data" in capsys.readouterr().err


@pytest.mark.parametrize("final", [50e-9, 120e-9])
def test_startup_prints_the_settled_output_with_its_sign(tmp_path, capsys, final):
    time = np.linspace(0.0, 5e-3, 5001)
    output = final * (1 - np.exp(-time / 0.3e-3))
    write_wrdata(tmp_path / "startup.txt", time, output)
    post.startup(tmp_path)
    assert figures(capsys.readouterr().out)["irms_na"] == pytest.approx(final * 1e9, rel=1e-3)


def test_startup_keeps_a_negative_sign(tmp_path, capsys):
    time = np.linspace(0.0, 5e-3, 5001)
    write_wrdata(tmp_path / "startup.txt", time, np.full_like(time, -3e-9))
    post.startup(tmp_path)
    assert figures(capsys.readouterr().out)["irms_na"] == pytest.approx(-3.0, rel=1e-6)


def test_startup_unsettled_record_fails(tmp_path):
    # still rising by about 10% a window at the end of the run
    time = np.linspace(0.0, 5e-3, 5001)
    output = 150e-9 * (1 - np.exp(-time / 5e-3))
    write_wrdata(tmp_path / "startup.txt", time, output)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        post.startup(tmp_path)


def write_mirror_record(folder, floor, floor2):
    """A mirror_dc run: EN rises at 100 us and the floors settle within a few tens of microseconds."""
    time = np.linspace(0.0, 3e-3, 601)
    rise = 1 - np.exp(-np.clip(time - 100e-6, 0.0, None) / 20e-6)
    write_wrdata(folder / "mirror_dc.txt", time, floor * rise, floor2 * rise)


@pytest.mark.parametrize("sign", [1, -1])
def test_mirror_dc_prints_the_floors_as_magnitudes(tmp_path, capsys, sign):
    write_mirror_record(tmp_path, sign * 30e-9, sign * 60e-9)
    post.mirror_dc(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["floor_na"] == pytest.approx(30.0, rel=1e-3)
    assert values["floor_div2_na"] == pytest.approx(60.0, rel=1e-3)


def test_mirror_dc_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such file"):
        post.mirror_dc(tmp_path)


def test_mirror_dc_garbled_record_fails(tmp_path):
    write_mirror_record(tmp_path, 30e-9, 60e-9)
    path = tmp_path / "mirror_dc.txt"
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="not a number"):
        post.mirror_dc(tmp_path)


def test_mirror_dc_record_with_nan_fails(tmp_path):
    write_mirror_record(tmp_path, 30e-9, 60e-9)
    path = tmp_path / "mirror_dc.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[1] = "nan"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="not finite"):
        post.mirror_dc(tmp_path)


def test_mirror_dc_record_of_one_vector_fails(tmp_path):
    time = np.linspace(0.0, 3e-3, 601)
    write_wrdata(tmp_path / "mirror_dc.txt", time, np.full_like(time, 30e-9))
    with pytest.raises(measure.MeasurementError, match="columns"):
        post.mirror_dc(tmp_path)


def write_headroom(folder, margins, stage=None):
    """Ten periods of constant margins (V) in the headroom bench's column order, V(F), the output, and the
    input stage's margin and current pairs (by default 0.4 V at 10 uA)."""
    time = np.linspace(0.0, 2e-3, 2001)
    columns = [np.full_like(time, margins.get(name, 0.5)) for name in post.HEADROOM_COLUMNS]
    pairs = []
    for name in post.STAGE_COLUMNS:
        margin, current = (stage or {}).get(name, (np.full_like(time, 0.4), np.full_like(time, 10e-6)))
        pairs += [margin, current]
    write_wrdata(folder / "headroom.txt", time, *columns, np.full_like(time, 1.0), np.full_like(time, 40e-6), *pairs)
    return time


@pytest.mark.parametrize("low, high", [("m3c", "pg"), ("pg", "m3c")])
def test_headroom_takes_the_least_margin(tmp_path, capsys, low, high):
    write_headroom(tmp_path, {low: 0.12, high: 0.18})
    post.headroom(tmp_path, crest=False)
    values = figures(capsys.readouterr().out)
    assert values["margin_mv"] == pytest.approx(120.0)
    assert values[f"margin_{high}_mv"] == pytest.approx(180.0)


def test_headroom_counts_the_crest_cascode_in_crest_mode_only(tmp_path, capsys):
    # an idle crest cascode has no meaningful margin in the default mode
    write_headroom(tmp_path, {"qc2": 0.03, "m3c": 0.16})
    post.headroom(tmp_path, crest=False)
    assert figures(capsys.readouterr().out)["margin_mv"] == pytest.approx(160.0)
    post.headroom(tmp_path, crest=True)
    assert figures(capsys.readouterr().out)["margin_mv"] == pytest.approx(30.0)


def test_headroom_judges_the_stage_only_while_it_conducts(tmp_path, capsys):
    time = np.linspace(0.0, 2e-3, 2001)
    # one half of every period conducts with 0.2 V of margin, the other is off with -0.3 V
    conducting = np.sin(2 * math.pi * time / post.PERIOD) > 0
    margin = np.where(conducting, 0.2, -0.3)
    current = np.where(conducting, 20e-6, 1e-9)
    write_headroom(tmp_path, {"m3c": 0.16}, {"ip": (margin, current)})
    post.headroom(tmp_path, crest=False)
    values = figures(capsys.readouterr().out)
    assert values["stage_margin_ip_mv"] == pytest.approx(200.0)
    assert values["stage_margin_mv"] == pytest.approx(200.0)
    # the stage is printed beside the row and never sets it
    assert values["margin_mv"] == pytest.approx(160.0)


def test_headroom_stage_device_that_never_conducts_fails(tmp_path):
    time = np.linspace(0.0, 2e-3, 2001)
    write_headroom(tmp_path, {}, {"on": (np.full_like(time, 0.3), np.full_like(time, 1e-9))})
    with pytest.raises(measure.MeasurementError, match="never carries"):
        post.headroom(tmp_path, crest=False)


def test_headroom_short_record_fails(tmp_path):
    time = np.linspace(0.0, 2e-3, 11)
    write_wrdata(tmp_path / "headroom.txt", time, time)
    with pytest.raises(measure.MeasurementError, match="columns"):
        post.headroom(tmp_path, crest=False)


def toggle_record(folder, first, second, final=20e-6):
    """The crest_toggle run: the output off final by `first` then `second` (shares) 3 ms after each change."""
    time = np.linspace(0.0, 11.1e-3, 22201)
    stimulus = final * math.sqrt(2) * np.sin(2 * math.pi * time / post.PERIOD)
    output = np.full_like(time, final)
    for toggle, share in zip(post.CREST_TOGGLES, (first, second)):
        late = (time > toggle + 2.9e-3) & (time <= toggle + 3e-3)
        output[late] = final * (1 + share)
    write_wrdata(folder / "crest_toggle.txt", time, stimulus, output)


@pytest.mark.parametrize("first, second", [(0.04, 0.01), (0.01, 0.04)])
def test_crest_toggle_takes_the_worse_change(tmp_path, capsys, first, second):
    toggle_record(tmp_path, first, second)
    post.crest_toggle(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["error_pct"] == pytest.approx(4.0, rel=0.02)
    assert values["error_crest_pct"] == pytest.approx(0.0, abs=0.01)


def test_crest_toggle_short_run_fails(tmp_path):
    time = np.linspace(0.0, 5e-3, 5001)
    write_wrdata(tmp_path / "crest_toggle.txt", time, time, time)
    with pytest.raises(measure.MeasurementError, match="outside the run"):
        post.crest_toggle(tmp_path)


@pytest.mark.parametrize("gain", [0.97, 1.02])
def test_cavg_sine_averages_whole_50_hz_periods(tmp_path, capsys, gain):
    time = np.linspace(0.0, 0.2, 40001)
    stimulus = 20e-6 * math.sqrt(2) * np.sin(2 * math.pi * 50 * time)
    # a 100 Hz ripple of 10% averages out over whole 20 ms periods only
    output = gain * 20e-6 * (1 + 0.1 * np.cos(4 * math.pi * 50 * time + 0.3))
    write_wrdata(tmp_path / "cavg_sine.txt", time, stimulus, output)
    post.cavg_sine(tmp_path)
    assert figures(capsys.readouterr().out)["error_pct"] == pytest.approx(100 * (gain - 1), abs=0.01)


def test_cavg_wake_time_from_enable(tmp_path, capsys):
    time = np.linspace(0.0, 0.12, 120001)
    # first order from enable with a 5 ms time constant: within 5% after 15 ms, so 15 whole periods
    rise = np.clip(time - 200e-6, 0.0, None)
    write_wrdata(tmp_path / "cavg_wake.txt", time, 20e-6 * (1 - np.exp(-rise / 5e-3)))
    post.cavg_wake(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["wake_ms"] == pytest.approx(16.0, abs=1.01)
    assert values["irms_final_ua"] == pytest.approx(20.0, rel=1e-3)


def test_cavg_wake_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such file"):
        post.cavg_wake(tmp_path)


def write_fast_record(folder, frequency, gain, stop=300e-6, ripple=0.1, settling=None):
    """A loop_fast record, 200 points a period: the pin takes 80% of the applied current, 30 degrees late."""
    time = np.linspace(0.0, stop, int(round(200 * stop * frequency)) + 1)
    phase = 2 * math.pi * frequency * time
    stimulus = 20e-6 * math.sqrt(2) * np.sin(phase)
    pin = 0.8 * 20e-6 * math.sqrt(2) * np.sin(phase - math.pi / 6)
    output = gain * 20e-6 * (1 + ripple * np.cos(2 * phase + 0.4))
    if settling:
        output *= 1 - np.exp(-time / settling)
    write_wrdata(folder / "loop_fast.txt", time, stimulus, pin, output)


@pytest.mark.parametrize("gain", [0.96, 1.03])
def test_loop_fast_error_is_signed_against_stimulus_rms(tmp_path, capsys, monkeypatch, gain):
    monkeypatch.delenv("SIGNOFF_FREQ", raising=False)
    write_fast_record(tmp_path, 1e6, gain)
    post.loop_fast(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["error_pct"] == pytest.approx(100 * (gain - 1), abs=0.01)
    assert values["irms_in_ua"] == pytest.approx(20.0, rel=1e-3)
    assert values["irms_pin_ua"] == pytest.approx(16.0, rel=1e-3)
    assert values["irms_out_ua"] == pytest.approx(20.0 * gain, rel=1e-4)


def test_loop_fast_takes_the_period_from_the_row(tmp_path, capsys, monkeypatch):
    # at 3.3 kHz the window is one period of 303 us, and the deck's 1 MHz would judge 100 us of it
    write_fast_record(tmp_path, 3.3e3, 1.03, stop=1e-3, ripple=0.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FREQ", "3.3k")
    assert post.main(["post", "loop_fast"]) == 0
    assert figures(capsys.readouterr().out)["error_pct"] == pytest.approx(3.0, abs=0.01)
    # the ripple does not average out over 100 us windows, so the two windows disagree
    with pytest.raises(measure.MeasurementError, match="not settled"):
        post.loop_fast(tmp_path, frequency=1e6)


def test_loop_fast_unsettled_record_fails(tmp_path):
    # still rising by about 0.7% between the last two 100 us windows
    write_fast_record(tmp_path, 1e6, 1.0, settling=60e-6)
    with pytest.raises(measure.MeasurementError, match="not settled"):
        post.loop_fast(tmp_path, frequency=1e6)


def test_loop_fast_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such file"):
        post.loop_fast(tmp_path, frequency=1e6)


def test_loop_fast_garbled_record_fails(tmp_path):
    write_fast_record(tmp_path, 1e6, 1.0)
    path = tmp_path / "loop_fast.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="not a number"):
        post.loop_fast(tmp_path, frequency=1e6)


def test_loop_fast_record_of_two_vectors_fails(tmp_path):
    time = np.linspace(0.0, 300e-6, 15001)
    write_wrdata(tmp_path / "loop_fast.txt", time, time, time)
    with pytest.raises(measure.MeasurementError, match="columns"):
        post.loop_fast(tmp_path, frequency=1e6)


def test_loop_fast_garbled_frequency_fails(tmp_path, monkeypatch, capsys):
    write_fast_record(tmp_path, 1e6, 1.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FREQ", "fast")
    assert post.main(["post", "loop_fast"]) == 1
    assert "not a SPICE number" in capsys.readouterr().err
