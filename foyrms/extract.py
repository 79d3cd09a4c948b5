"""Parameters of the Verilog-A model from block runs at one corner."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from foyrms import measure, post

ROOT = Path(__file__).resolve().parent.parent

BLOCK_DECKS = {
    "squarer": ROOT / "benches/sqdiv_dc.sp",
    "mirror": ROOT / "benches/model_mirror.sp",
    "filter": ROOT / "benches/lpf.sp",
    "powerdown": ROOT / "benches/powerdown.sp",
    "gate": ROOT / "benches/model_gate.sp",
    "input": ROOT / "benches/model_input.sp",
}

# Design ratios that the fit leaves alone: with the 1:11 remainder copy judged at the loop's scale
# of ten, IDIV2 enters the quotient at 10/11, and so does the keep-alive.
COPY = 10.0 / 11.0
KEEP_ALIVE = 0.44e-6

# The filter's input steps of benches/model_mirror.sp, each held 1 ms and averaged over its last 0.2 ms
MIRROR_STEPS = (50e-9, 100e-9, 250e-9, 500e-9, 750e-9, 1e-6)
MIRROR_HOLD = 1e-3
MIRROR_WINDOW = 0.2e-3

# The filter's draw at which benches/model_gate.sp takes the mirror's AC transfer
GATE_DRAW = 250e-9

# Largest distance of a mirror output from its line, as a share of its top step
MIRROR_LINEARITY = 0.01

# Mirror units per If on IDIV: 20 by default, 40 in crest mode. IDIV2 has twice as many.
DIVISOR_UNITS = 20
CREST_UNITS = 40

# The input pin is judged as a line over the span that the loop's sine uses, three divisors each way.
PIN_SPAN = 3

# benches/model_input.sp: the sensed converter's source of benches/ports.inc, the DC inputs of the AC
# runs in divisors, and the sines of the loop's amplitude, judged over their last four periods
SOURCE_RESISTANCE = 20e6
SOURCE_CAPACITANCE = 2e-12
INPUT_POINTS = (-1, 0, 1)
INPUT_BAND = 2e6
SINE_SWING = 2.83
SINE_MEGAHERTZ = (1, 2)
SINE_PERIODS = 4

# The AC runs start from an operating point, which this core can find off its DC transfer, so
# each one is held against the pin voltage of the ramps at the same input.
PIN_TOLERANCE = 0.02

# A pin whose susceptance falls with frequency but stays within this share of its conductance
# up to the band's top is resistive for the model.
PIN_REACTIVE = 0.05

# The model's pole on the squarer's input when the sines show none below the band
NO_POLE = 1e9

# The powerdown bench's input steps, each read over the last 0.1 ms before its end
POWERDOWN_STEPS = ((300e-6, 0.0), (600e-6, 20e-6), (900e-6, -20e-6))
POWERDOWN_WINDOW = 100e-6

# Weight of points beyond three divisors: the sine of the loop stays below 2.83.
CLIP_WEIGHT = 0.25

LEAF_CELL = re.compile(r"spice/foyrms_\w+\.spice")


# law's parameters in its order, as fit_squarer returns them
SQUARER_KEYS = ("zero", "gain", "kneep", "kneen", "ceilp", "ceiln", "sharpp", "sharpn")


class SimulationError(Exception):
    pass


# squarer/divider law, the same as in model/foyrms.va

def law(iin, idc, zero, gain, knee_pos, knee_neg, ceiling_pos, ceiling_neg, sharp_pos=8, sharp_neg=8):
    """Quotient at loop scale for input iin and effective divisor idc."""
    iin = np.asarray(iin, dtype=float)
    u = iin / idc
    positive = iin > 0
    knee = np.where(positive, knee_pos, knee_neg)
    square = gain * idc * u * u / 8 / np.sqrt(1 + (u / knee) ** 2)
    ceiling = np.where(positive, ceiling_pos, ceiling_neg)
    sharp = np.where(positive, sharp_pos, sharp_neg)
    return zero + square / (1 + (ceiling * square) ** sharp) ** (1 / sharp)


def nelder_mead(cost, start, step, iterations=4000, tolerance=1e-14):
    """Plain Nelder-Mead simplex minimum of cost over a vector."""
    points = [np.array(start, dtype=float)]
    for k, delta in enumerate(step):
        point = np.array(start, dtype=float)
        point[k] += delta
        points.append(point)
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for k in range(1, len(points)):
                    points[k] = points[0] + 0.5 * (points[k] - points[0])
                    values[k] = cost(points[k])
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_squarer(iin, quotient, divisor, ic):
    """Zero, gain, and knee, ceiling and sharpness of each polarity from a DC transfer at one divisor.

    The ceilings are returned as reciprocals in 1/A.
    """
    iin = np.asarray(iin, dtype=float)
    quotient = np.asarray(quotient, dtype=float)
    if iin.size < 20 or iin.shape != quotient.shape:
        raise measure.MeasurementError(f"squarer data at {divisor * 1e6:g} uA: too few or unequal points")
    if not (iin.max() > 3 * divisor and iin.min() < -3 * divisor):
        raise measure.MeasurementError(f"squarer data at {divisor * 1e6:g} uA does not reach three divisors")
    idc = divisor + ic
    weight = np.where(np.abs(iin) <= 3 * idc, 1.0, CLIP_WEIGHT)
    scale = divisor

    def unpack(theta):
        zero, gain, log_knee_pos, log_knee_neg, log_pos, log_neg, log_sharp_pos, log_sharp_neg = theta
        return (zero * scale, gain, math.exp(min(log_knee_pos, 12.0)), math.exp(min(log_knee_neg, 12.0)),
                math.exp(min(log_pos, 5.0)) / scale, math.exp(min(log_neg, 5.0)) / scale,
                math.exp(np.clip(log_sharp_pos, 0.0, 3.0)), math.exp(np.clip(log_sharp_neg, 0.0, 3.0)))

    def cost(theta):
        residual = (quotient - law(iin, idc, *unpack(theta))) / scale
        return float(np.sum(weight * residual * residual))

    # common knee on a grid, zero and gain by least squares below the ceilings
    positive = iin > 0
    below = np.where(positive, quotient < 0.6 * quotient[positive].max(),
                     quotient < 0.6 * quotient[~positive].max())
    below &= np.abs(iin) <= 4 * idc
    best = None
    for knee in np.geomspace(2, 200, 61):
        shape = law(iin[below], idc, 0.0, 1.0, knee, knee, 0.0, 0.0)
        basis = np.vstack([np.ones(shape.size), shape]).T * np.sqrt(weight[below])[:, None]
        (zero, gain), *_ = np.linalg.lstsq(basis, quotient[below] * np.sqrt(weight[below]), rcond=None)
        error = float(np.sum(weight[below] * (quotient[below] - zero - gain * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, zero, gain, knee)
    _, zero, gain, knee = best

    # knee, ceiling and sharpness of each polarity on a grid
    knees, ceilings, sharps = [], [], []
    for side in (positive, ~positive):
        trials = [(k, c, n) for k in np.geomspace(2, 200, 21) for c in [0.0, *np.geomspace(0.01, 10, 21) / scale]
                  for n in (2, 4, 8, 16)]
        errors = [float(np.sum(weight[side] * (quotient[side]
                                               - law(iin[side], idc, zero, gain, k, k, c, c, n, n)) ** 2))
                  for k, c, n in trials]
        knee, ceiling, sharp = trials[int(np.argmin(errors))]
        knees.append(knee)
        ceilings.append(ceiling)
        sharps.append(sharp)

    # polish all eight together
    floor_log = math.log(1e-3)
    start = [zero / scale, gain, math.log(knees[0]), math.log(knees[1]),
             math.log(ceilings[0] * scale) if ceilings[0] > 0 else floor_log,
             math.log(ceilings[1] * scale) if ceilings[1] > 0 else floor_log,
             math.log(sharps[0]), math.log(sharps[1])]
    theta, _ = nelder_mead(cost, start, [0.002, 0.02, 0.1, 0.1, 0.3, 0.3, 0.2, 0.2])
    zero, gain, knee_pos, knee_neg, ceiling_pos, ceiling_neg, sharp_pos, sharp_neg = unpack(theta)

    return {"zero": zero, "gain": gain, "kneep": knee_pos, "kneen": knee_neg,
            "ceilp": ceiling_pos, "ceiln": ceiling_neg, "sharpp": sharp_pos, "sharpn": sharp_neg}


def squarer_points(path, divisor):
    """Input and loop-scale quotient on the ramps of one sqdiv_dc run, to eight divisors, and the divisor."""
    iin, quotient, _, measured, _ = post.sqdiv_run(path)
    keep = np.abs(iin) <= 8 * divisor
    return iin[keep], quotient[keep], measured


def core_zero(zero, divisor, mirror):
    """The squarer's zero without the bench mirror's share.

    The bench sets its divisor through the output mirror, so the fitted zero holds
    COPY (IDIV2 - 2 IDIV) of that mirror. The model subtracts the same term at its own divisor and
    mode, so we take it out here.
    """
    filtered = (divisor - mirror["floor1"]) / (DIVISOR_UNITS * mirror["kdiv"])
    twice = 2 * DIVISOR_UNITS * mirror["kdiv2"] * filtered + mirror["floor2"]
    return zero + COPY * (twice - 2 * divisor)


def pin_points(path):
    """Input current and IIN pin voltage on the ramps of one sqdiv_dc run."""
    iin, _, pin, _, _ = post.sqdiv_run(path)
    return iin, pin


def fit_pin(iin, pin, divisor):
    """Pin voltage at zero input and input resistance, a line over PIN_SPAN divisors each way."""
    iin = np.asarray(iin, dtype=float)
    pin = np.asarray(pin, dtype=float)
    if iin.shape != pin.shape:
        raise measure.MeasurementError(f"pin data at {divisor * 1e6:g} uA: unequal input and voltage")
    span = PIN_SPAN * divisor
    inside = np.abs(iin) <= span
    if inside.sum() < 10 or iin[inside].max() < 0.9 * span or iin[inside].min() > -0.9 * span:
        raise measure.MeasurementError(f"pin data at {divisor * 1e6:g} uA do not span {PIN_SPAN} divisors each way")
    rin, vin = fit_line(iin[inside], pin[inside])
    if rin <= 0:
        raise measure.MeasurementError(f"pin voltage at {divisor * 1e6:g} uA does not rise with the input")
    return {"vin": vin, "rin": rin}


def input_ac(path):
    """Frequency, the pin's complex voltage and current, and its DC voltage, from one AC run of model_input."""
    frequency, columns = measure.read_columns(path, 7)
    if frequency.max() < INPUT_BAND or frequency.min() <= 0:
        raise measure.MeasurementError(f"{path}: the AC run does not reach {INPUT_BAND / 1e6:g} MHz")
    voltage = columns[0] + 1j * columns[1]
    current = columns[2] + 1j * columns[3]
    return frequency, voltage, current, float(columns[6][0])


