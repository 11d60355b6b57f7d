import numpy as np

from measure.waveform import MeasureError, read_table

RECORD_COLUMNS = ["input", "output", "supply", "finish"]


def read_times(steps, first, period):
    return first + period * np.arange(steps)


def search_control(sources, probe, low, high, steps, first, period, moving, reset, timestep, records):
    # Bisection inside one transient. Step k is read at first + k * period. The sources (name
    # and share of the input) sit at the reset input until moving after the previous reading
    # (or first - period + moving for the first step), then at the step's input until its
    # reading, so that every decision read follows one on the reset input. The transient
    # pauses at each of these instants to move them and resumes. The sampled and reached
    # values are cleared before each reading, so a transient that stops early leaves a record
    # that read_search refuses instead of the previous step's.
    def move(value):
        return [line for index, (name, share) in enumerate(sources)
                for line in (f"  let source{index} = {share!r} * {value}", f"  alter @{name}[dc] = $&source{index}")]

    lines = [
        ".control",
        f"save {probe} v(vdd)",
        f"let search_input = vector({steps})",
        f"let search_output = vector({steps})",
        f"let search_supply = vector({steps})",
        f"let search_finish = vector({steps})",
        f"let low = {low!r}",
        f"let high = {high!r}",
        f"let reset = {reset!r}",
        *[line.strip() for line in move("reset")],
        "let step = 0",
        f"while step lt {steps}",
        "  let middle = (low + high) / 2",
        f"  let instant = {first - period + moving:.6g} + step * {period:.6g}",
        "  delete all",
        "  stop when time > $&instant",
        "  if step eq 0",
        f"    tran {timestep:.6g} {first + period * steps:.6g} 0 {timestep:.6g}",
        "  else",
        "    resume",
        "  end",
        *move("middle"),
        f"  let reading = {first:.6g} + step * {period:.6g}",
        "  delete all",
        "  stop when time > $&reading",
        "  let sampled = -1",
        "  let rail = 0",
        "  let reached = 0",
        "  resume",
        "  let last = length(time) - 1",
        "  let reached = time[last]",
        f"  let sampled = {probe}[last]",
        "  let rail = v(vdd)[last]",
        *move("reset"),
        "  if sampled gt rail / 2",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "  let search_input[step] = middle",
        "  let search_output[step] = sampled",
        "  let search_supply[step] = rail",
        "  let search_finish[step] = reached",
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


def read_search(path, first, period, timestep, resolution):
    table = read_table(path, RECORD_COLUMNS)
    planned = read_times(len(table["finish"]), first, period)
    early = np.flatnonzero(table["finish"] < planned * 0.999)
    if early.size:
        index = early[0]
        raise MeasureError(f"{path}: search step {index} stopped at {table['finish'][index]:.4g} s, "
                           f"before its reading at {planned[index]:.4g} s")
    late = np.flatnonzero(table["finish"] > planned + 2 * timestep)
    if late.size:
        index = late[0]
        raise MeasureError(f"{path}: search step {index} was read at {table['finish'][index]:.4g} s, "
                           f"after its reading at {planned[index]:.4g} s")
    decisions = decide(table["output"], table["supply"])
    return flip_point(table["input"], decisions, resolution)
