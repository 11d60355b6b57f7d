import os

import numpy as np

from measure.offset import decide, flip_point
from measure.waveform import MeasureError, main_guard, read_table, report, run_folder

COLUMNS = ["code", "dlev", "error_input", "error_output", "error_time", "mlev", "monitor_input", "monitor_output",
           "monitor_time", "supply", "finish", "common"]

# as in benches/slicer_ref.sp: +-300 mV in 10 steps in transients of 360 ps, and a step
# left halfway is run again an eighth of the resolution higher
SEARCH_SPAN = 0.6
SEARCH_STEPS = 10
RESOLUTION = SEARCH_SPAN / 2**SEARCH_STEPS
MOVE = RESOLUTION / 8
STOP = 360e-12
DAC_CODES = 31

USES = (("error", "dlev"), ("monitor", "mlev"))


def thresholds(table, use, level_name):
    codes = table["code"]
    short = np.flatnonzero(table["finish"] < STOP * 0.999)
    if short.size:
        raise MeasureError(f"search step {short[0]} stopped at {table['finish'][short[0]]:.4g} s of {STOP:.4g} s")
    instants = table[f"{use}_time"]
    unread = np.flatnonzero((instants <= 0) | (instants > table["finish"]))
    if unread.size:
        raise MeasureError(f"search step {unread[0]} of the {use} slicer found no third clock edge to read its output at")
    decisions = decide(table[f"{use}_output"], table["supply"])
    result = {}
    for code in np.unique(codes):
        rows = codes == code
        if rows.sum() != SEARCH_STEPS:
            raise MeasureError(f"code {code:g} has {rows.sum()} search steps, not {SEARCH_STEPS}")
        levels = table[level_name][rows]
        if np.ptp(levels) > 1e-3:
            raise MeasureError(f"the {level_name} level moved by {np.ptp(levels) * 1e3:.2f} mV during the search at code {code:g}")
        try:
            # one moved step can widen the final bracket by the move
            flip = flip_point(table[f"{use}_input"][rows], decisions[rows], RESOLUTION + MOVE)
        except MeasureError as error:
            raise MeasureError(f"{use} slicer at code {code:g}: {error}") from None
        result[int(round(code))] = (float(levels.mean()), flip)
    if len(result) < 2:
        raise MeasureError(f"the {use} slicer was searched at {len(result)} reference level, at least two are needed")
    return result


def fit(points):
    levels = np.array([level for level, _ in points.values()])
    flips = np.array([flip for _, flip in points.values()])
    if np.ptp(levels) < 10e-3:
        raise MeasureError("the reference levels span less than 10 mV, too little to fit a gain")
    gain, offset = np.polyfit(levels, flips, 1)
    residual = flips - (gain * levels + offset)
    return gain, offset, np.abs(residual).max()


def common_mode(table):
    levels = table["common"]
    if np.ptp(levels) > 1e-4:
        raise MeasureError(f"the input common mode moved by {np.ptp(levels) * 1e3:.2f} mV between search steps")
    level = float(levels.mean())
    if not 0 < level < float(np.min(table["supply"])):
        raise MeasureError(f"the input common mode {level * 1e3:.1f} mV lies outside the supply")
    return level


def dac_step(points):
    # the mean step over the whole ladder, from the levels at codes 0 and 31
    if 0 not in points or DAC_CODES not in points:
        raise MeasureError(f"the DAC step needs codes 0 and {DAC_CODES}, the search has {sorted(points)}")
    return (points[DAC_CODES][0] - points[0][0]) / DAC_CODES


def measure(table):
    figures = {"common_mv": common_mode(table) * 1e3}
    for use, level_name in USES:
        points = thresholds(table, use, level_name)
        gain, offset, worst = fit(points)
        figures[f"{level_name}_step_mv"] = dac_step(points) * 1e3
        figures[f"gain_{use}"] = gain
        figures[f"offset_{use}_mv"] = offset * 1e3
        figures[f"nonlinearity_{use}_mv"] = worst * 1e3
        for code, (level, flip) in sorted(points.items()):
            figures[f"{level_name}_code{code}_mv"] = level * 1e3
            figures[f"threshold_{use}_code{code}_mv"] = flip * 1e3
    return figures


def main():
    table = read_table(os.path.join(run_folder(), "thresholds.txt"), COLUMNS)
    report(measure(table))


if __name__ == "__main__":
    main_guard(main)