def pin_capacitance(frequency, voltage, current):
    """The pin's capacitance, the least-squares slope of its admittance's imaginary part over the band.

    A pin held by a common-gate stage is resistive, and may read a little inductive: where the slope
    is negative but its susceptance stays under PIN_REACTIVE of the conductance up to the band's
    top, the pin is taken as resistive, with no capacitance.
    """
    band = frequency <= INPUT_BAND
    omega = 2 * math.pi * frequency[band]
    admittance = current[band] / voltage[band]
    capacitance = float(np.sum(omega * admittance.imag) / np.sum(omega * omega))
    if capacitance > 0:
        return capacitance
    conductance = float(np.mean(admittance.real))
    if conductance > 0 and 2 * math.pi * INPUT_BAND * abs(capacitance) < PIN_REACTIVE * conductance:
        return 0.0
    raise measure.MeasurementError("the pin's admittance does not rise with frequency")


def fit_pin_capacitance(folder, divisor_ua, iin, pin):
    """Mean pin capacitance over the AC runs at one divisor, each run's operating point held against the ramps."""
    order = np.argsort(iin)
    capacitances = []
    for point in INPUT_POINTS:
        frequency, voltage, current, dc = input_ac(folder / f"model_input_{divisor_ua}u_{point}.txt")
        expected = float(np.interp(point * divisor_ua * 1e-6, iin[order], pin[order]))
        if abs(dc - expected) > PIN_TOLERANCE:
            raise measure.MeasurementError(
                f"model_input at {divisor_ua} uA, {point} divisor: pin at {dc:.4f} V, {expected:.4f} V on the ramps")
        capacitances.append(pin_capacitance(frequency, voltage, current))
    return float(np.mean(capacitances))


