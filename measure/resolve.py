import os

import numpy as np

from measure.waveform import MeasureError, main_guard, read_table, report, run_folder

COLUMNS = ["time", "v(vdd)", "v(clk)", "v(inp)", "v(inn)", "v(q)", "v(qb)", "i(vslicer)"]

# the first decision starts from the operating point, where q is not yet a bit
SKIPPED_EDGES = 1


def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level_at(time, values, moment):
    return float(np.interp(moment, time, values))


def decision_delays(time, clock, difference, output, supply):
    # returns the delay of every output edge as (rising, falling) lists
    middle = supply / 2
    edges = crossings(time, clock, middle, True)[SKIPPED_EDGES:]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} usable clock edges in the run")
    rises = crossings(time, output, middle, True)
    falls = crossings(time, output, middle, False)
    delays = ([], [])
    previous = None
    for number, edge in enumerate(edges):
        end = edges[number + 1] if number + 1 < len(edges) else time[-1]
        if end - edge < 0.5 * (edges[1] - edges[0]):
            break
        wanted = level_at(time, difference, edge) > 0
        held = level_at(time, output, end) > middle
        if held != wanted:
            raise MeasureError(f"wrong decision at {edge * 1e12:.1f} ps: input {'positive' if wanted else 'negative'}, q {'high' if held else 'low'}")
        moved = [t for t in (rises if wanted else falls) if edge < t <= end]
        against = [t for t in (falls if wanted else rises) if edge < t <= end]
        if against:
            raise MeasureError(f"q moved the wrong way at {against[0] * 1e12:.1f} ps after the clock edge at {edge * 1e12:.1f} ps")
        if previous is not None and wanted != previous:
            if not moved:
                raise MeasureError(f"q did not cross after the clock edge at {edge * 1e12:.1f} ps")
            delays[0 if wanted else 1].append(moved[0] - edge)
        elif moved:
            raise MeasureError(f"q crossed at {moved[0] * 1e12:.1f} ps although the bit was held")
        previous = wanted
    if not delays[0] or not delays[1]:
        raise MeasureError("the run lacks a rising or a falling decision of q")
    return delays


def average_power(time, clock, current, supply):
    # over whole clock cycles, from the second rising edge to the last
    edges = crossings(time, clock, supply / 2, True)
    if len(edges) < 3:
        raise MeasureError("too few clock edges to average the power")
    start, stop = edges[1], edges[-1]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[inside], time[inside])
    return -charge / (stop - start) * supply


def measure(table):
    supply = float(np.median(table["v(vdd)"]))
    if supply <= 0:
        raise MeasureError("the supply reads zero")
    time = table["time"]
    difference = table["v(inp)"] - table["v(inn)"]
    rising, falling = decision_delays(time, table["v(clk)"], difference, table["v(q)"], supply)
    return {
        "resolve_ps": max(max(rising), max(falling)) * 1e12,
        "resolve_rise_ps": max(rising) * 1e12,
        "resolve_fall_ps": max(falling) * 1e12,
        "power_uw": average_power(time, table["v(clk)"], table["i(vslicer)"], supply) * 1e6,
    }


def main():
    table = read_table(os.path.join(run_folder(), "slicer.txt"), COLUMNS)
    report(measure(table))


if __name__ == "__main__":
    main_guard(main)
