from dataclasses import dataclass

import numpy as np

from measure.lane_measures import CLOCK_PERIOD
from measure.pattern import FIRST_BIT, UNIT_INTERVAL
from measure.waveform import MeasureError, crossings

WORD_BITS = 16
WORD_PERIOD = WORD_BITS * UNIT_INTERVAL

# clk1g edges of one run that lie further than this from a word apart mean a divider slipped
LARGEST_SPREAD = 5e-12


@dataclass
class LaneTiming:
    first_bit: int
    release: float
    first_edge: float
    stop: float


def clk1g_delay(times, clk1g, release, level, words=4):
    # the first clk1g rising edge after the reset's release, less the release, with the edges
    # that follow it a word apart
    times = np.asarray(times, dtype=float)
    clk1g = np.asarray(clk1g, dtype=float)
    if times.ndim != 1 or times.shape != clk1g.shape or len(times) < 2:
        raise MeasureError("clk1g is empty or its columns differ in length")
    if not np.all(np.isfinite(clk1g)) or np.any(np.diff(times) <= 0):
        raise MeasureError("clk1g holds a value that is not finite, or its times do not rise")
    edges = crossings(times, clk1g, level, rising=True)
    edges = edges[edges > release][:words]
    if len(edges) < words:
        raise MeasureError(f"clk1g rose {len(edges)} times after the release, {words} are needed")
    slips = edges - edges[0] - np.arange(words) * WORD_PERIOD
    if np.ptp(slips) > LARGEST_SPREAD:
        raise MeasureError(f"the clk1g edges after the release lie {np.ptp(slips) * 1e12:.1f} ps from a word apart")
    return float(edges[0] - release)


def first_clk0_bit(phase, centre, first_bit=FIRST_BIT):
    # Each bit is sampled at the clk0 or clk180 crossing nearest its eye centre, and every word
    # starts with a clk0 bit. The first such bit from the first one sent, and its crossing.
    half = CLOCK_PERIOD / 2
    for bit in range(2):
        count = int(np.round((first_bit + centre + bit * UNIT_INTERVAL - phase) / half))
        if count % 2 == 0:
            return bit, phase + count * half
    raise MeasureError("neither of the first two bits lies nearest a clk0 crossing")


def lane_timing(phase, centre, crossing_to_edge, delay, words, first_bit=FIRST_BIT):
    # The demux run reads whole words only from the second clk1g edge after the release, so the
    # release comes a word and the first edge's delay before the edge that reads the first word.
    # That edge comes crossing_to_edge after the crossing of the word's last bit, and the run ends
    # half a clock period after the edge of the last compared word.
    if not 0 < delay < 2 * WORD_PERIOD:
        raise MeasureError(f"the first clk1g edge comes {delay * 1e12:.1f} ps after the release, not within two words")
    if not 0 < crossing_to_edge < 4 * WORD_PERIOD:
        raise MeasureError(f"the last bit's crossing to its clk1g edge is {crossing_to_edge * 1e12:.0f} ps, "
                           "not within one to four words")
    bit, crossing = first_clk0_bit(phase, centre, first_bit)
    first_edge = crossing + (WORD_BITS - 1) * UNIT_INTERVAL + crossing_to_edge
    release = first_edge - delay - WORD_PERIOD

    # the release falls a quarter period after a clk0 crossing, as in the demux run
    count = np.round((release - phase) / CLOCK_PERIOD - 0.25)
    snapped = phase + (count + 0.25) * CLOCK_PERIOD
    if abs(snapped - release) > CLOCK_PERIOD / 4:
        raise MeasureError(f"the release at {release * 1e9:.4f} ns lies {(release - snapped) * 1e12:.1f} ps from a "
                           "quarter period after a clk0 crossing: the demux run's delay and latency disagree")
    stop = first_edge + (words - 1) * WORD_PERIOD + CLOCK_PERIOD / 2
    return LaneTiming(first_bit=bit, release=float(snapped), first_edge=float(first_edge), stop=float(stop))