def sine_mean(path, frequency):
    """Applied peak and loop-scale mean quotient over the last periods of one sine run of model_input."""
    time, (applied, drawn) = measure.read_columns(path, 2)
    start = time[-1] - SINE_PERIODS / frequency
    peak = math.sqrt(2) * measure.window_rms(time, applied, start, time[-1])
    return peak, post.LOOP_SCALE * measure.window_mean(time, drawn, start, time[-1])


def sine_average(iin, quotient, peak, steps=720):
    """Mean over a sine of the given peak of a transfer known at points."""
    order = np.argsort(iin)
    wave = peak * np.sin(2 * math.pi * np.arange(steps) / steps)
    return float(np.mean(np.interp(wave, iin[order], quotient[order])))


def pin_share(frequency, rin, cin):
    """The model's share of the applied current that reaches the squarer, before the input pole.

    The source of the sensed converter divides the current against the pin, and the pin's
    capacitance takes its part of the rest.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    source = SOURCE_RESISTANCE / (1 + 1j * omega * SOURCE_RESISTANCE * SOURCE_CAPACITANCE)
    pin = rin / (1 + 1j * omega * rin * cin)
    return np.abs(source / (source + pin) / (1 + 1j * omega * rin * cin))


def squarer_gain(squarer, idc, peak, ratio, reference):
    """Gain on the squarer's input that moves the model's mean over a sine by `ratio` from `reference`."""
    theta = 2 * math.pi * np.arange(720) / 720

    def mean(gain):
        return float(np.mean(law(peak * gain * np.sin(theta), idc, *squarer)))

    target = ratio * mean(reference)
    low, high = 0.0, 2 * reference
    if not mean(low) < target < mean(high):
        raise measure.MeasurementError(f"a sine's mean of {ratio:.3g} times its DC value is out of the law's reach")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mean(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_input_pole(frequency, share):
    """One pole through the input path's share at each frequency; NO_POLE when the share does not fall."""
    frequency = np.asarray(frequency, dtype=float)
    share = np.asarray(share, dtype=float)
    if np.any(share <= 0.05) or np.any(~np.isfinite(share)):
        raise measure.MeasurementError(f"input path's share {share} is not a low-pass")

    def error(pole):
        return float(np.sum((1 / np.sqrt(1 + (frequency / pole) ** 2) - share) ** 2))

    poles = np.geomspace(0.1 * frequency.min(), NO_POLE, 2001)
    return float(poles[int(np.argmin([error(pole) for pole in poles]))])


