import os

import numpy as np

from measure.waveform import MeasureError, main_guard, read_table, report, run_folder

PERIOD = 125e-12
CODES = 64
NOMINAL_STEP = 360.0 / CODES
# edges from this long after a code change until just before the next one are taken as settled
SETTLE = 150e-12
GUARD = 10e-12
# The circuit leaves its operating point when the clock starts, so the first edges are skipped.
# At ss the edge 485 ps after the start still lay 0.6 deg before the settled phase of code 0.
STARTUP = 800e-12
# code changes closer than this belong to one step
STEP_GAP = 50e-12
# the data interpolator sweeps up and the second one down, each through its own clk_cmos:
# name, code bits, output pair and clock pair
PATHS = (
    ("up", ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"],
     "v(datap)", "v(datan)", "v(clk)", "v(clkb)"),
    ("down", ["v(down5)", "v(down4)", "v(down3)", "v(down2)", "v(down1)", "v(down0)"],
     "v(downp)", "v(downn)", "v(clkdown)", "v(clkdownb)"),
)
COLUMNS = ([bit for path in PATHS for bit in path[1]] + ["v(ckip)", "v(ckin)", "v(ip)", "v(in)"]
           + [name for path in PATHS for name in path[2:]])


def crossings(time, signal, level, rising=True, band=0.0):
    # a crossing counts once the signal has been beyond level -/+ band since the last one
    sign = 1.0 if rising else -1.0
    offset = sign * (np.asarray(signal, dtype=float) - level)
    times = []
    armed = offset[0] < -band
    for index in range(len(offset) - 1):
        if offset[index] < -band:
            armed = True
        if armed and offset[index] < 0 <= offset[index + 1]:
            fraction = -offset[index] / (offset[index + 1] - offset[index])
            times.append(time[index] + fraction * (time[index + 1] - time[index]))
            armed = False
    return np.array(times)


def wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def circular_mean(degrees):
    return np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees))))) % 360.0


def latest_before(times, instant):
    earlier = times[times <= instant]
    return earlier[-1] if len(earlier) else None


def find_steps(time, bits, rail):
    changes = np.sort(np.concatenate([
        np.concatenate([crossings(time, bit, rail / 2, True, 0.1 * rail),
                        crossings(time, bit, rail / 2, False, 0.1 * rail)])
        for bit in bits]))
    boundaries = []
    for instant in changes:
        if not boundaries or instant - boundaries[-1] > STEP_GAP:
            boundaries.append(instant)
    starts = np.array([time[0]] + boundaries)
    ends = np.array(boundaries + [time[-1]])
    codes = []
    for start, end in zip(starts, ends):
        middle = 0.5 * (start + end)
        value = 0
        for bit in bits:
            value = 2 * value + int(np.interp(middle, time, bit) > rail / 2)
        codes.append(value)
    return starts, ends, np.array(codes)


def rise_time(time, signal, settled_from):
    # 10 to 90% rise of the shaped clock, from its own swing after start-up
    late = time >= settled_from
    low, high = np.min(signal[late]), np.max(signal[late])
    if high <= low:
        raise MeasureError("the clk_rx output is flat")
    starts = crossings(time, signal, low + 0.1 * (high - low), True, 0.05 * (high - low))
    ends = crossings(time, signal, low + 0.9 * (high - low), True, 0.05 * (high - low))
    rises = []
    for start in starts[starts >= settled_from]:
        later = ends[ends > start]
        if len(later) and later[0] - start < PERIOD / 2:
            rises.append(later[0] - start)
    if not rises:
        raise MeasureError("no rising edge of the clk_rx output was found")
    return float(np.median(rises))


def count_edges(edges, window_start, window_end):
    inside = edges[(edges >= window_start) & (edges <= window_end)]
    if len(inside) < 2:
        raise MeasureError("the clock has fewer than two rising edges during the sweep")
    cycles = np.rint(np.diff(inside) / PERIOD).astype(int)
    lost = int(np.sum(np.maximum(cycles - 1, 0)))
    extra = int(np.sum(cycles == 0))
    lost += max(int(np.rint((window_end - inside[-1]) / PERIOD)) - 1, 0)
    return lost, extra


