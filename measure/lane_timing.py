from dataclasses import dataclass

import numpy as np

from measure.lane_measures import CLOCK_PERIOD
from measure.pattern import FIRST_BIT, UNIT_INTERVAL
from measure.waveform import MeasureError, crossings

WORD_BITS = 16
WORD_PERIOD = WORD_BITS * UNIT_INTERVAL

# clk1g edges of one run that lie further apart than this, modulo a word, mean a divider slipped
LARGEST_SPREAD = 5e-12

# The demux run shows a whole word at the second clk1g edge after the release, and the lane's
# check takes words only from one word after the release, so the first compared word's edge
# comes at least this long after the release.
FIRST_EDGE_AFTER_RELEASE = WORD_PERIOD + CLOCK_PERIOD / 2


@dataclass
class LaneTiming:
    first_bit: int
    release: float
    first_edge: float
    stop: float


def clk1g_delay(times, clk1g, release, level, words=4):
    # the clk1g rising edges after the reset's release, each less the release, modulo a word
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
    delays = np.mod(edges - release, WORD_PERIOD)
    # an edge near a whole word from the release may fall on either side of it
    delays = np.where(delays - delays[0] > WORD_PERIOD / 2, delays - WORD_PERIOD, delays)
    delays = np.where(delays[0] - delays > WORD_PERIOD / 2, delays + WORD_PERIOD, delays)
    if np.ptp(delays) > LARGEST_SPREAD:
        raise MeasureError(f"the clk1g edges after the release spread over {np.ptp(delays) * 1e12:.1f} ps "
                           "modulo a word")
    return float(np.mod(np.mean(delays), WORD_PERIOD))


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
    # The release puts a clk1g edge crossing_to_edge after the clk180 crossing of the first clk0
    # bit's word's last bit, and the run ends half a clock period after the edge of the last
    # compared word.
    if not 0 <= delay < WORD_PERIOD:
        raise MeasureError(f"the clk1g delay after the release is {delay * 1e12:.1f} ps, not within a word")
    if not 0 < crossing_to_edge < 4 * WORD_PERIOD:
        raise MeasureError(f"the last bit's crossing to its clk1g edge is {crossing_to_edge * 1e12:.0f} ps, "
                           "not within one to four words")
    bit, crossing = first_clk0_bit(phase, centre, first_bit)
    first_edge = crossing + (WORD_BITS - 1) * UNIT_INTERVAL + crossing_to_edge
    release = first_edge - delay - WORD_PERIOD
    if first_edge - release < FIRST_EDGE_AFTER_RELEASE:
        release -= WORD_PERIOD

    # the release falls a quarter period after a clk0 crossing, as in the demux run
    count = np.round((release - phase) / CLOCK_PERIOD - 0.25)
    snapped = phase + (count + 0.25) * CLOCK_PERIOD
    if abs(snapped - release) > CLOCK_PERIOD / 4:
        raise MeasureError(f"the release at {release * 1e9:.4f} ns lies {(release - snapped) * 1e12:.1f} ps from a "
                           "quarter period after a clk0 crossing: the demux run's delay and latency disagree")
    stop = first_edge + (words - 1) * WORD_PERIOD + CLOCK_PERIOD / 2
    return LaneTiming(first_bit=bit, release=float(snapped), first_edge=float(first_edge), stop=float(stop))
