"""Generates the datasheet's plots and the figures it quotes, run from the project's root."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from foyrms import extract, measure, model, post  # noqa: E402

OUT = ROOT / "build/datasheet"
DOC = ROOT / "doc"
CORES = 6
CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}

DIVISOR_UA = 10
LEVELS_UA = (2, 2.5, 3, 4, 5, 6, 8, 10, 15, 20, 30, 40)
TRANSISTOR_LEVELS_UA = (4, 20, 40)
CREST_LEVELS_UA = (4, 10, 20)
CHECK_HZ = 1e3
FREQUENCIES = sorted({float(f"{frequency:.3g}") for frequency in np.geomspace(20, 2e6, 26)} | {CHECK_HZ})
# loop_fast on transistors at typical: the frequencies as the bench's freq is written, and the levels
FAST_FREQUENCIES = {"100k": 100e3, "300k": 300e3, "1meg": 1e6, "2meg": 2e6}
FAST_LEVELS_UA = (4, 20, 40)
FAST_MARKERS = {4: "^", 20: "D", 40: "v"}
SWEEP_RMS = 20e-6
CAVG_FARADS = 10e-9
CAVG_FREQUENCIES = sorted({float(f"{frequency:.3g}") for frequency in np.geomspace(8, 2e3, 12)} | {50.0})
LIMIT_PCT = 5
STRETCH_PCT = 10
ENABLE = 200e-6
WAKE_AT = 3e-3


class Failure(Exception):
    pass


RUNS = []


# sign-off runs

class Run:
    """One signoff sim command in the background, in its own folder under build/datasheet."""

    def __init__(self, config, bench, corners, cores, *options, label=None):
        self.bench = bench
        # Each run gets its own --out folder, so that a sign-off run started by hand meanwhile cannot collide.
        label = label or f"{config}.{bench}"
        self.out = OUT / "runs" / label
        self.folder = self.out / "spec" / bench
        self.cores = cores
        self.command = ["signoff", "sim", f"signoff/{config}.toml", bench, "--corner", ",".join(corners),
                        "-j", str(cores), "--out", str(self.out.relative_to(ROOT)), *options]
        self.log = OUT / f"{label}.log"
        self.started = time.time()
        with self.log.open("w") as handle:
            self.process = subprocess.Popen(self.command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                            start_new_session=True)
        RUNS.append(self)

    def stop(self):
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGTERM)
            self.process.wait()

    def finish(self, needed):
        """Wait, then insist on every needed file from this run: signoff also exits 1 on a missed row."""
        code = self.process.wait()
        text = " ".join(self.command)
        print(f"{text}: exit {code} after {(time.time() - self.started) / 60:.1f} min", file=sys.stderr)
        missing = [path for path in needed if not path.is_file() or path.stat().st_mtime < self.started]
        if missing:
            names = ", ".join(str(path.relative_to(ROOT)) for path in missing)
            raise Failure(f"{text} exited {code} without writing {names}, see {self.log.relative_to(ROOT)}")
        if code != 0:
            print(f"note: {self.bench} missed a row (exit {code}), its waveforms are complete", file=sys.stderr)


def loop_folder(run, corner, level_ua):
    return run.folder / f"{corner}_irms_{level_ua}u"


def crest_folder(run, corner, level_ua):
    """signoff names the folder after the crest parameter as it was written, 1 or 1.0."""
    found = sorted(run.folder.glob(f"{corner}_crest_*_irms_{level_ua}u"))
    if len(found) != 1:
        raise Failure(f"{run.folder.relative_to(ROOT)}: {len(found)} crest-mode folders for {corner} at {level_ua} uA")
    return found[0]


def logged(path, name):
    if not path.is_file():
        raise Failure(f"{path.relative_to(ROOT)}: no such file")
    match = re.search(rf"^{name} = (\S+)\s*$", path.read_text(), re.MULTILINE)
    if not match:
        raise Failure(f"{path.relative_to(ROOT)}: no '{name} = ' line")
    return float(match.group(1))


def waveform(path, count, until):
    """Columns of a wrdata file that must reach `until` seconds."""
    time_axis, values = measure.read_columns(path, count)
    if time_axis[-1] < until * (1 - 1e-6):
        raise Failure(f"{path.relative_to(ROOT)}: ends at {time_axis[-1] * 1e3:.4g} ms, short of {until * 1e3:.4g} ms")
    return time_axis, values


# model decks

def model_level(corner, level_ua):
    card, header = OUT / corner / "foyrms_fit.model", OUT / corner / "header.spice"
    folder = OUT / corner / f"level_{level_ua:g}u"
    folder.mkdir(parents=True, exist_ok=True)
    text = model.loop_deck(header, card, level_ua * 1e-6, model=card, stop=6e-3)
    return model.loop_error(model.run_loop(folder, "loop", text))[0]


def model_frequency(frequency, cavg=0.0):
    card, header = OUT / "typical/foyrms_fit.model", OUT / "typical/header.spice"
    folder = OUT / "typical" / (f"frequency_{frequency:g}hz" + (f"_cavg_{cavg * 1e9:g}n" if cavg else ""))
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / frequency
    stimulus = f"sin(0 {{irms*sqrt(2)}} {frequency:.6g} 0 0 0)"
    if cavg:
        # 10 nF settles in some 100 ms, and its filter is smooth enough for 400 steps a period
        stop = 0.15 + 20 * period
        step = period / 400
    else:
        # above 100 kHz the loop settles in 2 ms, as loop_fast's transistors do in 1.5 ms
        stop = max(6e-3 if frequency <= 1e5 else 2e-3, 40 * period)
        step = min(period / 200, 0.5e-6)

    # Write only the last 11 periods: the whole 20 Hz run is some 4 million points.
    text = model.loop_deck(header, card, SWEEP_RMS, model=card, stimulus=stimulus, stop=stop, step=step,
                           start=stop - 11 * period)
    if cavg:
        text = text.replace("\n.control", f"\nCEXT CAVG 0 {cavg:.6g}\n.control", 1)
    return model.loop_error(model.run_loop(folder, "loop", text), period=period)[0]


def transistor_frequency(loop):
    """The loop on transistors at CHECK_HZ, with the cells and core of the typical loop_sine run."""
    folder = OUT / "typical" / f"transistors_{CHECK_HZ:g}hz"
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / CHECK_HZ
    cells = loop_folder(loop, "typical", 20) / "cells.spice"
    if not cells.is_file():
        raise Failure(f"{cells.relative_to(ROOT)}: no such file")
    stimulus = f"sin(0 {{irms*sqrt(2)}} {CHECK_HZ:.6g} 0 0 0)"
    text = model.loop_deck(OUT / "typical/header.spice", cells, SWEEP_RMS, stimulus=stimulus, stop=16 * period)
    return model.loop_error(model.run_loop(folder, "loop", text), period=period)[0]


def fast_folder(run, frequency, level_ua):
    return run.folder / f"typical_freq_{frequency}_irms_{level_ua}u"


def highest_holding_frequency(frequencies, errors):
    """Frequency up to which |error| stays within the limit, interpolated on a log axis, and whether
    it is the top of the points run rather than an edge found."""
    magnitude = np.abs(errors)
    outside = np.flatnonzero(magnitude > LIMIT_PCT)
    if outside.size == 0:
        return frequencies[-1], True
    high = outside[0]
    if high == 0:
        raise Failure(f"the loop is beyond {LIMIT_PCT}% at {frequencies[0]:g} Hz, the lowest point run")
    fraction = (LIMIT_PCT - magnitude[high - 1]) / (magnitude[high] - magnitude[high - 1])
    return 10 ** (math.log10(frequencies[high - 1]) + fraction * math.log10(frequencies[high] / frequencies[high - 1])), False


def lowest_passing_frequency(frequencies, errors):
    """Frequency above which |error| stays within the limit, interpolated on a log axis."""
    magnitude = np.abs(errors)
    outside = np.flatnonzero(magnitude > LIMIT_PCT)
    if outside.size == 0:
        raise Failure(f"the model stays within {LIMIT_PCT}% down to {frequencies[0]:g} Hz, so the sweep finds no edge")
    low = outside[-1]
    if low == len(frequencies) - 1:
        raise Failure(f"the model is beyond {LIMIT_PCT}% at {frequencies[-1]:g} Hz, the top of the sweep")
    fraction = (magnitude[low] - LIMIT_PCT) / (magnitude[low] - magnitude[low + 1])
    return 10 ** (math.log10(frequencies[low]) + fraction * math.log10(frequencies[low + 1] / frequencies[low]))


# plots

def band(axes, value, label, style="-"):
    for sign in (1, -1):
        axes.axhline(sign * value, color="grey", linestyle=style, linewidth=1, label=label if sign > 0 else None)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100)
    plt.close(figure)


def plot_dc_transfer(transfers):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), gridspec_kw={"height_ratios": [2, 1]})
    line = np.linspace(-8, 8, 401)
    for corner, (ratio, quotient) in transfers.items():
        order = np.argsort(ratio)
        top.plot(ratio[order], quotient[order], color=COLOURS[corner], label=corner)
        inside = order[np.abs(ratio[order]) <= 2]
        error = (quotient[inside] - ratio[inside] ** 2 / 8) / 0.5 * 100
        bottom.plot(ratio[inside], error, color=COLOURS[corner], label=corner)
    top.plot(line, np.where(np.abs(line) <= 4, line ** 2 / 8, np.abs(line) - 2), "k--", linewidth=1, label="ideal")
    top.set_xlabel(f"Iin / Idiv (Idiv = {DIVISOR_UA} uA)")
    top.set_ylabel("Isq / Idiv")
    top.legend()
    bottom.axhline(0, color="grey", linewidth=1)
    bottom.set_xlabel("Iin / Idiv")
    bottom.set_ylabel("error (% of full scale)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(figure, "plot_dc_transfer.png")


def log_axis(axes, ticks):
    axes.set_xscale("log")
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.minorticks_off()


def plot_rms_level(model_errors, transistor_errors, crest_errors):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        axes.plot(LEVELS_UA, model_errors[corner], color=COLOURS[corner], label=corner)
        axes.plot(TRANSISTOR_LEVELS_UA, transistor_errors[corner], "o", color=COLOURS[corner])
        axes.plot(CREST_LEVELS_UA, crest_errors[corner], "s", color=COLOURS[corner], fillstyle="none")
    axes.plot([], [], "k-", label="model")
    axes.plot([], [], "ko", label="transistors")
    axes.plot([], [], "ks", fillstyle="none", label="crest mode")
    band(axes, LIMIT_PCT, f"±{LIMIT_PCT} % limit")
    band(axes, STRETCH_PCT, f"±{STRETCH_PCT} % stretch", "--")
    log_axis(axes, [2, 3, 4, 6, 10, 20, 40])
    axes.set_xlabel("input level (uA rms, 10 kHz sine)")
    axes.set_ylabel("RMS error (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small", ncol=4, loc="lower center", bbox_to_anchor=(0.5, 1))
    save(figure, "plot_rms_level.png")


def plot_rms_frequency(errors, transistors, cavg_errors, cavg_transistors, fast_errors):
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(FREQUENCIES, errors, "o-", color=COLOURS["typical"], markersize=4, label="model, typical, 20 uA rms")
    axes.plot(CAVG_FREQUENCIES, cavg_errors, "o--", color="tab:purple", markersize=4,
              label=f"model, typical, {CAVG_FARADS * 1e9:g} nF on CAVG")
    axes.plot([CHECK_HZ], [transistors], "kD", markersize=6, label="transistors, core extracted")
    for corner in CORNERS:
        axes.plot([50], [cavg_transistors[corner]], "D", color=COLOURS[corner], markersize=6, fillstyle="none")
    axes.plot([], [], "kD", fillstyle="none", label=f"transistors, {CAVG_FARADS * 1e9:g} nF, three corners")
    for level in FAST_LEVELS_UA:
        axes.plot(list(FAST_FREQUENCIES.values()), fast_errors[level], FAST_MARKERS[level], color="tab:orange",
                  markersize=6, label=f"transistors, typical, {level} uA rms")
    band(axes, LIMIT_PCT, f"±{LIMIT_PCT} % limit")
    log_axis(axes, [10, 100, 1e3, 1e4, 1e5, 1e6])
    axes.set_xticklabels(["10", "100", "1k", "10k", "100k", "1M"])
    axes.set_xlabel("input frequency (Hz)")
    axes.set_ylabel("RMS error (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="x-small", ncol=2, loc="lower center", bbox_to_anchor=(0.5, 1))
    save(figure, "plot_rms_frequency.png")


def plot_wake(time_axis, output):
    ends, means = measure.period_averages(time_axis, output, post.PERIOD, ENABLE, time_axis[-1])
    figure, axes = plt.subplots(figsize=(6, 4))
    since = (time_axis - ENABLE) * 1e3
    axes.plot(since, output * 1e6, color="tab:blue", linewidth=0.5, alpha=0.6, label="output")
    axes.plot((ends - ENABLE - post.PERIOD / 2) * 1e3, means * 1e6, color="black", label="period average")
    axes.axvline(WAKE_AT * 1e3, color="grey", linestyle="--", linewidth=1, label="3 ms after enable")
    axes.set_xlim(since[0], since[-1])
    axes.set_xlabel("time from enable (ms)")
    axes.set_ylabel("output current (uA)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    save(figure, "plot_wake.png")


def copy_models(sweep):
    """The fitted card, header and ngspice init of each corner, into build/datasheet."""
    for corner in CORNERS:
        (OUT / corner).mkdir()
        for name in ("foyrms_fit.model", "header.spice"):
            shutil.copy(sweep.folder / corner / name, OUT / corner / name)
    (OUT / "spice").mkdir()
    shutil.copy(sweep.out / "spice/.spiceinit", OUT / "spice/.spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = str(OUT / "spice")


def run_models(workers):
    started = time.time()
    with ThreadPoolExecutor(workers) as pool:
        levels = {(corner, level): pool.submit(model_level, corner, level)
                  for corner in CORNERS for level in LEVELS_UA}
        frequencies = [pool.submit(model_frequency, frequency) for frequency in FREQUENCIES]
        averaged = [pool.submit(model_frequency, frequency, CAVG_FARADS) for frequency in CAVG_FREQUENCIES]
        level_errors = {corner: [levels[corner, level].result() for level in LEVELS_UA] for corner in CORNERS}
        frequency_errors = [run.result() for run in frequencies]
        cavg_errors = [run.result() for run in averaged]
    print(f"model decks: {len(levels) + len(frequencies) + len(averaged)} runs on {workers} cores in "
          f"{(time.time() - started) / 60:.1f} min", file=sys.stderr)
    return level_errors, frequency_errors, cavg_errors


def dc_transfers(sqdiv):
    divisor = DIVISOR_UA * 1e-6
    transfers = {}
    for corner in CORNERS:
        path = sqdiv.folder / corner / f"sqdiv_dc_{DIVISOR_UA}u.txt"
        iin, quotient, delivered = extract.squarer_points(path, divisor)
        if iin.size < 100 or iin.max() < 7.9 * divisor or iin.min() > -7.9 * divisor:
            raise Failure(f"{path.relative_to(ROOT)}: the ramps do not reach eight divisors")
        transfers[corner] = (iin / delivered, quotient / delivered)
    return transfers


def ripple(path):
    """Peak-to-peak output over the last input period, in uA and in % of its mean."""
    time_axis, (_, output) = waveform(path, 2, 4e-3)
    last = time_axis >= time_axis[-1] - post.PERIOD
    swing = output[last].max() - output[last].min()
    mean = measure.window_mean(time_axis, output, time_axis[-1] - post.PERIOD, time_axis[-1])
    return [("ripple_ua", swing * 1e6), ("ripple_pct", 100 * swing / mean)]


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)

    # sign-off runs, one command per bench
    levels = ",".join(f"{level}u" for level in TRANSISTOR_LEVELS_UA)
    loop = Run("foyrms", "loop_sine", CORNERS, 3, "--at", f"irms={levels}", "--samples", "0")
    crest_levels = ",".join(f"{level}u" for level in CREST_LEVELS_UA)
    crest = Run("foyrms", "loop_sine", CORNERS, 2, "--at", f"irms={crest_levels}", "--at", "crest=1", "--samples", "0",
                label="foyrms.loop_sine_crest")
    cavg = Run("foyrms", "cavg_sine", CORNERS, 1)
    sweep = Run("foyrms", "model_sweep", CORNERS, 1)
    sqdiv = Run("foyrms_sqdiv", "sqdiv_dc", CORNERS, 1)
    wake = Run("foyrms", "wake", ["typical"], 1)
    fast_levels = ",".join(f"{level}u" for level in FAST_LEVELS_UA)
    fast = Run("foyrms", "loop_fast", ["typical"], 2, "--at", "freq=" + ",".join(FAST_FREQUENCIES),
               "--at", f"irms={fast_levels}")

    sweep.finish([sweep.folder / corner / name for corner in CORNERS for name in ("foyrms_fit.model", "header.spice")]
                 + [sweep.out / "spice/.spiceinit"])
    copy_models(sweep)
    sqdiv.finish([sqdiv.folder / corner / f"sqdiv_dc_{divisor}u.txt" for corner in CORNERS for divisor in (2, 10, 20)])
    wake.finish([wake.folder / "typical" / name for name in ("wake.txt", "post.log")])

    # model decks, on the cores the transistor loop leaves
    model_errors, frequency_errors, cavg_errors = run_models(CORES - (loop.cores if loop.process.poll() is None else 0))

    loop.finish([loop_folder(loop, corner, level) / "post.log" for corner in CORNERS for level in TRANSISTOR_LEVELS_UA]
                + [loop_folder(loop, "typical", 20) / "loop_sine.txt"])
    transistor_errors = {corner: [logged(loop_folder(loop, corner, level) / "post.log", "error_pct")
                                  for level in TRANSISTOR_LEVELS_UA] for corner in CORNERS}
    check_error = transistor_frequency(loop)
    crest.finish([crest_folder(crest, corner, level) / "post.log" for corner in CORNERS for level in CREST_LEVELS_UA])
    crest_errors = {corner: [logged(crest_folder(crest, corner, level) / "post.log", "error_pct")
                             for level in CREST_LEVELS_UA] for corner in CORNERS}
    cavg.finish([cavg.folder / corner / "post.log" for corner in CORNERS])
    cavg_transistors = {corner: logged(cavg.folder / corner / "post.log", "error_pct") for corner in CORNERS}
    fast.finish([fast_folder(fast, frequency, level) / "post.log" for frequency in FAST_FREQUENCIES
                 for level in FAST_LEVELS_UA])
    fast_errors = {level: [logged(fast_folder(fast, frequency, level) / "post.log", "error_pct")
                           for frequency in FAST_FREQUENCIES] for level in FAST_LEVELS_UA}

    # plots
    plot_dc_transfer(dc_transfers(sqdiv))
    plot_rms_level(model_errors, transistor_errors, crest_errors)
    plot_rms_frequency(frequency_errors, check_error, cavg_errors, cavg_transistors, fast_errors)
    wake_time, (wake_output,) = waveform(wake.folder / "typical/wake.txt", 1, 7.2e-3)
    plot_wake(wake_time, wake_output)

    # figures for the datasheet
    figures = []
    for corner in CORNERS:
        for level, error in zip(LEVELS_UA, model_errors[corner]):
            figures.append((f"model_error_pct_{corner}_{level:g}u", error))
        for level, error in zip(TRANSISTOR_LEVELS_UA, transistor_errors[corner]):
            figures.append((f"transistor_error_pct_{corner}_{level}u", error))
    # the lower edge, searched up to 100 kHz, below the upper edge
    lower = [(frequency, error) for frequency, error in zip(FREQUENCIES, frequency_errors) if frequency <= 1e5]
    figures.append(("model_within_5pct_above_hz", lowest_passing_frequency(*[list(values) for values in zip(*lower)])))
    figures.append(("model_cavg_within_5pct_above_hz", lowest_passing_frequency(CAVG_FREQUENCIES, cavg_errors)))
    # the upper edge, searched from 10 kHz, where the low-frequency edge is well behind
    upper = [(frequency, error) for frequency, error in zip(FREQUENCIES, frequency_errors) if frequency >= 1e4]
    highest, top = highest_holding_frequency(*[list(values) for values in zip(*upper)])
    figures.append(("model_within_5pct_up_to_hz" + ("_top_of_points" if top else ""), highest))
    for corner in CORNERS:
        for level, error in zip(CREST_LEVELS_UA, crest_errors[corner]):
            figures.append((f"crest_error_pct_{corner}_{level}u", error))
        figures.append((f"cavg_50hz_error_pct_{corner}", cavg_transistors[corner]))
    figures.append((f"model_error_pct_{CHECK_HZ:g}hz", frequency_errors[FREQUENCIES.index(CHECK_HZ)]))
    figures.append((f"transistor_error_pct_{CHECK_HZ:g}hz", check_error))
    for level in FAST_LEVELS_UA:
        for (name, frequency), error in zip(FAST_FREQUENCIES.items(), fast_errors[level]):
            figures.append((f"transistor_error_pct_{frequency:g}hz_{level}u", error))
        highest, top = highest_holding_frequency(list(FAST_FREQUENCIES.values()), fast_errors[level])
        figures.append((f"transistor_within_5pct_up_to_hz_{level}u" + ("_top_of_points" if top else ""), highest))
    figures += ripple(loop_folder(loop, "typical", 20) / "loop_sine.txt")
    figures.append(("wake_error_3ms_pct", logged(wake.folder / "typical/post.log", "error_pct")))
    lines = [f"{name} = {value:.4g}" for name, value in figures]
    print("\n".join(lines))
    (OUT / "figures.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (Failure, extract.SimulationError, measure.MeasurementError) as error:
        sys.exit(f"plots: {error}")
    finally:
        for run in RUNS:
            run.stop()