def sweep(table, path, reference_edges):
    # phases of one interpolator's visits, its steps, its phase table and its clock's edges
    name, bit_names, positive, negative, clock_name, clockb_name = path
    time = table["time"]
    bits = [table[bit] for bit in bit_names]
    clock = table[clock_name]
    clockb = table[clockb_name]
    rail = float(np.max(clock))
    if rail <= 0:
        raise MeasureError(f"{clock_name} never rises above 0 V")
    receiver = table["v(ip)"] - table["v(in)"]
    receiver_edges = crossings(time, receiver, 0.0, True, 0.01)
    output = table[positive] - table[negative]
    output_edges = crossings(time, output, 0.0, True, 0.01)
    clock_edges = crossings(time, clock, rail / 2, True, 0.1 * rail)
    clock_falls = crossings(time, clock, rail / 2, False, 0.1 * rail)
    clockb_edges = crossings(time, clockb, rail / 2, True, 0.1 * rail)
    if len(clock_edges) < 2:
        raise MeasureError(f"{clock_name} has no rising edges")

    starts, ends, codes = find_steps(time, bits, rail)
    if len(starts) < 2:
        raise MeasureError(f"the {name} sweep's code never changes, so there is no sweep to measure")
    settled_from = np.maximum(starts + SETTLE, time[0] + STARTUP)

    # phase of each step from its settled edges
    phases = np.full(len(starts), np.nan)
    swings = np.full(len(starts), np.nan)
    highs = []
    pairs = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        settled = clock_edges[(clock_edges >= settled_from[index]) & (clock_edges < end - GUARD)]
        angles = []
        for edge in settled:
            before = latest_before(reference_edges, edge)
            if before is None:
                continue
            angles.append(360.0 * ((edge - before) % PERIOD) / PERIOD)
            fall = clock_falls[(clock_falls > edge) & (clock_falls < end - GUARD)]
            if len(fall):
                highs.append(fall[0] - edge)
            partner = clockb_edges[(clockb_edges > edge) & (clockb_edges < end - GUARD)]
            if len(partner):
                pairs.append(partner[0] - edge)
        if angles:
            phases[index] = circular_mean(angles)
        # a swing needs a whole settled cycle
        if end - GUARD - settled_from[index] >= PERIOD:
            window = (time >= settled_from[index]) & (time < end - GUARD)
            swings[index] = np.ptp(output[window])

    # a code without a settled edge would drop both its steps from the figures unseen
    unmeasured = np.flatnonzero(np.isnan(phases))
    if len(unmeasured):
        index = unmeasured[0]
        raise MeasureError(f"{clock_name} has no settled rising edge while code {codes[index]} is held from "
                           f"{starts[index] * 1e9:.4f} ns to {ends[index] * 1e9:.4f} ns")

    # steps between neighbouring codes, in the direction the code moved
    steps = []
    moves = []
    for index in range(len(starts) - 1):
        move = (codes[index + 1] - codes[index]) % CODES
        if move not in (1, CODES - 1):
            continue
        direction = 1.0 if move == 1 else -1.0
        steps.append(direction * wrap(phases[index + 1] - phases[index]))
        moves.append((int(codes[index]), int(codes[index + 1])))

    # phase table, unwrapped from the lowest code
    measured = sorted({int(code) for code in codes})
    table_phase = np.array([circular_mean(phases[codes == code]) for code in measured])
    relative = np.concatenate([[0.0], np.cumsum(wrap(np.diff(table_phase)))])
    in_cycle = [index for index, value in enumerate(relative) if 0 <= value < 360.0]
    distinct = 0
    last = None
    for index in in_cycle:
        if last is None or abs(relative[index] - last) >= 0.1 * NOMINAL_STEP:
            distinct += 1
            last = relative[index]
    measured = np.array(measured)
    fit = np.polyfit(measured, relative, 1) if len(measured) > 1 else np.array([0.0, 0.0])
    inl = relative - np.polyval(fit, measured)
    table_steps = wrap(np.diff(np.concatenate([table_phase, table_phase[:1]])))
    if len(measured) < CODES:
        table_steps = table_steps[:-1]

    # clock path delay at code 0, stage by stage
    delays = []
    for index in np.flatnonzero(codes == 0):
        settled = clock_edges[(clock_edges >= settled_from[index]) & (clock_edges < ends[index] - GUARD)]
        for edge in settled:
            output_edge = latest_before(output_edges, edge)
            receiver_edge = latest_before(receiver_edges, output_edge) if output_edge is not None else None
            reference_edge = latest_before(reference_edges, receiver_edge) if receiver_edge is not None else None
            if reference_edge is not None:
                delays.append(edge - reference_edge)
    if not delays:
        raise MeasureError(f"no settled {clock_name} edge at code 0, so the clock path delay is unknown")
    if not highs or not pairs:
        raise MeasureError(f"no settled {clock_name} cycle has both edges and a {clockb_name} edge")
    if np.all(np.isnan(swings)):
        raise MeasureError(f"no step of the {name} sweep holds a whole settled cycle, so the swing is unknown")

    lost, extra = count_edges(clock_edges, starts[1] - 2 * PERIOD, time[-1])
    return {
        "codes": measured,
        "phase": table_phase,
        "relative": relative,
        "inl": inl,
        "distinct": distinct,
        "table_steps": table_steps,
        "steps": np.array(steps),
        "moves": moves,
        "lost": lost,
        "extra": extra,
        "delays": delays,
        "highs": highs,
        "pairs": pairs,
        "swing": float(np.nanmin(swings)),
    }


