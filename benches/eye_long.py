import os
import resource
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import model_runs  # noqa: E402
from bench_setup import BenchError, signoff_inputs  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL  # noqa: E402
from measure.waveform import MeasureError, read_table, report  # noqa: E402


def fitted_bits(times, differential):
    # bits after the pulse's start that the fit's least squares can take, counted as model/fit.py
    # counts its rows
    times = np.asarray(times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if times.ndim != 1 or times.shape != differential.shape or len(times) < 2:
        raise MeasureError("the CTLE output is empty or its columns differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the CTLE output's times do not rise")
    try:
        arrival = fit.arrival(times, differential)
    except fit.FitError as error:
        raise MeasureError(str(error)) from None
    start = max(0.0, np.floor(arrival / UNIT_INTERVAL) - fit.LEAD_UI) * UNIT_INTERVAL
    last = times[-1] - FIRST_BIT - start - (fit.PHASES - 1) * UNIT_INTERVAL / fit.PHASES
    return max(0, int(np.floor(last / UNIT_INTERVAL + 1e-9)) + 1), arrival


def main():
    header, netlist, folder, vdd = signoff_inputs()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_runs.run_blocks(folder, header, netlist, vdd, ["eye_long"], 1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    table = read_table(os.path.join(folder, "eye_long", "eye.txt"), ["time", "v(eqp)", "v(eqn)", "v(padp)"])
    bits, arrival = fitted_bits(table["time"], table["v(eqp)"] - table["v(eqn)"])
    print(f"channel_long's pulse arrives at the CTLE output {arrival * 1e9:.3f} ns after the first bit leaves "
          f"the transmitter", file=sys.stderr)
    report({
        "bits": bits,
        "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