def fit_input(folder, divisor_ua, squarer, idc, rin, cin, iin, quotient):
    """The input pole at one divisor from the sine runs, against the ramps' transfer over the same sine.

    The ramps give the mean at DC. The model's squarer gain that moves its own mean as far as the
    transistors' moved is split into the pin's share and the input pole.
    """
    frequencies, shares = [], []
    dc_share = float(pin_share(0.0, rin, cin))
    for megahertz in SINE_MEGAHERTZ:
        frequency = megahertz * 1e6
        peak, mean = sine_mean(folder / f"model_input_{divisor_ua}u_{megahertz}mhz.txt", frequency)
        if abs(peak / (SINE_SWING * divisor_ua * 1e-6) - 1) > 0.01:
            raise measure.MeasurementError(f"model_input at {divisor_ua} uA, {megahertz} MHz: peak {peak:.4g} A")
        ratio = mean / sine_average(iin, quotient, peak * dc_share)
        gain = squarer_gain(squarer, idc, peak, ratio, dc_share)
        frequencies.append(frequency)
        shares.append(gain / float(pin_share(frequency, rin, cin)))
    return fit_input_pole(frequencies, shares)


def fit_line(x, y):
    """Slope and intercept of a least-squares line."""
    slope, intercept = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(slope), float(intercept)