def analyse(table):
    time = table["time"]
    reference = table["v(ckip)"] - table["v(ckin)"]
    swing = np.max(np.abs(reference))
    if swing <= 0:
        raise MeasureError("the I reference is flat")
    reference_edges = crossings(time, reference, 0.0, True, 0.1 * swing)
    if len(reference_edges) < 2:
        raise MeasureError("the I reference has no rising edges")
    paths = {path[0]: sweep(table, path, reference_edges) for path in PATHS}

    # every step between neighbouring codes, measured going up and going down
    moves = {move for result in paths.values() for move in result["moves"]}
    for code in range(CODES):
        following = (code + 1) % CODES
        for move in ((code, following), (following, code)):
            if move not in moves:
                raise MeasureError(f"no sweep measured the step from code {move[0]} to code {move[1]}")

    # codes, INL and DNL from each sweep's own phase table, the worse of the two
    steps = np.concatenate([result["steps"] for result in paths.values()])
    receiver = table["v(ip)"] - table["v(in)"]
    return {
        "paths": paths,
        "figures": {
            "codes": min(result["distinct"] for result in paths.values()),
            "reversals": int(np.sum(steps < 0)),
            "inl_deg": max(float(np.max(np.abs(result["inl"]))) for result in paths.values()),
            "max_step_deg": float(np.max(np.abs(steps))),
            "dnl_deg": max(float(np.max(np.abs(result["table_steps"] - NOMINAL_STEP))) for result in paths.values()),
            "lost_edges": sum(result["lost"] for result in paths.values()),
            "extra_edges": sum(result["extra"] for result in paths.values()),
            "delay_ps": 1e12 * float(np.mean([delay for result in paths.values() for delay in result["delays"]])),
            "duty_ps": 1e12 * max(float(np.max(np.abs(np.array(result["highs"]) - PERIOD / 2)))
                                  for result in paths.values()),
            "pair_ps": 1e12 * max(float(np.max(np.abs(np.array(result["pairs"]) - PERIOD / 2)))
                                  for result in paths.values()),
            "swing_mv": 1e3 * min(result["swing"] for result in paths.values()),
            "rise_ps": 1e12 * rise_time(time, receiver, time[0] + STARTUP),
        },
    }


def main():
    table = read_table(os.path.join(run_folder(), "pi.txt"), COLUMNS)
    report(analyse(table)["figures"])


if __name__ == "__main__":
    main_guard(main)
