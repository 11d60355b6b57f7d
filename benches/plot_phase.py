import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.getcwd())

from measure.phase import COLUMNS, NOMINAL_STEP, analyse  # noqa: E402
from measure.waveform import MeasureError, read_table  # noqa: E402


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 benches/plot_phase.py RUN_FOLDER [PNG]")
    folder = sys.argv[1]
    target = sys.argv[2] if len(sys.argv) == 3 else os.path.join("doc", "pi_phase.png")
    try:
        result = analyse(read_table(os.path.join(folder, "pi.txt"), COLUMNS))
    except MeasureError as error:
        sys.exit(f"error: {error}")
    corner = os.path.basename(os.path.normpath(folder))
    figures = result["figures"]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    colours = {"up": "tab:blue", "down": "tab:red"}
    for name, path in result["paths"].items():
        upper.plot(path["codes"], path["relative"], ".-", color=colours[name], label=f"measured going {name}")
        lower.plot(path["codes"], path["inl"], ".-", color=colours[name])
    codes = result["paths"]["up"]["codes"]
    upper.plot(codes, NOMINAL_STEP * codes, "--", color="gray", label="ideal")
    upper.set_ylabel("phase after code 0 (deg)")
    upper.set_title(f"pi bench, {corner}, schematic: INL {figures['inl_deg']:.1f} deg, "
                    f"largest step {figures['max_step_deg']:.1f} deg")
    upper.legend(loc="upper left")
    upper.grid(True, alpha=0.3)
    lower.axhline(0, color="gray", linewidth=0.8)
    lower.set_xlabel("code")
    lower.set_ylabel("INL (deg)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
