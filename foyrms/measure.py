"""Waveform measurements shared by the bench post scripts."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def _read_table(path, width):
    """The numbers of a wrdata file as an array, every row `width` wide."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != width:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    return path, data


def read_columns(path, count):
    """Read an ngspice wrdata file and return `count` columns of (time, value) pairs as arrays.

    wrdata writes the scale before every vector, so a file of n vectors has 2n columns.
    """
    path, data = _read_table(path, 2 * count)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: scale is not monotonic")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def _check_window(time, start, stop):
    if stop <= start:
        raise MeasurementError(f"empty window {start}..{stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start}..{stop} outside the run {time[0]}..{time[-1]}")


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    _check_window(time, start, stop)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


def window_rms(time, value, start, stop):
    """RMS of a piecewise-linear waveform over [start, stop], with numpy on a fine grid."""
    _check_window(time, start, stop)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    fine = np.linspace(start, stop, max(20001, 4 * len(grid)))
    fine = np.union1d(fine, grid)
    samples = np.interp(fine, time, value)
    return float(math.sqrt(np.trapezoid(samples**2, fine) / (stop - start)))


def period_average(time, value, period, stop, periods=1):
    """Mean over the whole periods ending at `stop`."""
    if periods < 1:
        raise MeasurementError("need at least one period")
    return window_mean(time, value, stop - periods * period, stop)


def period_averages(time, value, period, start, stop):
    """Mean of every whole period from `start` up to `stop`: (ends, means)."""
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasurementError("window holds no whole period")
    ends = start + period * np.arange(1, count + 1)
    means = np.array([window_mean(time, value, end - period, end) for end in ends])
    return ends, means


def error_pct(measured, reference):
    """Signed error of `measured` against `reference`, in %."""
    if reference == 0:
        raise MeasurementError("reference is zero")
    return 100.0 * (measured - reference) / reference


def settling_error_pct(measured, final):
    """Distance of `measured` from `final`, in % of final, as a magnitude."""
    return abs(error_pct(measured, final))


def settling_time(ends, means, final, within_pct):
    """End of the first period from which every period mean stays within `within_pct` of final."""
    ends = np.asarray(ends, dtype=float)
    means = np.asarray(means, dtype=float)
    if ends.size == 0 or ends.shape != means.shape:
        raise MeasurementError("no period means to judge")
    outside = np.abs(means - final) > abs(final) * within_pct / 100.0
    if outside[-1]:
        raise MeasurementError(f"the last period is still more than {within_pct:g}% from final")
    if not outside.any():
        return float(ends[0])
    return float(ends[np.flatnonzero(outside)[-1] + 1])


def overshoot_pct(means, initial, final):
    """Largest excursion of period means beyond `final`, in % of the step size.

    A rising step looks above final, a falling step below it. Returns 0 for no overshoot.
    """
    step = final - initial
    if step == 0:
        raise MeasurementError("step has zero size")
    means = np.asarray(means, dtype=float)
    if means.size == 0:
        raise MeasurementError("no period means")
    beyond = (means - final) / step
    return float(max(0.0, beyond.max()) * 100.0)


def dc_transfer_error_fs(iin, isq, divisor):
    """Worst |Isq - Iin^2/(8 Id)| for |Iin| <= 2 Id, in % of full scale Id/2."""
    iin = np.asarray(iin, dtype=float)
    isq = np.asarray(isq, dtype=float)
    if divisor <= 0:
        raise MeasurementError("divisor must be positive")
    inside = np.abs(iin) <= 2 * divisor * (1 + 1e-9)
    if not inside.any():
        raise MeasurementError("no point within twice the divisor")
    ideal = iin[inside] ** 2 / (8 * divisor)
    return float(np.max(np.abs(isq[inside] - ideal)) / (divisor / 2) * 100.0)


