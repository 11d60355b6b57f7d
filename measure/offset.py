import numpy as np

from measure.waveform import MeasureError, read_table

RECORD_COLUMNS = ["input", "output", "supply", "finish"]


def search_control(parameter, probe, low, high, steps, stop, timestep, records):
    # Bisection on one deck parameter inside a single ngspice run. Each step reruns the
    # transient from its operating point and reads the probe at the last time point.
    # The sampled and reached values are cleared before each run, so a transient that
    # aborts leaves a record that read_search refuses instead of the previous step's.
    lines = [
        ".control",
        f"let search_input = vector({steps})",
        f"let search_output = vector({steps})",
        f"let search_supply = vector({steps})",
        f"let search_finish = vector({steps})",
        f"let low = {low!r}",
        f"let high = {high!r}",
        "let step = 0",
        f"while step lt {steps}",
        "  let middle = (low + high) / 2",
        f"  alterparam {parameter} = $&middle",
        "  reset",
        "  let sampled = -1",
        "  let rail = 0",
        "  let reached = 0",
        f"  tran {timestep!r} {stop!r} 0 {timestep!r}",
        "  let last = length(time) - 1",
        "  let reached = time[last]",
        f"  let sampled = {probe}[last]",
        "  let rail = v(vdd)[last]",
        "  if sampled gt rail / 2",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let search_input[step] = middle",
        "  let search_output[step] = sampled",
        "  let search_supply[step] = rail",
        "  let search_finish[step] = reached",
        "  destroy all",
        "  let step = step + 1",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        "setplot new",
        f"let index = vector({steps})",
        "let input = const.search_input",
        "let output = const.search_output",
        "let supply = const.search_supply",
        "let finish = const.search_finish",
        f"wrdata {records} input output supply finish",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def decide(outputs, supplies):
    outputs = np.asarray(outputs, dtype=float)
    supplies = np.asarray(supplies, dtype=float)
    if outputs.shape != supplies.shape or outputs.size == 0:
        raise MeasureError("search records are empty or uneven")
    if np.any(supplies <= 0):
        raise MeasureError("a search step has no supply reading: its simulation did not run")
    share = outputs / supplies
    undecided = (share > 0.2) & (share < 0.8)
    if np.any(undecided) or np.any(share < -0.1) or np.any(share > 1.1):
        bad = np.flatnonzero(undecided | (share < -0.1) | (share > 1.1))[0]
        raise MeasureError(f"search step {bad} ended with the output at {outputs[bad]:.3f} V, not at a rail")
    return (share >= 0.5).astype(int)


def flip_point(inputs, decisions, resolution):
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.shape != decisions.shape or inputs.size == 0:
        raise MeasureError("search records are empty or uneven")
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("a search input is not finite")
    ones = inputs[decisions == 1]
    zeros = inputs[decisions == 0]
    if ones.size == 0 or zeros.size == 0:
        kind = "1" if zeros.size == 0 else "0"
        raise MeasureError(f"the decision never flipped (every step gave {kind}): the threshold lies outside the search range")
    below = zeros.max()
    above = ones.min()
    if below >= above:
        raise MeasureError(f"decisions are not monotonic: 0 at {below:.6g} but 1 at {above:.6g}")
    if above - below > resolution * 1.001:
        raise MeasureError(f"search did not converge: threshold bracketed only within {above - below:.3g}")
    return (above + below) / 2


def read_search(path, stop, resolution):
    table = read_table(path, RECORD_COLUMNS)
    short = np.flatnonzero(table["finish"] < stop * 0.999)
    if short.size:
        raise MeasureError(f"{path}: search step {short[0]} stopped at {table['finish'][short[0]]:.4g} s of {stop:.4g} s")
    decisions = decide(table["output"], table["supply"])
    return flip_point(table["input"], decisions, resolution)
