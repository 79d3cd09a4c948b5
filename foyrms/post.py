"""Post scripts of the FoyRMS benches: python3 -m foyrms.post BENCH.

Each reads the waveforms that its deck wrote in $SIGNOFF_DIR and prints figures as "name = value".
"""

import os
import sys
from pathlib import Path

import numpy as np

from foyrms import measure

PERIOD = 100e-6
RAMP = 20e-3
LPF_NETLIST = Path("spice/foyrms_lpf.spice")

# The core's Isq copy is 1:11, one unit more than the loop's nominal 1:10, to take out the
# measured square-law excess. The quotient is judged at the scale the loop uses it.
LOOP_SCALE = 10.0

# Divisors of the sqdiv_dc bench, set through the output mirror; a mirror that misses its setting by
# more than this share is not the block the bench means to judge.
DIVISORS_UA = (2, 10, 20)
DIVISOR_TOLERANCE = 0.1


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def settled_rms_error(time, stimulus, output, periods=10, period=PERIOD):
    """Output averaged over the last whole periods against the applied stimulus's RMS."""
    stop = time[-1]
    start = stop - periods * period
    reference = measure.window_rms(time, stimulus, start, stop)
    average = measure.window_mean(time, output, start, stop)
    return measure.error_pct(average, reference), average, reference


def loop_sine(folder, name="loop_sine", period=PERIOD, periods=10):
    time, (stimulus, output) = measure.read_columns(folder / f"{name}.txt", 2)
    error, average, reference = settled_rms_error(time, stimulus, output, periods, period)
    print(f"irms_out_ua = {average * 1e6:.5g}")
    print(f"irms_in_ua = {reference * 1e6:.5g}")
    print(f"error_pct = {error:.4g}")


def crest_pulse(folder):
    loop_sine(folder, "crest_pulse")


# CREST rises and falls while enabled; each change is judged 3 ms later against the mean over the
# tenth to the twentieth period after that
CREST_TOGGLES = (1.1e-3, 6.1e-3)


def crest_toggle(folder):
    time, (stimulus, output) = measure.read_columns(folder / "crest_toggle.txt", 2)
    distances = []
    for label, toggle in zip(("crest", "default"), CREST_TOGGLES):
        after = measure.period_average(time, output, PERIOD, toggle + 3e-3)
        final = measure.period_average(time, output, PERIOD, toggle + 5e-3, periods=10)
        reference = measure.window_rms(time, stimulus, toggle + 4e-3, toggle + 5e-3)
        distances.append(measure.settling_error_pct(after, final))
        print(f"distance_{label}_pct = {distances[-1]:.4g}")
        print(f"error_{label}_pct = {measure.error_pct(final, reference):.4g}")
    print(f"error_pct = {max(distances):.4g}")


CAVG_PERIOD = 20e-3


def cavg_sine(folder):
    loop_sine(folder, "cavg_sine", CAVG_PERIOD, periods=5)


def cavg_wake(folder, enable=200e-6, period=1e-3):
    time, (output,) = measure.read_columns(folder / "cavg_wake.txt", 1)
    final = measure.period_average(time, output, period, time[-1], periods=10)
    ends, means = measure.period_averages(time, output, period, enable, time[-1])
    settled = measure.settling_time(ends, means, final, 5.0)
    print(f"irms_final_ua = {final * 1e6:.5g}")
    print(f"wake_ms = {(settled - enable) * 1e3:.4g}")


def sqdiv_run(path):
    """Input, loop-scale quotient and input pin voltage on the ramps of one sqdiv_dc run, and the divisor.

    The divisor is the mean current that the output mirror delivers to the V2 generator over the
    ramps, floor included, since the bench sets it through the mirror.
    """
    time, (iin, drawn, divisor, pin) = measure.read_columns(path, 4)
    ramps = ((time >= 1e-3) & (time <= 1e-3 + RAMP)) | (time >= 4e-3 + RAMP)
    if not ramps.any():
        raise measure.MeasurementError(f"{path}: the run does not reach the ramps")
    zero = measure.window_mean(time, LOOP_SCALE * drawn, 0.5e-3, 1e-3)
    return iin[ramps], LOOP_SCALE * drawn[ramps], pin[ramps], float(np.mean(divisor[ramps])), zero


