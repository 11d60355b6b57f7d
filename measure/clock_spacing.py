import numpy as np

from measure.phase import circular_mean, crossings, wrap
from measure.waveform import MeasureError

PERIOD = 125e-12
COLUMNS = ["v(ckip)", "v(ckin)", "v(clk0)", "v(clk180)"]


def rising_edges(time, signal, level, start, stop):
    edges = crossings(time, signal, level, True, 0.1 * level)
    return edges[(edges >= start) & (edges < stop)]


def spacing_error(time, clk0, clk180, rail, start, stop):
    # mean of (clk180 rise - clk0 rise - half a period) over the window
    if rail <= 0:
        raise MeasureError("the supply reads zero")
    first = rising_edges(time, clk0, rail / 2, start, stop)
    second = rising_edges(time, clk180, rail / 2, start, stop + PERIOD)
    if len(first) < 1:
        raise MeasureError(f"clk0 has no rising edge between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    errors = []
    for edge in first:
        later = second[second > edge]
        if not len(later) or later[0] - edge >= PERIOD:
            raise MeasureError(f"clk180 does not rise within a period of the clk0 edge at {edge * 1e12:.1f} ps")
        errors.append(later[0] - edge - PERIOD / 2)
    return float(np.mean(errors))


def clock_phase(time, reference, clock, rail, start, stop):
    # phase in degrees of the clock's rising edges after the reference's rising zero crossings
    swing = np.max(np.abs(reference))
    if swing <= 0:
        raise MeasureError("the reference clock is flat")
    references = crossings(time, reference, 0.0, True, 0.1 * swing)
    edges = rising_edges(time, clock, rail / 2, start, stop)
    angles = []
    for edge in edges:
        earlier = references[references <= edge]
        if len(earlier):
            angles.append(360.0 * ((edge - earlier[-1]) % PERIOD) / PERIOD)
    if not angles:
        raise MeasureError(f"no clock edge with a reference edge before it between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    return circular_mean(angles)


def analyse_seed(table, windows, rail):
    # windows: (code, start, stop) in the order the codes were applied
    time = table["time"]
    reference = table["v(ckip)"] - table["v(ckin)"]
    spacings = {}
    phases = []
    for code, start, stop in windows:
        spacings[code] = spacing_error(time, table["v(clk0)"], table["v(clk180)"], rail, start, stop)
        phases.append(clock_phase(time, reference, table["v(clk0)"], rail, start, stop))
    steps = wrap(np.diff(phases))
    return spacings, [float(step) for step in steps]


def summarise(errors, steps):
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if errors.size < 2:
        raise MeasureError(f"{errors.size} spacing errors, at least two are needed for a sigma")
    if steps.size == 0:
        raise MeasureError("no interpolator step was measured")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(steps))):
        raise MeasureError("a spacing error or a step is not finite")
    sigma = errors.std(ddof=1)
    mean = errors.mean()
    return {
        "samples": int(errors.size),
        "spacing_sigma_ps": sigma * 1e12,
        "spacing_mean_ps": mean * 1e12,
        "spacing_worst_ps": np.abs(errors).max() * 1e12,
        "spacing_3sigma_ps": (abs(mean) + 3 * sigma) * 1e12,
        "max_step_deg": float(np.abs(steps).max()),
        "min_step_deg": float(steps.min()),
    }