def reversal_fs(iin, isq, divisor):
    """Largest fall of Isq as |Iin| rises, each sign of Iin apart, in % of Id/2."""
    iin = np.asarray(iin, dtype=float)
    isq = np.asarray(isq, dtype=float)
    if divisor <= 0:
        raise MeasurementError("divisor must be positive")
    worst = 0.0
    for side in (iin >= 0, iin <= 0):
        if np.count_nonzero(side) < 2:
            raise MeasurementError("sweep does not cover both signs of Iin")
        order = np.argsort(np.abs(iin[side]), kind="stable")
        curve = isq[side][order]
        fall = np.maximum.accumulate(curve) - curve
        worst = max(worst, float(fall.max()))
    return worst / (divisor / 2) * 100.0


def worst_magnitude(values):
    """The value of largest magnitude, returned as a magnitude."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return max(abs(float(v)) for v in values)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return max((float(v) for v in values), key=abs)


def corner_frequency(frequency, gain):
    """First frequency where the gain falls 3 dB below its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if gain[0] <= 0:
        raise MeasurementError("low-frequency gain is not positive")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasurementError("gain never falls 3 dB in the sweep")
    k = below[0]
    if k == 0:
        raise MeasurementError("gain is already 3 dB down at the first point")
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = gain[k - 1], gain[k]
    return float(math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


CMIM_FF_PER_UM2 = 1.5


def cmim_total_pf(netlist):
    """Sum of the cap_cmim instances of a netlist (area times m) at the typical 1.5 fF/um2."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such file")
    total = 0.0
    found = 0
    for line in netlist.read_text().splitlines():
        fields = line.split("$")[0].split(";")[0].split()
        if not fields or fields[0].startswith("*") or "cap_cmim" not in fields:
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            width = _spice_number(params["w"])
            length = _spice_number(params["l"])
        except KeyError:
            raise MeasurementError(f"{netlist}: cap_cmim without w or l: {line!r}") from None
        multiplier = _spice_number(params.get("m", "1"))
        total += multiplier * width * length * 1e12 * CMIM_FF_PER_UM2 * 1e-3
        found += 1
    if not found:
        raise MeasurementError(f"{netlist}: no cap_cmim")
    return total


_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _spice_number(text):
    text = text.strip().lower()
    for suffix in sorted(_SUFFIXES, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * _SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"not a SPICE number: {text!r}") from None


def read_complex_columns(path, count):
    """Read an ngspice wrdata file of an ac run and return the frequency and `count` complex vectors.

    wrdata writes the scale, the real part and the imaginary part of every complex vector.
    """
    path, data = _read_table(path, 3 * count)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]):
        raise MeasurementError(f"{path}: the vectors do not share one frequency scale")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency is not positive and rising")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def tian_loop_gain(voltage_node, voltage_current, current_node, current_current):
    """Loop gain T from Tian's double injection, as a return ratio (1 + T in the closed loop's denominator).

    The probe is a series source with its plus terminal on node x and a shunt source driving current into x.
    Each run has one of them at ac 1 and the other at 0, and gives v(x) and the current through the series
    source, plus to minus.
    """
    v1, i1 = np.asarray(voltage_node), np.asarray(voltage_current)
    v2, i2 = np.asarray(current_node), np.asarray(current_current)
    ratio = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(ratio == 1):
        raise MeasurementError("double injection gives an infinite loop gain")
    return ratio / (1 - ratio)


def magnitude_db(value):
    return 20 * np.log10(np.abs(value))


# A phase step larger than this between neighbouring points cannot be unwrapped without doubt. It is
# accepted only in a notch far below unity gain, where a transmission zero close to the jw axis turns
# the phase by nearly 180 deg within one step and neither margin is at stake.
UNWRAP_STEP_DEG = 90.0
NOTCH_DB = -40.0

# A real pole turns the phase by at most 6.6 deg in a tenth of a decade, so a denser sweep cannot
# alias a turn of more than 180 deg into a small step.
SWEEP_STEP_DECADES = 0.1


def loop_phase_deg(frequency, loop_gain):
    """Phase of T in degrees, unwrapped along the sweep from its first point, and the indices of notch steps."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if len(frequency) != len(loop_gain) or len(frequency) < 2:
        raise MeasurementError("sweep needs a loop gain at two or more frequencies")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not positive and rising")
    if np.diff(np.log10(frequency)).max() > SWEEP_STEP_DECADES * (1 + 1e-9):
        raise MeasurementError(f"sweep has fewer than {1 / SWEEP_STEP_DECADES:.0f} points per decade")
    if np.any(loop_gain == 0):
        raise MeasurementError("loop gain is zero at a frequency")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"phase at the first frequency is {phase[0]:.0f} deg: not a negative feedback loop")
    gain_db = magnitude_db(loop_gain)
    notches = []
    for k in np.nonzero(np.abs(np.diff(phase)) > UNWRAP_STEP_DEG)[0]:
        if max(gain_db[k], gain_db[k + 1]) >= NOTCH_DB:
            raise MeasurementError(f"phase moves {abs(phase[k + 1] - phase[k]):.0f} deg between two points at "
                                   f"{gain_db[k]:.1f} dB: sweep too coarse to unwrap")
        notches.append(int(k))
    return phase, notches


