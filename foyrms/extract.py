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
}
DIVISORS_UA = (2, 10, 20)

# Design ratios that the fit leaves alone: with the 1:11 remainder copy judged at the loop's scale
# of ten, IDIV2 enters the quotient at 10/11, and so does the keep-alive.
COPY = 10.0 / 11.0
KEEP_ALIVE = 0.44e-6

# The filter's input steps of benches/model_mirror.sp, each held 1 ms and averaged over its last 0.2 ms
MIRROR_STEPS = (50e-9, 100e-9, 250e-9, 500e-9, 750e-9, 1e-6)
MIRROR_HOLD = 1e-3
MIRROR_WINDOW = 0.2e-3

# Weight of points beyond three divisors: the sine of the loop stays below 2.83.
CLIP_WEIGHT = 0.25

LEAF_CELL = re.compile(r"spice/foyrms_\w+\.spice")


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
    """Input and loop-scale quotient on the ramps of one sqdiv_dc run, to eight divisors."""
    time, (iin, drawn) = measure.read_columns(path, 2)
    quotient = post.LOOP_SCALE * drawn
    ramps = ((time >= 1e-3) & (time <= 1e-3 + post.RAMP)) | (time >= 4e-3 + post.RAMP)
    keep = ramps & (np.abs(iin) <= 8 * divisor)
    return iin[keep], quotient[keep]


def fit_line(x, y):
    """Slope and intercept of a least-squares line."""
    slope, intercept = np.polyfit(np.asarray(x, dtype=float), np.asarray(y, dtype=float), 1)
    return float(slope), float(intercept)


def mirror_steps(path):
    """Step averages of filter output, IRMS, IDIV2, IDIV, supply, divisor offset and input pin."""
    time, columns = measure.read_columns(path, 8)
    if time[-1] < len(MIRROR_STEPS) * MIRROR_HOLD - 1e-9:
        raise measure.MeasurementError(f"{path}: run ends at {time[-1]:g} s, before the last step")
    rows = []
    for k in range(len(MIRROR_STEPS)):
        stop = (k + 1) * MIRROR_HOLD
        rows.append([measure.window_mean(time, column, stop - MIRROR_WINDOW, stop) for column in columns])
    filtered, out, div2, div, supply, _, offset, pin = np.array(rows).T
    return {"draw": np.array(MIRROR_STEPS), "if": filtered, "irms": -out, "idiv2": div2, "idiv": div,
            "supply": -supply, "ic": offset, "vin": pin}


def fit_mirror(steps):
    """Filter gain and offset, mirror ratios and floors, divisor offset and supply current."""
    gfilt, ifoff = fit_line(steps["draw"], steps["if"])
    filtered = steps["if"]
    if np.any(filtered <= 0):
        raise measure.MeasurementError("the filter's output is not positive at every step")
    krms = float(np.sum(steps["irms"] * filtered) / np.sum(filtered * filtered)) / 40
    slope2, floor2 = fit_line(filtered, steps["idiv2"])
    slope1, floor1 = fit_line(filtered, steps["idiv"])
    iqrms, iq0 = fit_line(steps["irms"], steps["supply"])
    return {"gfilt": gfilt, "ifoff": ifoff, "krms": krms, "kdiv2": slope2 / 40, "floor2": floor2,
            "kdiv": slope1 / 20, "floor1": floor1, "ic": float(np.mean(steps["ic"])),
            "iq0": iq0, "iqrms": iqrms, "vin": float(np.mean(steps["vin"]))}


def fit_filter(path):
    frequency, (gain,) = measure.read_columns(path, 1)
    return {"fpole": measure.corner_frequency(frequency, gain)}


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
    found = fit_mirror(mirror_steps(folder / "model_mirror.txt"))
    found.update(fit_filter(folder / "lpf.txt"))
    for index, divisor_ua in enumerate(DIVISORS_UA, 1):
        divisor = divisor_ua * 1e-6
        iin, quotient = squarer_points(folder / f"sqdiv_dc_{divisor_ua}u.txt", divisor)
        fitted = fit_squarer(iin, quotient, divisor, found["ic"])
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
