from dataclasses import dataclass

import numpy as np

from measure.aperture import sampled_values
from measure.pattern import FIRST_BIT, PRBS7_PERIOD, UNIT_INTERVAL
from measure.waveform import MeasureError

CLOCK_PERIOD = 2 * UNIT_INTERVAL
BIT_RATE = 1 / UNIT_INTERVAL
PI_CODES = 64
FEWEST_EYE_BITS = 64


@dataclass
class Eye:
    centre: float
    width: float
    height: float
    mean_one: float
    mean_zero: float


def _finite(name, *arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasureError(f"{name}: the waveform is empty or holds a value that is not finite")


def eye_opening(times, differential, sent, delays, first=8, first_bit=FIRST_BIT, unit_interval=UNIT_INTERVAL):
    # inner eye height at each delay from the bit's start at the transmitter
    times = np.asarray(times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    sent = np.asarray(sent, dtype=np.int8)
    delays = np.asarray(delays, dtype=float)
    _finite("eye", times, differential)
    last = int(np.floor((times[-1] - first_bit - delays.max()) / unit_interval))
    count = min(last, len(sent)) - first
    if count < FEWEST_EYE_BITS:
        raise MeasureError(f"the run holds only {max(count, 0)} whole bits at the longest delay, too few for an eye")
    bits = sent[first:first + count].astype(bool)
    if bits.all() or not bits.any():
        raise MeasureError("the bits sent are all equal, so there is no eye")
    instants = first_bit + (first + np.arange(count))[None, :] * unit_interval + delays[:, None]
    values = np.interp(instants, times, differential)
    lowest_one = np.where(bits, values, np.inf).min(axis=1)
    highest_zero = np.where(bits, -np.inf, values).max(axis=1)
    return lowest_one - highest_zero, values, bits


def eye_centre(times, differential, sent, longest=2e-9, step=0.25e-12, first=8,
               first_bit=FIRST_BIT, unit_interval=UNIT_INTERVAL):
    delays = np.arange(0.0, longest + step / 2, step)
    heights, values, bits = eye_opening(times, differential, sent, delays, first, first_bit, unit_interval)
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        raise MeasureError(f"the eye is closed at every delay up to {longest * 1e12:g} ps "
                           f"(best inner height {heights[best] * 1e3:.1f} mV)")

    # centre of the open span around the highest point
    low = best
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = best
    while high < len(delays) - 1 and heights[high + 1] > 0:
        high += 1
    if low == 0 or high == len(delays) - 1:
        raise MeasureError("the open eye reaches the end of the delays searched, so its centre is unknown")
    centre = (delays[low] + delays[high]) / 2
    middle = int(round(centre / step))
    return Eye(centre=centre, width=delays[high] - delays[low], height=heights[middle],
               mean_one=values[middle][bits].mean(), mean_zero=values[middle][~bits].mean())


def level_of_ones(times, differential, sent, delay, first=8, first_bit=FIRST_BIT, unit_interval=UNIT_INTERVAL):
    _, values, bits = eye_opening(times, differential, sent, [delay], first, first_bit, unit_interval)
    return values[0][bits].mean()


def wrap(time, period=CLOCK_PERIOD):
    # into (-period/2, period/2]
    return period / 2 - np.mod(period / 2 - np.asarray(time, dtype=float), period)


def edge_phase(edges, period=CLOCK_PERIOD):
    # mean of edge times modulo the period, as a circular mean so edges either side of 0 agree
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("the clock has no edge to measure")
    angle = 2 * np.pi * edges / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return np.mod(mean, 2 * np.pi) * period / (2 * np.pi)


def nearest_code(phases, target, period=CLOCK_PERIOD):
    # phases maps a code to the time of its clock edge modulo the period
    if not phases:
        raise MeasureError("the phase table is empty")
    codes = sorted(phases)
    misses = [abs(float(wrap(phases[code] - target, period))) for code in codes]
    if not all(np.isfinite(misses)):
        raise MeasureError("the phase table holds a value that is not finite")
    best = int(np.argmin(misses))
    return codes[best], float(wrap(phases[codes[best]] - target, period))


def energy_pj(times, current, vdd, start, stop, bit_rate=BIT_RATE):
    # current is the supply source's branch current, negative while it delivers power
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("supply current", times, current)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the energy window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    drawn = -np.interp(grid, times, current)
    power = vdd * np.trapezoid(drawn, grid) / (stop - start)
    return power / bit_rate * 1e12


def window_mean(times, signal, start, stop):
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    return np.trapezoid(np.interp(grid, times, signal), grid) / (stop - start)


def baseline_mv(times, differential, start, period=PRBS7_PERIOD * UNIT_INTERVAL):
    # first whole PRBS period from start against the last whole one in the run
    times = np.asarray(times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    _finite("baseline", times, differential)
    periods = int(np.floor((times[-1] - start) / period))
    if start < times[0] or periods < 2:
        raise MeasureError(f"the run holds {max(periods, 0)} whole PRBS periods after {start * 1e9:g} ns, two are needed")
    first = window_mean(times, differential, start, start + period)
    last = window_mean(times, differential, start + (periods - 1) * period, start + periods * period)
    return abs(last - first) * 1e3


def bits_of_edges(edges, centre, first_bit=FIRST_BIT, unit_interval=UNIT_INTERVAL):
    # index of the bit whose eye centre is nearest each sampling instant
    return np.round((np.asarray(edges) - first_bit - centre) / unit_interval).astype(int)


@dataclass
class WordCheck:
    compared: int
    mismatches: int
    skipped: int


def predict_samples(times, differential, edges, threshold, guard, rising=0.0, falling=0.0):
    # the input read at each clock crossing plus the slicer's sampling instant for its direction
    times = np.asarray(times, dtype=float)
    differential = np.asarray(differential, dtype=float)
    _finite("slicer input", times, differential)
    values = sampled_values(times, differential, edges, rising, falling)
    return (values > threshold).astype(np.int8), np.abs(values - threshold) >= guard


def compare_stream(stream, positions, predicted, usable):
    # positions are indices into stream of each prediction, or -1 where none exists
    stream = np.asarray(stream, dtype=np.int8)
    positions = np.asarray(positions, dtype=int)
    inside = (positions >= 0) & (positions < len(stream))
    chosen = inside & np.asarray(usable, dtype=bool)
    mismatches = int(np.count_nonzero(stream[positions[chosen]] != np.asarray(predicted)[chosen]))
    return WordCheck(int(chosen.sum()), mismatches, int((inside & ~chosen).sum()))


def error_positions(edges, centre, offset, first_word, words, width=16, **timing):
    # position in the compared error stream of the bit each edge sampled
    position = bits_of_edges(edges, centre, **timing) - offset - first_word * width
    return np.where((position >= 0) & (position < words * width), position, -1)


def monitor_positions(monitor_edges, even_edges, even_positions, samples_per_word=8, width=16):
    # Each monitor sample pairs with a word's bit pair (2m, 2m + 1), whose first bit came from
    # clk0, and is taken as the clkm edge nearest that clk0 edge.
    monitor_edges = np.asarray(monitor_edges, dtype=float)
    even_edges = np.asarray(even_edges, dtype=float)
    even_positions = np.asarray(even_positions, dtype=int)
    ratio = width // samples_per_word
    positions = np.full(len(monitor_edges), -1)
    if len(monitor_edges) == 0:
        return positions
    for edge, position in zip(even_edges, even_positions):
        if position < 0 or position % ratio:
            continue
        nearest = int(np.argmin(np.abs(monitor_edges - edge)))
        if abs(monitor_edges[nearest] - edge) <= CLOCK_PERIOD / 2:
            positions[nearest] = position // ratio
    return positions


def clock_offset(edges, reference, period=CLOCK_PERIOD):
    # median time from each reference edge to the nearest edge of the other clock
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(edges) == 0 or len(reference) == 0:
        raise MeasureError("a clock has no edge, so the offset between the clocks is unknown")
    _finite("clock edges", edges, reference)
    nearest = edges[np.argmin(np.abs(edges[None, :] - reference[:, None]), axis=1)]
    offsets = nearest - reference
    offsets = offsets[np.abs(offsets) <= period / 2]
    if len(offsets) == 0:
        raise MeasureError("no edge of the other clock lies within half a period of a reference edge")
    return float(np.median(offsets))


def spacing_error(second, first, period=CLOCK_PERIOD):
    # median of each first edge to the next second edge, less half a period
    second = np.sort(np.asarray(second, dtype=float))
    first = np.asarray(first, dtype=float)
    if len(second) == 0 or len(first) == 0:
        raise MeasureError("a clock has no edge, so the spacing of the clocks is unknown")
    _finite("clock edges", second, first)
    index = np.searchsorted(second, first, side="right")
    inside = index < len(second)
    spans = second[index[inside]] - first[inside]
    spans = spans[spans < period]
    if len(spans) == 0:
        raise MeasureError("no edge of the second clock follows an edge of the first within a period")
    return float(np.median(spans) - period / 2)


def settled_level(times, signal, start, stop, tolerance):
    # mean over the window, refused if the first and last tenth differ by more than the tolerance
    times = np.asarray(times, dtype=float)
    signal = np.asarray(signal, dtype=float)
    _finite("DAC output", times, signal)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns lies outside the run")
    tenth = (stop - start) / 10
    moved = window_mean(times, signal, stop - tenth, stop) - window_mean(times, signal, start, start + tenth)
    if abs(moved) > tolerance:
        raise MeasureError(f"the DAC output moved {moved * 1e3:.2f} mV across the compared words, more than "
                           f"{tolerance * 1e3:.2f} mV, so it had not settled")
    return window_mean(times, signal, start, stop)