def sqdiv_dc(folder):
    worst_error = []
    worst_reversal = []
    for divisor_ua in DIVISORS_UA:
        iin, quotient, _, divisor, zero = sqdiv_run(folder / f"sqdiv_dc_{divisor_ua}u.txt")
        if abs(divisor / (divisor_ua * 1e-6) - 1) > DIVISOR_TOLERANCE:
            raise measure.MeasurementError(
                f"divisor {divisor * 1e6:.4g} uA from the mirror, set for {divisor_ua} uA")
        error = measure.dc_transfer_error_fs(iin, quotient, divisor)
        reversal = measure.reversal_fs(iin, quotient, divisor)
        print(f"divisor_ua_{divisor_ua}u = {divisor * 1e6:.5g}")
        print(f"error_fs_pct_{divisor_ua}u = {error:.4g}")
        print(f"reversal_pct_{divisor_ua}u = {reversal:.4g}")
        print(f"zero_na_{divisor_ua}u = {zero * 1e9:.4g}")
        worst_error.append(error)
        worst_reversal.append(reversal)
    print(f"error_fs_pct = {measure.worst_magnitude(worst_error):.4g}")
    print(f"reversal_pct = {measure.worst_magnitude(worst_reversal):.4g}")


def lpf(folder):
    frequency, (gain,) = measure.read_columns(folder / "lpf.txt", 1)
    print(f"pole_hz = {measure.corner_frequency(frequency, gain):.4g}")
    print(f"cap_pf = {measure.cmim_total_pf(LPF_NETLIST):.4g}")


def wake(folder):
    time, (output,) = measure.read_columns(folder / "wake.txt", 1)
    enable = 200e-6
    at_limit = measure.period_average(time, output, PERIOD, enable + 3e-3)
    final = measure.period_average(time, output, PERIOD, time[-1], periods=10)
    print(f"irms_3ms_ua = {at_limit * 1e6:.5g}")
    print(f"irms_final_ua = {final * 1e6:.5g}")
    print(f"error_pct = {measure.settling_error_pct(at_limit, final):.4g}")


# The settled output with zero input is the mean of the last window. If it still differs from the
# window before by more than this share, the run ended before the loop settled, and there is no figure.
SETTLE_WINDOW = 0.5e-3
SETTLE_FRACTION = 0.02


def settled_output(time, output, window=SETTLE_WINDOW, fraction=SETTLE_FRACTION):
    """Mean of the last window, signed, provided that the window before agrees with it."""
    stop = time[-1]
    last = measure.window_mean(time, output, stop - window, stop)
    before = measure.window_mean(time, output, stop - 2 * window, stop - window)
    if abs(last - before) > fraction * max(abs(last), abs(before)):
        raise measure.MeasurementError(
            f"output not settled: {before * 1e9:.4g} nA then {last * 1e9:.4g} nA over the last two "
            f"{window * 1e3:g} ms windows, more than {fraction:.0%} apart")
    return last


def startup(folder, window=SETTLE_WINDOW):
    time, (output,) = measure.read_columns(folder / "startup.txt", 1)
    print(f"irms_na = {settled_output(time, output, window) * 1e9:.4g}")


def cavg_startup(folder):
    """Start-up with zero input and 10 nF on CAVG, judged on windows 40 times longer."""
    startup(folder, 40 * SETTLE_WINDOW)


def mirror_dc(folder):
    """Floors on IDIV and IDIV2 with no current on IF, settled at the end of the run, as magnitudes."""
    time, (divisor, divisor2) = measure.read_columns(folder / "mirror_dc.txt", 2)
    if not (np.all(np.isfinite(divisor)) and np.all(np.isfinite(divisor2))):
        raise measure.MeasurementError(f"{folder / 'mirror_dc.txt'}: a value is not finite")
    print(f"floor_na = {abs(settled_output(time, divisor)) * 1e9:.4g}")
    print(f"floor_div2_na = {abs(settled_output(time, divisor2)) * 1e9:.4g}")


def overload(folder):
    time, (stimulus, output) = measure.read_columns(folder / "overload.txt", 2)
    step = 2.1e-3
    after = measure.period_average(time, output, PERIOD, step + 3e-3)
    final = measure.period_average(time, output, PERIOD, time[-1], periods=10)
    print(f"irms_final_ua = {final * 1e6:.5g}")
    print(f"error_pct = {measure.settling_error_pct(after, final):.4g}")


def loop_step(folder):
    time, (stimulus, output) = measure.read_columns(folder / "loop_step.txt", 2)
    worst = []
    for start, stop in ((2.1e-3, 4.1e-3), (4.1e-3, 6.1e-3)):
        initial = measure.period_average(time, output, PERIOD, start, periods=5)
        final = measure.period_average(time, output, PERIOD, stop, periods=5)
        ends, means = measure.period_averages(time, output, PERIOD, start, stop)
        worst.append(measure.overshoot_pct(means, initial, final))
    print(f"overshoot_up_pct = {worst[0]:.4g}")
    print(f"overshoot_down_pct = {worst[1]:.4g}")
    print(f"overshoot_pct = {measure.worst_magnitude(worst):.4g}")