def mirror_steps(path):
    """Step averages of filter output, IRMS, IDIV2, IDIV, supply, filter input drop, gate line and divisor offset."""
    time, columns = measure.read_columns(path, 8)
    if time[-1] < len(MIRROR_STEPS) * MIRROR_HOLD - 1e-9:
        raise measure.MeasurementError(f"{path}: run ends at {time[-1]:g} s, before the last step")
    rows = []
    for k in range(len(MIRROR_STEPS)):
        stop = (k + 1) * MIRROR_HOLD
        rows.append([measure.window_mean(time, column, stop - MIRROR_WINDOW, stop) for column in columns])
    filtered, out, div2, div, supply, drop, gate, offset = np.array(rows).T
    return {"draw": np.array(MIRROR_STEPS), "if": filtered, "irms": -out, "idiv2": div2, "idiv": div,
            "supply": -supply, "drop": drop, "gate": gate, "ic": offset}


# reference unit of the output mirror, the same law as in model/foyrms.va

def reference(gate, ispec, vmir, sgate):
    """Current of the reference unit at gate voltage `gate`: moderate inversion, weak to strong."""
    x = (np.asarray(gate, dtype=float) - vmir) / sgate
    return ispec * np.logaddexp(0.0, x) ** 2


def reference_gm(current, ispec, sgate):
    """Transconductance of the reference unit at a current."""
    root = math.sqrt(current / ispec)
    return 2 * math.sqrt(current * ispec) * (1 - math.exp(-root)) / sgate


