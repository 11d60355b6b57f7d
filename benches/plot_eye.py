import argparse
import contextlib
import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.eye import DECISION_LEVEL, PRBS7_PERIOD, SENT_BITS, eye_figures, fold, read_waveform, uniform_waveform
from measure.pattern import UNIT_INTERVAL, prbs7

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
RUNS = os.path.join(ROOT, "build", "signoff", "reumon.sim.eye", "spec", "eye")
CORNERS = {"tt": "tt_0v70_25c", "ss": "ss_0v665_125c"}


def draw(folder, corner, output):
    time, voltage = read_waveform(folder)
    with contextlib.redirect_stderr(io.StringIO()):
        figures = eye_figures(time, voltage)
    grid, uniform = uniform_waveform(time, voltage)
    delay = figures["delay_ps"] * 1e-12
    count = int(figures["bits"])
    phases, samples = fold(grid, uniform, delay, PRBS7_PERIOD, count)
    bits = prbs7(SENT_BITS)[PRBS7_PERIOD:PRBS7_PERIOD + count].astype(bool)

    figure, axes = plot.subplots(figsize=(8, 5), dpi=100)
    picoseconds = phases * 1e12
    for row, one in zip(samples, bits):
        axes.plot(picoseconds, row * 1e3, color="tab:blue" if one else "tab:red", linewidth=0.4, alpha=0.3)
    for level in (DECISION_LEVEL, -DECISION_LEVEL):
        axes.axhline(level * 1e3, color="black", linewidth=0.6, linestyle="--")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlim(picoseconds[0], picoseconds[-1])
    axes.set_xlabel(f"time in the bit after {figures['delay_ps']:.0f} ps of delay (ps, UI = {UNIT_INTERVAL * 1e12:g} ps)")
    axes.set_ylabel("CTLE output, differential (mV)")
    axes.set_title(
        f"CTLE output eye, {CORNERS[corner]}, schematic, {count} bits: "
        f"{figures['height_mv']:.0f} mV, {figures['width_ui']:.2f} UI, "
        f"{figures['width_23mv_ui']:.2f} UI at ±23 mV", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    # a 64-colour palette keeps the many overlaid traces under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="draw the folded eye of the eye bench at tt and ss")
    parser.add_argument("--runs", default=RUNS, help="the eye bench's spec folder, one subfolder a corner")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    for corner, name in CORNERS.items():
        draw(os.path.join(arguments.runs, name), corner, os.path.join(arguments.output, f"eye_{corner}.png"))


if __name__ == "__main__":
    main()