def powerdown(folder):
    time, (supply, iin) = measure.read_columns(folder / "powerdown.txt", 2)
    currents = []
    pins = []
    for label, stop in (("zero", 300e-6), ("plus", 600e-6), ("minus", 900e-6)):
        current = measure.window_mean(time, supply, stop - 100e-6, stop)
        window = (time >= stop - 100e-6) & (time <= stop)
        pin = measure.worst_magnitude(iin[window])
        print(f"idd_{label}_na = {abs(current) * 1e9:.4g}")
        print(f"iin_{label}_mv = {pin * 1e3:.4g}")
        currents.append(current)
        pins.append(pin)
    print(f"idd_na = {measure.worst_magnitude(currents) * 1e9:.4g}")
    print(f"iin_mv = {measure.worst_magnitude(pins) * 1e3:.4g}")


HEADROOM_COLUMNS = ("p1c", "p2c", "qc", "qc2", "refc", "rmsc", "div2c", "divc", "qcc", "nbc", "m4", "pg", "m3c", "m2", "qo")
# XQC2 is the crest copy's cascode. In the default mode its copy is off and it carries no current,
# so its margin only counts in crest mode.
CREST_ONLY = ("qc2",)


# The input stage is class AB, so each of these devices carries no current for half of each cycle.
# Its margin is taken while it carries at least STAGE_CURRENT, and it is printed beside the row.
STAGE_COLUMNS = ("in", "ip", "on", "op")
STAGE_CURRENT = 1e-6


def margin_devices(crest):
    return [name for name in HEADROOM_COLUMNS[:-2] if crest or name not in CREST_ONLY]


def headroom(folder, crest=None):
    """Least VDS - VDSAT over the last ten whole periods: every cascode and the V2 source, then M2 and the F sink."""
    if crest is None:
        crest = float(os.environ.get("SIGNOFF_CREST", "0")) > 0.5
    time, columns = measure.read_columns(folder / "headroom.txt", len(HEADROOM_COLUMNS) + 2 + 2 * len(STAGE_COLUMNS))
    count = len(HEADROOM_COLUMNS)
    margins, node_f, output, stage = columns[:count], columns[count], columns[count + 1], columns[count + 2:]
    stop = time[-1]
    window = time >= stop - 10 * PERIOD
    least = {name: float(values[window].min()) for name, values in zip(HEADROOM_COLUMNS, margins)}
    for name in HEADROOM_COLUMNS:
        print(f"margin_{name}_mv = {least[name] * 1e3:.4g}")
    print(f"margin_mv = {min(least[name] for name in margin_devices(crest)) * 1e3:.4g}")
    print(f"m2_margin_mv = {least['m2'] * 1e3:.4g}")
    print(f"fsink_margin_mv = {min(least['qc'], least['qo']) * 1e3:.4g}")
    print(f"f_min_v = {float(node_f[window].min()):.4g}")
    stage_least = []
    for name, margin, current in zip(STAGE_COLUMNS, stage[0::2], stage[1::2]):
        conducting = window & (current >= STAGE_CURRENT)
        if not conducting.any():
            raise measure.MeasurementError(f"input stage device {name} never carries {STAGE_CURRENT * 1e6:g} uA")
        stage_least.append(float(margin[conducting].min()))
        print(f"stage_margin_{name}_mv = {stage_least[-1] * 1e3:.4g}")
    print(f"stage_margin_mv = {min(stage_least) * 1e3:.4g}")
    print(f"irms_ua = {measure.window_mean(time, output, stop - 10 * PERIOD, stop) * 1e6:.5g}")


# The fast loop is judged on the last 100 us, in whole periods of the input, and the 100 us before
# must agree with it to within 0.5%, or the run ended before the loop settled. Note that with the deck's
# step of a fiftieth of a period, the applied sine's RMS, taken as piecewise linear between the samples,
# reads about 0.12% low, which lifts the error by about 0.1 points.
FAST_FREQUENCY = 1e6
FAST_WINDOW = 100e-6
FAST_SETTLE_FRACTION = 0.005


def fast_frequency():
    """The input frequency that the row sets through freq, else the deck's own."""
    text = os.environ.get("SIGNOFF_FREQ")
    if text is None:
        return FAST_FREQUENCY
    frequency = measure._spice_number(text)
    if frequency <= 0:
        raise measure.MeasurementError(f"SIGNOFF_FREQ={text!r} is not a frequency")
    return frequency


