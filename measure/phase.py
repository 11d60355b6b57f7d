import os

import numpy as np

from measure.waveform import MeasureError, main_guard, read_table, report, run_folder

PERIOD = 125e-12
CODES = 64
NOMINAL_STEP = 360.0 / CODES
# edges from this long after a code change until just before the next one are taken as settled
SETTLE = 150e-12
GUARD = 10e-12
# the circuit leaves its operating point when the clock starts, so the first edges are skipped
STARTUP = 450e-12
# code changes closer than this belong to one step
STEP_GAP = 50e-12
BITS = ["v(code5)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
COLUMNS = BITS + ["v(ckip)", "v(ckin)", "v(ip)", "v(in)", "v(datap)", "v(datan)", "v(clk)", "v(clkb)"]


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


def analyse(table):
    time = table["time"]
    bits = [table[name] for name in BITS]
    clock = table["v(clk)"]
    clockb = table["v(clkb)"]
    rail = float(np.max(clock))
    if rail <= 0:
        raise MeasureError("clk never rises above 0 V")
    reference = table["v(ckip)"] - table["v(ckin)"]
    swing = np.max(np.abs(reference))
    if swing <= 0:
        raise MeasureError("the I reference is flat")

    reference_edges = crossings(time, reference, 0.0, True, 0.1 * swing)
    receiver = table["v(ip)"] - table["v(in)"]
    receiver_edges = crossings(time, receiver, 0.0, True, 0.01)
    output = table["v(datap)"] - table["v(datan)"]
    output_edges = crossings(time, output, 0.0, True, 0.01)
    clock_edges = crossings(time, clock, rail / 2, True, 0.1 * rail)
    clock_falls = crossings(time, clock, rail / 2, False, 0.1 * rail)
    clockb_edges = crossings(time, clockb, rail / 2, True, 0.1 * rail)
    if len(reference_edges) < 2 or len(clock_edges) < 2:
        raise MeasureError("the I reference or clk has no rising edges")

    starts, ends, codes = find_steps(time, bits, rail)
    if len(starts) < 2:
        raise MeasureError("the code never changes, so there is no sweep to measure")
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

    # steps between neighbouring codes, in the direction the code moved
    steps = []
    for index in range(len(starts) - 1):
        move = (codes[index + 1] - codes[index]) % CODES
        if move not in (1, CODES - 1) or np.isnan(phases[index]) or np.isnan(phases[index + 1]):
            continue
        direction = 1.0 if move == 1 else -1.0
        steps.append(direction * wrap(phases[index + 1] - phases[index]))
    steps = np.array(steps)
    if len(steps) == 0:
        raise MeasureError("no two neighbouring codes were measured")

    # phase table, unwrapped from the lowest code
    measured = sorted({int(code) for code, phase in zip(codes, phases) if not np.isnan(phase)})
    table_phase = np.array([circular_mean(phases[(codes == code) & ~np.isnan(phases)])
                            for code in measured])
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
    for index in np.flatnonzero((codes == 0) & ~np.isnan(phases)):
        settled = clock_edges[(clock_edges >= settled_from[index]) & (clock_edges < ends[index] - GUARD)]
        for edge in settled:
            output_edge = latest_before(output_edges, edge)
            receiver_edge = latest_before(receiver_edges, output_edge) if output_edge is not None else None
            reference_edge = latest_before(reference_edges, receiver_edge) if receiver_edge is not None else None
            if reference_edge is not None:
                delays.append(edge - reference_edge)
    if not delays:
        raise MeasureError("no settled clk edge at code 0, so the clock path delay is unknown")
    if not highs or not pairs:
        raise MeasureError("no settled clk cycle has both edges and a clkb edge")
    if np.all(np.isnan(swings)):
        raise MeasureError("no step holds a whole settled cycle, so the swing is unknown")

    lost, extra = count_edges(clock_edges, starts[1] - 2 * PERIOD, time[-1])
    return {
        "codes": measured,
        "phase": table_phase,
        "relative": relative,
        "inl": inl,
        "figures": {
            "codes": distinct,
            "reversals": int(np.sum(steps < 0)),
            "inl_deg": float(np.max(np.abs(inl))),
            "max_step_deg": float(np.max(np.abs(steps))),
            "dnl_deg": float(np.max(np.abs(table_steps - NOMINAL_STEP))),
            "lost_edges": lost,
            "extra_edges": extra,
            "delay_ps": 1e12 * float(np.mean(delays)),
            "duty_ps": 1e12 * float(np.max(np.abs(np.array(highs) - PERIOD / 2))),
            "pair_ps": 1e12 * float(np.max(np.abs(np.array(pairs) - PERIOD / 2))),
            "swing_mv": 1e3 * float(np.nanmin(swings)),
            "rise_ps": 1e12 * rise_time(time, receiver, time[0] + STARTUP),
        },
    }


def main():
    table = read_table(os.path.join(run_folder(), "pi.txt"), COLUMNS)
    report(analyse(table)["figures"])


if __name__ == "__main__":
    main_guard(main)