def _crossings(frequency, value, level):
    """(frequency, fraction, index) where `value` passes `level` between neighbouring points, log-f interpolated."""
    found = []
    for k in range(len(value) - 1):
        a, b = value[k] - level, value[k + 1] - level
        if a == 0:
            found.append((frequency[k], 0.0, k))
        elif a * b < 0:
            fraction = a / (a - b)
            found.append((math.exp(math.log(frequency[k]) + fraction * math.log(frequency[k + 1] / frequency[k])), fraction, k))
    return found


def phase_margin(frequency, loop_gain):
    """Least phase margin over every unity-gain crossing: (margin in deg, crossing frequency).

    The margin is the distance of the unwrapped phase of T at |T| = 1 from -180 deg, or from +180 deg
    for a phase lead, and is negative once the phase has passed either.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase, notches = loop_phase_deg(frequency, loop_gain)
    gain_db = magnitude_db(loop_gain)
    if gain_db[-1] >= 0:
        raise MeasurementError(f"|T| is still {gain_db[-1]:.1f} dB at the last frequency: the sweep stops short of unity gain")
    crossings = _crossings(frequency, gain_db, 0.0)
    if not crossings:
        raise MeasurementError("|T| stays below 0 dB over the sweep: no phase margin")
    if notches and notches[0] < crossings[-1][2]:
        raise MeasurementError("a notch below the last unity-gain crossing leaves the phase there in doubt")
    margins = [(180.0 - abs(phase[k] + fraction * (phase[k + 1] - phase[k])), at) for at, fraction, k in crossings]
    margin, at = min(margins)
    return float(margin), float(at)


def gain_margin(frequency, loop_gain):
    """Least gain margin where the phase of T passes an odd multiple of 180 deg: (margin in dB, frequency, bound).

    Every odd multiple counts, so a notch unwrapped the other way round moves no crossing. If the phase
    never gets there, the margin is -20 log10 |T| at the last frequency and bound is True: the true margin
    is no smaller as long as |T| keeps falling beyond the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    phase, _ = loop_phase_deg(frequency, loop_gain)
    gain_db = magnitude_db(loop_gain)
    margins = []
    first = math.floor((phase.min() - 180.0) / 360.0)
    last = math.ceil((phase.max() - 180.0) / 360.0)
    for level in 180.0 + 360.0 * np.arange(first, last + 1):
        for at, fraction, k in _crossings(frequency, phase, level):
            margins.append((-(gain_db[k] + fraction * (gain_db[k + 1] - gain_db[k])), at))
    if not margins:
        return float(-gain_db[-1]), float(frequency[-1]), True
    margin, at = min(margins)
    return float(margin), float(at), False