def fit_reference(current, gate):
    """Specific current, threshold and slope of the reference unit from its gate voltage at DC steps."""
    current = np.asarray(current, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if current.size < 4 or current.shape != gate.shape or np.any(current <= 0):
        raise measure.MeasurementError("the mirror's gate line needs four or more steps of positive current")
    order = np.argsort(current)
    if np.any(np.diff(gate[order]) <= 0):
        raise measure.MeasurementError("the mirror's gate line does not rise with the filter's output")

    def error(vmir, sgate):
        shape = 2 * np.log(np.logaddexp(0.0, (gate - vmir) / sgate))
        log_ispec = float(np.mean(np.log(current) - shape))
        return float(np.sum((np.log(current) - log_ispec - shape) ** 2)), log_ispec

    # threshold and slope on a grid, then a simplex
    trials = [(v, g) for g in np.geomspace(0.02, 0.5, 25) for v in np.linspace(gate.min() - 0.6, gate.min() + 0.1, 36)]
    vmir, sgate = min(trials, key=lambda trial: error(*trial)[0])
    theta, _ = nelder_mead(lambda t: error(t[0], math.exp(t[1]))[0], [vmir, math.log(sgate)], [0.02, 0.1])
    vmir, sgate = float(theta[0]), math.exp(theta[1])
    return {"ispec": math.exp(error(vmir, sgate)[1]), "vmir": vmir, "sgate": sgate}


def gate_capacitance(path, current, law):
    """Capacitance of the mirror's gate line from the pole of its AC transfer at a current."""
    frequency, (gain,) = measure.read_columns(path, 1)
    pole = measure.corner_frequency(frequency, gain)
    return reference_gm(current, law["ispec"], law["sgate"]) / (2 * math.pi * pole)


def fit_filter_dc(steps):
    """Filter gain and offset, and the resistance and voltage drop from VDD behind its input."""
    gfilt, ifoff = fit_line(steps["draw"], steps["if"])
    rfilt, vfilt = fit_line(steps["draw"], steps["drop"])
    if gfilt <= 0:
        raise measure.MeasurementError("the filter's output does not rise with its draw")
    if rfilt <= 0:
        raise measure.MeasurementError("the filter's input does not fall with its draw")
    return {"gfilt": gfilt, "ifoff": ifoff, "rfilt": rfilt, "vfilt": vfilt}


def linear_steps(steps, outputs=("irms", "idiv2", "idiv")):
    """The lowest steps over which every mirror output stays on its line, four at least.

    At slow_cold in crest mode IDIV2 runs out of headroom on the top step, and a line through
    it would give the model a divisor that grows slower than twice IDIV, so the steps from the
    first one off the line are left out.
    """
    filtered = steps["if"]
    worst = math.inf
    for count in range(filtered.size, 3, -1):
        worst = 0.0
        for key in outputs:
            output = steps[key][:count]
            slope, intercept = fit_line(filtered[:count], output)
            worst = max(worst, float(np.max(np.abs(output - slope * filtered[:count] - intercept)) / np.max(output)))
        if worst <= MIRROR_LINEARITY:
            return count
    raise measure.MeasurementError(f"the mirror is off its line by {worst:.2%} of full scale on its lowest four steps")


def fit_mirror(steps, units=DIVISOR_UNITS):
    """Mirror ratios and floors, and supply current, with `units` nominal on IDIV and twice on IDIV2."""
    if np.any(steps["if"] <= 0):
        raise measure.MeasurementError("the filter's output is not positive at every step")
    count = linear_steps(steps)
    filtered, irms = steps["if"][:count], steps["irms"][:count]
    krms = float(np.sum(irms * filtered) / np.sum(filtered * filtered)) / 40
    slope2, floor2 = fit_line(filtered, steps["idiv2"][:count])
    slope1, floor1 = fit_line(filtered, steps["idiv"][:count])
    iqrms, iq0 = fit_line(irms, steps["supply"][:count])
    return {"krms": krms, "kdiv2": slope2 / (2 * units), "floor2": floor2, "kdiv": slope1 / units,
            "floor1": floor1, "iq0": iq0, "iqrms": iqrms}


def fit_filter(path):
    frequency, (gain,) = measure.read_columns(path, 1)
    return {"fpole": measure.corner_frequency(frequency, gain)}


def filter_capacitance(rfilt, fpole):
    """Capacitance on the filter's input that puts its pole at fpole behind rfilt."""
    if rfilt <= 0 or fpole <= 0:
        raise measure.MeasurementError(f"no filter capacitance for {rfilt:.4g} ohm and {fpole:.4g} Hz")
    return 1 / (2 * math.pi * rfilt * fpole)


def powerdown_steps(path):
    """Supply current and IIN pin voltage with EN low, averaged at each input step of the powerdown bench."""
    time, (supply, pin) = measure.read_columns(path, 2)
    last = POWERDOWN_STEPS[-1][0]
    if time[-1] < last - 1e-9:
        raise measure.MeasurementError(f"{path}: run ends at {time[-1]:g} s, before the last step")
    supplies = [measure.window_mean(time, supply, stop - POWERDOWN_WINDOW, stop) for stop, _ in POWERDOWN_STEPS]
    pins = [measure.window_mean(time, pin, stop - POWERDOWN_WINDOW, stop) for stop, _ in POWERDOWN_STEPS]
    return {"iin": np.array([current for _, current in POWERDOWN_STEPS]), "supply": np.array(supplies),
            "pin": np.array(pins)}


def fit_powerdown(steps):
    """Leakage, the step of largest magnitude, and the input pin's shunt resistance with EN low."""
    rinoff, _ = fit_line(steps["iin"], steps["pin"])
    if rinoff <= 0:
        raise measure.MeasurementError("with EN low the input pin does not follow the input")
    return {"ileak": measure.worst_signed(steps["supply"]), "rinoff": rinoff}


def block_deck(path, header, netlist):
    """A deck with the corner's header and the netlist in place of its own leaf-cell includes."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such deck")
    title, body = path.read_text().split("\n", 1)
    kept = []
    for line in body.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and LEAF_CELL.fullmatch(match.group(1)):
            continue
        if match:
            line = f".include {ROOT / match.group(1)}"
        kept.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}", *kept]) + "\n"


def run_deck(folder, name, text):
    """Run one ngspice deck in folder; a failed run raises SimulationError."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|ERROR)", result.stdout + result.stderr, re.MULTILINE):
        raise SimulationError(f"{name}: ngspice failed, see {log}")


