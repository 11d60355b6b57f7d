import argparse
import importlib.util
import io
import os
import re
import sys

import numpy as np
from scipy.special import log_ndtr, logsumexp

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from budget.link_budget import BudgetError, read_printed  # noqa: E402
from measure.lane_measures import CLOCK_PERIOD, eye_opening  # noqa: E402
from measure.pattern import UNIT_INTERVAL, prbs7  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402

SENT = prbs7(520)
DECISION_LEVEL = 23e-3
SCAN_PHASES = 64
SCAN_LEVELS = 32
TRACE_COLUMNS = ["cycle", "time_ps", "pi_code", "dlev", "train_busy", "locked", "trained", "check_failed",
                 "lock_timeout", "dlev_timeout"]
SCAN_COLUMNS = ["phase_step", "level_code", "level_mv", "count"]
FLAGS = ["train_busy", "locked", "trained", "check_failed", "lock_timeout", "dlev_timeout"]
BER_FLOOR = 1e-30


def log10_error_rate(values, slopes, ones, threshold, noise, jitter):
    # Gaussian noise and jitter, the jitter through each bit's own slope, averaged over the bits
    sigma = np.hypot(noise, slopes * jitter)
    margin = np.where(ones, values - threshold, threshold - values)
    return (logsumexp(log_ndtr(-margin / sigma), axis=-1) - np.log(margin.shape[-1])) / np.log(10)


def bathtub(times, differential, delays, noise, jitter, level=DECISION_LEVEL):
    # error rate at each delay with the threshold at 0, and at the worse of +level and -level
    _, values, ones = eye_opening(times, differential, SENT, delays)
    _, later, _ = eye_opening(times, differential, SENT, delays + 0.5e-12)
    _, earlier, _ = eye_opening(times, differential, SENT, delays - 0.5e-12)
    slopes = (later - earlier) / 1e-12
    centre = log10_error_rate(values, slopes, ones, 0.0, noise, jitter)
    offset = np.maximum(log10_error_rate(values, slopes, ones, level, noise, jitter),
                        log10_error_rate(values, slopes, ones, -level, noise, jitter))
    return centre, offset, len(ones)


def read_trace(path):
    try:
        table = read_table(path, TRACE_COLUMNS)
    except MeasureError as error:
        raise MeasureError(f"loop trace: {error}") from None
    if np.any(np.diff(table["cycle"]) != 1):
        raise MeasureError(f"{path}: the cycles do not rise one at a time")
    for name in FLAGS:
        if not np.isin(table[name], (0, 1)).all():
            raise MeasureError(f"{path}: flag {name} holds a value other than 0 and 1")
    if not table["trained"].any():
        raise MeasureError(f"{path}: the trace ends before training is done")
    return table


def read_scan(path, samples):
    try:
        table = read_table(path, SCAN_COLUMNS)
    except MeasureError as error:
        raise MeasureError(f"scan counts: {error}") from None
    if len(table["count"]) != SCAN_PHASES * SCAN_LEVELS:
        raise MeasureError(f"{path} holds {len(table['count'])} of {SCAN_PHASES * SCAN_LEVELS} scan points")
    counts = np.full((SCAN_PHASES, SCAN_LEVELS), -1.0)
    levels = np.full(SCAN_LEVELS, np.nan)
    for phase, code, level, count in zip(*(table[name] for name in SCAN_COLUMNS)):
        if not (0 <= phase < SCAN_PHASES and 0 <= code < SCAN_LEVELS) or phase % 1 or code % 1:
            raise MeasureError(f"{path}: point at phase step {phase:g} level code {code:g} is outside the scan")
        if counts[int(phase), int(code)] >= 0:
            raise MeasureError(f"{path}: phase step {phase:g} level code {code:g} appears twice")
        if not 0 <= count <= samples:
            raise MeasureError(f"{path}: count {count:g} at phase step {phase:g} is outside 0 to {samples}")
        if not np.isnan(levels[int(code)]) and levels[int(code)] != level:
            raise MeasureError(f"{path}: level code {code:g} has two levels")
        counts[int(phase), int(code)] = count
        levels[int(code)] = level
    if np.any(np.diff(levels) <= 0):
        raise MeasureError(f"{path}: the levels do not rise with the code")
    return levels, counts / samples


def keyed(path, prefix, names):
    # the 'prefix: name = value' lines of a model run's log
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        found = dict(re.findall(rf"(?m)^{prefix}: (\w+) = (\S+)\s*$", handle.read()))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} prints no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None


