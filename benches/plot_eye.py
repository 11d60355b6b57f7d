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
from measure.waveform import MeasureError

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = {"tt": "tt_0v70_25c", "ss": "ss_0v665_125c", "ff": "ff_0v735_m40c"}


def run_of(folder):
    # an eye bench folder of signoff, named CORNER or CORNER_wire_LOAD
    name = os.path.basename(os.path.normpath(folder))
    for short, corner in CORNERS.items():
        if name == corner:
            return short, "1"
        if name.startswith(f"{corner}_wire_"):
            return short, f"{float(name[len(corner) + 6:]):g}"
    raise MeasureError(f"{folder} is not named after a corner ({', '.join(CORNERS.values())})")


def draw(folder, output):
    corner, wire = run_of(folder)
    time, voltage = read_waveform(folder)
    with contextlib.redirect_stderr(io.StringIO()):
        figures = eye_figures(time, voltage)
    grid, uniform = uniform_waveform(time, voltage)
    delay = figures["delay_ps"] * 1e-12
    count = int(figures["bits"])
    phases, samples = fold(grid, uniform, delay, PRBS7_PERIOD, count)
    bits = prbs7(SENT_BITS)[PRBS7_PERIOD:PRBS7_PERIOD + count].astype(bool)

    figure, axes = plot.subplots(figsize=(7, 4.2), dpi=90)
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
        f"CTLE output eye, eye bench, {CORNERS[corner]}, wire={wire}, schematic, {count} bits\n"
        f"{figures['height_mv']:.0f} mV, {figures['width_ui']:.2f} UI, "
        f"{figures['width_23mv_ui']:.2f} UI at ±23 mV", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    # a 32-colour palette keeps the many overlaid traces small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="draw the folded CTLE output eye of eye bench runs")
    parser.add_argument("folders", nargs="+", help="eye bench run folders, each named after its corner")
    parser.add_argument("--output", default=os.path.join(ROOT, "doc"))
    arguments = parser.parse_args()
    for folder in arguments.folders:
        corner, _ = run_of(folder)
        target = os.path.join(arguments.output, f"eye_{corner}.png")
        draw(folder, target)
        print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
