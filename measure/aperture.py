from dataclasses import dataclass

import numpy as np

from measure.pattern import UNIT_INTERVAL
from measure.waveform import MeasureError, crossings

CLOCK_PERIOD = 2 * UNIT_INTERVAL

# a decision is read this far into its clock cycle, after the set-reset latch has taken it
READ_AT = 0.8

# fewest edges of each direction that a sweep must hold
FEWEST_EDGES = 4

# a clock or an output that swings less holds no decision
SMALLEST_SWING = 0.1


@dataclass
class Aperture:
    rising: float
    falling: float
    rising_bracket: float
    falling_bracket: float

    @property
    def mean(self):
        return (self.rising + self.falling) / 2


def _threshold_crossing(times, differential, threshold, start, stop, rising):
    inside = (times >= start) & (times <= stop)
    found = crossings(times[inside], differential[inside], threshold, rising=rising)
    if len(found) == 0:
        return None
    # Kickback at the clock edge can cross the threshold again near the flip, so the edge is
    # taken at its first crossing, which the input makes before its slicer fires.
    return found[0]


def _flip(early, late, name):
    # early holds the crossing times of the edges decided as if the input had already moved
    if len(early) == 0 or len(late) == 0:
        raise MeasureError(f"every {name} edge was decided alike, so the sweep does not bracket the sampling instant")
    if early.max() >= late.min():
        raise MeasureError(f"the {name} decisions flip more than once across the sweep (an edge crossing "
                           f"{early.max() * 1e12:.2f} ps after the clock was decided as moved, one at "
                           f"{late.min() * 1e12:.2f} ps as not)")
    return (early.max() + late.min()) / 2, late.min() - early.max()


def sampling_instants(times, differential, clock, output, threshold, resolution, period=CLOCK_PERIOD):
    # The input crosses the threshold once a clock cycle, rising and falling in turn, and each
    # edge arrives a little later against the clock's mid-level crossing than the one before. A
    # slicer decides a rising edge high while it crosses before the sampling instant, and a
    # falling one low, so the instant lies between the last edge decided as moved and the first
    # decided as not.
    times = np.asarray(times, dtype=float)
    arrays = [np.asarray(array, dtype=float) for array in (differential, clock, output)]
    if len(times) < 2 or any(array.shape != times.shape for array in arrays):
        raise MeasureError("the aperture run's columns are empty or differ in length")
    if not (np.isfinite(times).all() and all(np.isfinite(array).all() for array in arrays)):
        raise MeasureError("the aperture run holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the aperture run's times do not rise")
    differential, clock, output = arrays

    # clock crossings and decisions at mid-level, as the phase table takes the clock's
    levels = {}
    for name, signal in (("clock", clock), ("output", output)):
        if signal.max() - signal.min() < SMALLEST_SWING:
            raise MeasureError(f"the slicer's {name} never swings, so the aperture run holds no decision")
        levels[name] = (signal.max() + signal.min()) / 2

    edges = {True: ([], []), False: ([], [])}
    for edge in crossings(times, clock, levels["clock"]):
        start, stop = edge - period / 2, edge + period / 2
        if start < times[0] or edge + READ_AT * period > times[-1]:
            continue
        before, after = np.interp([start, stop], times, differential) - threshold
        if before * after >= 0:
            continue
        rising = after > 0
        crossing = _threshold_crossing(times, differential, threshold, start, stop, rising)
        if crossing is None:
            continue
        high = np.interp(edge + READ_AT * period, times, output) > levels["output"]
        moved = high == rising
        edges[rising][0 if moved else 1].append(crossing - edge)

    for rising, name in ((True, "rising"), (False, "falling")):
        count = len(edges[rising][0]) + len(edges[rising][1])
        if count < FEWEST_EDGES:
            raise MeasureError(f"the aperture run holds {count} {name} edges through the threshold, "
                               f"{FEWEST_EDGES} are needed")
    rising, rising_bracket = _flip(np.array(edges[True][0]), np.array(edges[True][1]), "rising")
    falling, falling_bracket = _flip(np.array(edges[False][0]), np.array(edges[False][1]), "falling")
    for bracket, name in ((rising_bracket, "rising"), (falling_bracket, "falling")):
        if bracket > resolution:
            raise MeasureError(f"the {name} edges either side of the flip lie {bracket * 1e12:.2f} ps apart, more "
                               f"than the sweep's {resolution * 1e12:.2f} ps")
    return Aperture(rising=rising, falling=falling, rising_bracket=rising_bracket, falling_bracket=falling_bracket)


def sampled_values(times, differential, edges, rising, falling):
    # A slicer takes a rising input at its rising instant and a falling one at its falling instant.
    # The input rises where it is higher at the later of the two instants than at the earlier.
    edges = np.asarray(edges, dtype=float)
    at_rising = np.interp(edges + rising, times, differential)
    if rising == falling:
        return at_rising
    at_falling = np.interp(edges + falling, times, differential)
    return np.where((at_rising - at_falling) * (rising - falling) > 0, at_rising, at_falling)