def simulated_bits(path):
    # the words that the run sampled, 16 bits each
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        found = re.findall(r"(?m)^lane_tb: training program done after \d+ clk1g cycles, (\d+) words sampled$",
                           handle.read())
    if len(found) != 1:
        raise MeasureError(f"{path} does not say once how many words the run sampled")
    return 16 * int(found[0])


def printed(path, names):
    try:
        figures = read_printed(path) if os.path.isfile(path) else None
    except BudgetError as error:
        raise MeasureError(str(error)) from None
    if figures is None:
        raise MeasureError(f"{path} is missing")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path} prints no {', '.join(missing)}")
    return {name: figures[name][-1] for name in names}


def save(figure, path):
    # a small palette keeps each PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path}")


def run_label(folder):
    name = os.path.basename(os.path.normpath(folder))
    corner, _, wire = name.partition("_wire_")
    return f"model bench, {corner}, wire={float(wire):g}" if wire else f"model bench, {corner}, wire=1"


def draw_training(folder, output, assumed):
    table = read_trace(os.path.join(folder, "ppm+0", "trace.txt"))
    start = table["time_ps"][0]
    done = int(np.flatnonzero(table["trained"])[0])
    stop = min(len(table["cycle"]), done + done // 4)
    time = (table["time_ps"][:stop] - start) * 1e-6

    figure, (codes, flags) = plot.subplots(2, 1, figsize=(7, 4.6), dpi=90, sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    codes.step(time, table["pi_code"][:stop], where="post", color="tab:blue", label="pi_code")
    codes.step(time, table["dlev"][:stop], where="post", color="tab:red", label="dLev code")
    codes.set_ylabel("code")
    codes.set_ylim(-2, 65)
    codes.legend(loc="center right")
    codes.grid(alpha=0.3)
    bits = simulated_bits(os.path.join(folder, "ppm+0", "lane_tb.log"))
    codes.set_title(f"training trace at 0 ppm, {run_label(folder)}, model\n{bits / 1e6:.2f} Mbit in the run, {assumed}",
                    fontsize=10)
    for row, name in enumerate(FLAGS):
        flags.step(time, row * 1.5 + 0.9 * table[name][:stop], where="post", color="black", linewidth=1)
    flags.set_yticks([row * 1.5 + 0.45 for row in range(len(FLAGS))], FLAGS, fontsize=8)
    flags.set_xlabel("time after the reset release (us)")
    flags.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    save(figure, output)


def draw_bathtub(folder, output, assumed, noise, jitter):
    waveform = read_table(os.path.join(folder, "build", "model_waveform.txt"), ["time", "differential"])
    times, differential = waveform["time"], waveform["differential"]
    figures = printed(os.path.join(folder, "command.log"), ["lock_to_centre_ps", "model_eye_centre_ps"])
    offsets = np.arange(-UNIT_INTERVAL / 2, UNIT_INTERVAL / 2 + 0.1e-12, 0.25e-12)
    centre, worst, samples = bathtub(times, differential, figures["model_eye_centre_ps"] * 1e-12 + offsets, noise, jitter)
    bits = samples
    lock = figures["lock_to_centre_ps"]
    floor = np.log10(BER_FLOOR)

    figure, axes = plot.subplots(figsize=(7, 4.2), dpi=90)
    picoseconds = offsets * 1e12
    axes.plot(picoseconds, np.maximum(centre, floor), color="tab:blue", label="threshold at 0")
    axes.plot(picoseconds, np.maximum(worst, floor), color="tab:red", label="threshold at ±23 mV, the worse")
    axes.axvline(lock, color="black", linestyle="--", linewidth=0.8, label=f"lock point at 0 ppm ({lock:+.1f} ps)")
    axes.axhline(-12, color="gray", linewidth=0.6)
    axes.set_ylim(floor - 1, 0.5)
    axes.set_xlim(picoseconds[0], picoseconds[-1])
    axes.set_xlabel("sampling instant from the model's eye centre (ps)")
    axes.set_ylabel("log10 of the estimated error rate")
    axes.set_title(f"bathtub estimate, {run_label(folder)}, model's noiseless burst, {bits} bits\n"
                   f"{assumed}, floor at 1e-30", fontsize=10)
    axes.legend(loc="center", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, output)


def draw_scan(folder, output, assumed):
    log = os.path.join(folder, "ppm+0", "lane_tb.log")
    training = keyed(log, "training", ["scan_samples", "eye_height_mv", "eye_centre_ui", "eye_phase_step",
                                       "eye_low_mv", "eye_high_mv"])
    levels, fractions = read_scan(os.path.join(folder, "ppm+0", "scan.txt"), int(training["scan_samples"]))
    direct = printed(os.path.join(folder, "command.log"), ["direct_height_mv", "scan_error_pct", "model_eye_centre_ps"])
    waveform = read_table(os.path.join(folder, "build", "model_waveform.txt"), ["time", "differential"])

    # the direct eye's inner edges, centred on the scan's eye centre in both unit intervals
    step = CLOCK_PERIOD / SCAN_PHASES
    steps = np.arange(SCAN_PHASES + 1) * step
    centre = training["eye_centre_ui"] * UNIT_INTERVAL
    offsets = (np.arange(0, CLOCK_PERIOD, 0.5e-12) - centre + UNIT_INTERVAL / 2) % UNIT_INTERVAL - UNIT_INTERVAL / 2
    _, values, ones = eye_opening(waveform["time"], waveform["differential"], SENT, direct["model_eye_centre_ps"] * 1e-12 + offsets)
    lowest_one = np.where(ones, values, np.inf).min(axis=1)
    highest_zero = np.where(ones, -np.inf, values).max(axis=1)
    inner = lowest_one > highest_zero

    figure, axes = plot.subplots(figsize=(7, 4.4), dpi=90)
    edges = np.concatenate(([levels[0] - (levels[1] - levels[0]) / 2], (levels[1:] + levels[:-1]) / 2,
                            [levels[-1] + (levels[-1] - levels[-2]) / 2]))
    mesh = axes.pcolormesh(steps * 1e12, edges, fractions.T, cmap="viridis", vmin=0, vmax=1, shading="flat")
    figure.colorbar(mesh, ax=axes, label="fraction of monitor samples above the level")
    time = np.arange(0, CLOCK_PERIOD, 0.5e-12) * 1e12
    for edge, name in ((lowest_one, f"direct eye ({direct['direct_height_mv']:.1f} mV), lowest one"),
                       (highest_zero, "direct eye, highest zero")):
        axes.plot(time, np.where(inner, edge * 1e3, np.nan), color="black", linewidth=1.2,
                  linestyle="-" if edge is lowest_one else "--", label=name)
    height_at = (training["eye_phase_step"] + 0.5) * step * 1e12
    axes.plot([height_at, height_at], [training["eye_low_mv"], training["eye_high_mv"]], color="tab:red",
              linewidth=2, label=f"scanned height {training['eye_height_mv']:.1f} mV, "
                                 f"{direct['scan_error_pct']:.1f}% from the direct eye")
    axes.set_xlim(0, CLOCK_PERIOD * 1e12)
    axes.set_xlabel("monitor phase step from pi_code (ps, 64 steps of a clock cycle)")
    axes.set_ylabel("monitor threshold at the CTLE output (mV)")
    bits = simulated_bits(log)
    axes.set_title(f"scanned eye against the direct eye, {run_label(folder)}, model\n"
                   f"0 ppm run, {bits / 1e6:.2f} Mbit, {assumed}", fontsize=10)
    axes.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    save(figure, output)


def bench_seed():
    specification = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    bench = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(bench)
    return bench.SEED


def main():
    parser = argparse.ArgumentParser(description="draw the training trace, the bathtub and the scan of a model bench run")
    parser.add_argument("folder", help="the model bench's run folder of signoff, run with REUMON_TRACE=1")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    folder = arguments.folder
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder} is not a folder")
    settings = printed(os.path.join(folder, "command.log"), ["noise_mv", "jitter_ps", "bits_simulated"])
    assumed = f"{settings['noise_mv']:g} mV rms noise, {settings['jitter_ps']:g} ps rms jitter, seed {bench_seed()}"
    draw_training(folder, os.path.join(arguments.output, "model_training.png"), assumed)
    gaussian = f"{settings['noise_mv']:g} mV rms noise and {settings['jitter_ps']:g} ps rms jitter, Gaussian"
    draw_bathtub(folder, os.path.join(arguments.output, "model_bathtub.png"), gaussian,
                 settings["noise_mv"] * 1e-3, settings["jitter_ps"] * 1e-12)
    draw_scan(folder, os.path.join(arguments.output, "model_scan.png"), assumed)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