def loop_fast(folder, frequency=None):
    frequency = frequency or fast_frequency()
    period = 1 / frequency
    periods = max(1, round(FAST_WINDOW / period))
    time, (stimulus, pin, output) = measure.read_columns(folder / "loop_fast.txt", 3)
    last = measure.period_average(time, output, period, time[-1], periods)
    before = measure.period_average(time, output, period, time[-1] - periods * period, periods)
    if abs(last - before) > FAST_SETTLE_FRACTION * abs(last):
        raise measure.MeasurementError(
            f"output not settled: {before * 1e6:.5g} uA then {last * 1e6:.5g} uA over the last two "
            f"{periods * period * 1e6:.4g} us windows, more than {FAST_SETTLE_FRACTION:.1%} apart")
    error, average, reference = settled_rms_error(time, stimulus, output, periods, period)
    window = (time[-1] - periods * period, time[-1])
    print(f"irms_in_ua = {reference * 1e6:.5g}")
    print(f"irms_pin_ua = {measure.window_rms(time, pin, *window) * 1e6:.5g}")
    print(f"irms_out_ua = {average * 1e6:.5g}")
    print(f"error_pct = {error:.4g}")


def active(folder):
    time, (supply,) = measure.read_columns(folder / "active.txt", 1)
    current = measure.period_average(time, supply, PERIOD, time[-1], periods=10)
    print(f"idd_ua = {abs(current) * 1e6:.4g}")


# Input levels at which the remainder diode's loop is judged: zero input gives the least remainder,
# the sine's peaks of either sign the greatest.
LOOP_POINTS = ("zero", "plus", "minus")

# The open RMS loop is held at the settled divisor by drawing irms/40 from F, so the output mirror
# must give back 40 times the draw. A wider miss means a false operating point.
OUTPUT_PER_DRAW = 40.0
OUTPUT_TOLERANCE = 0.1


def remainder_loop(path):
    """Loop gain of one point, with the point's remainder current and output check."""
    frequency, columns = measure.read_complex_columns(path, 7)
    voltage_node, voltage_current, current_node, current_current, remainder, output, draw = columns
    loop_gain = measure.tian_loop_gain(voltage_node, voltage_current, current_node, current_current)
    expected = OUTPUT_PER_DRAW * draw[0].real
    if expected <= 0 or abs(output[0].real / expected - 1) > OUTPUT_TOLERANCE:
        raise measure.MeasurementError(
            f"{path}: output {output[0].real * 1e6:.4g} uA against {expected * 1e6:.4g} uA from the draw at F: "
            "the operating point is not the settled loop's")
    return frequency, loop_gain, remainder[0].real


def local_loops(folder):
    phase_margins = []
    gain_margins = []
    for point in LOOP_POINTS:
        frequency, loop_gain, remainder = remainder_loop(folder / f"local_loops_{point}.txt")
        try:
            margin_deg, unity = measure.phase_margin(frequency, loop_gain)
            margin_db, crossover, bound = measure.gain_margin(frequency, loop_gain)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"input at {point}, remainder {remainder * 1e9:.4g} nA: {error}") from None
        print(f"remainder_na_{point} = {remainder * 1e9:.4g}")
        print(f"low_gain_db_{point} = {measure.magnitude_db(loop_gain[0]):.4g}")
        print(f"ugf_khz_{point} = {unity * 1e-3:.4g}")
        print(f"pm_deg_{point} = {margin_deg:.4g}")
        print(f"gm_db_{point} = {margin_db:.4g}")
        if bound:
            print(f"gm_db_{point} is a lower bound: the phase stays clear of -180 deg up to {crossover * 1e-9:.3g} GHz")
        else:
            print(f"phase_crossover_mhz_{point} = {crossover * 1e-6:.4g}")
        phase_margins.append(margin_deg)
        gain_margins.append(margin_db)
    print(f"phase_margin_deg = {min(phase_margins):.4g}")
    print(f"gain_margin_db = {min(gain_margins):.4g}")


BENCHES = {
    "loop_sine": loop_sine,
    "crest_pulse": crest_pulse,
    "crest_toggle": crest_toggle,
    "cavg_sine": cavg_sine,
    "cavg_wake": cavg_wake,
    "cavg_startup": cavg_startup,
    "mirror_dc": mirror_dc,
    "loop_fast": loop_fast,
    "sqdiv_dc": sqdiv_dc,
    "lpf": lpf,
    "wake": wake,
    "startup": startup,
    "overload": overload,
    "loop_step": loop_step,
    "powerdown": powerdown,
    "active": active,
    "headroom": headroom,
    "local_loops": local_loops,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m foyrms.post {{{','.join(BENCHES)}}}\n")
        return 2
    try:
        BENCHES[argv[1]](run_dir())
    except measure.MeasurementError as error:
        sys.stderr.write(f"{argv[1]}: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