def run_blocks(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    for name, deck in BLOCK_DECKS.items():
        run_deck(folder, name, block_deck(deck, header, netlist))


def parameters(folder):
    """Every model parameter from the block results in folder."""
    steps = mirror_steps(folder / "model_mirror.txt")
    found = fit_filter_dc(steps)
    found["ic"] = float(np.mean(steps["ic"]))
    mirror = fit_mirror(steps)
    found.update(mirror)
    crest = fit_mirror(mirror_steps(folder / "model_mirror_crest.txt"), CREST_UNITS)
    found.update({f"{key}c": value for key, value in crest.items()})
    found["cfilt"] = filter_capacitance(found["rfilt"], fit_filter(folder / "lpf.txt")["fpole"])

    law = fit_reference(steps["if"], steps["gate"])
    found.update(law)
    current = found["gfilt"] * GATE_DRAW + found["ifoff"]
    found["cgate"] = gate_capacitance(folder / "model_gate.txt", current, law)
    found["cgatec"] = gate_capacitance(folder / "model_gate_crest.txt", current, law) - found["cgate"]
    if found["cgatec"] < 0:
        raise measure.MeasurementError("the gate line is lighter in crest mode than without it")
    found.update(fit_powerdown(powerdown_steps(folder / "powerdown.txt")))

    for index, divisor_ua in enumerate(post.DIVISORS_UA, 1):
        path = folder / f"sqdiv_dc_{divisor_ua}u.txt"
        iin, quotient, divisor = squarer_points(path, divisor_ua * 1e-6)
        fitted = fit_squarer(iin, quotient, divisor, found["ic"])
        ramp, pin = pin_points(path)
        fitted.update(fit_pin(ramp, pin, divisor))
        fitted["cin"] = fit_pin_capacitance(folder, divisor_ua, ramp, pin)
        squarer = [fitted[key] for key in SQUARER_KEYS]
        fitted["fin"] = fit_input(folder, divisor_ua, squarer, divisor + found["ic"], fitted["rin"], fitted["cin"],
                                  iin, quotient)
        fitted["zero"] = core_zero(fitted["zero"], divisor, mirror)
        found[f"div{index}"] = divisor
        for key, value in fitted.items():
            found[f"{key}{index}"] = value
    found["copy"] = COPY
    found["qfloor"] = COPY * KEEP_ALIVE
    return found


def model_card(found, name="foyrms_fit"):
    values = " ".join(f"{key}={value:.6g}" for key, value in sorted(found.items()))
    return f".model {name} foyrms_va ({values})\n"


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set") from None


def extract(folder, header, netlist):
    """Run the blocks in folder/blocks, fit, and write the .model card; returns the card's path."""
    blocks = folder / "blocks"
    run_blocks(blocks, header, netlist)
    card = folder / "foyrms_fit.model"
    card.write_text(model_card(parameters(blocks)))
    return card
