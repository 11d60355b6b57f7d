import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

from measure.demux_check import sample_bus
from measure.pattern import FIRST_BIT, PRBS7_PERIOD, UNIT_INTERVAL, prbs7
from measure.waveform import MeasureError, crossings, main_guard, read_table, report, run_folder

WORD_BITS = 16
MINIMUM_BITS = 2 * PRBS7_PERIOD
SENT_BITS = 520


@dataclass
class Alignment:
    offset: int
    first_word: int
    words: int
    bits: int
    errors: int


def align_words(words, word_times, sent, first_bit=FIRST_BIT, unit_interval=UNIT_INTERVAL):
    words = np.asarray(words, dtype=np.int8)
    word_times = np.asarray(word_times, dtype=float)
    sent = np.asarray(sent, dtype=np.int8)
    if words.ndim != 2 or len(words) == 0:
        raise MeasureError("there are no words to compare")
    if len(word_times) != len(words):
        raise MeasureError(f"{len(words)} words but {len(word_times)} word times")
    width = words.shape[1]

    # A word must be captured after the last of its bits left the transmitter, and less than
    # one PRBS period later, so only one offset of each PRBS-7 phase is tried.
    latest = int(np.ceil((word_times[0] - first_bit) / unit_interval - (width - 1))) - 1
    best = None
    for offset in range(latest - PRBS7_PERIOD + 1, latest + 1):
        found = _compare(words, sent, offset)
        if found.words and (best is None or _rank(found) < _rank(best)):
            best = found
    if best is None:
        raise MeasureError("no word lies within the bits that were sent")
    return best


def _rank(found):
    return found.errors / found.bits, -found.bits


def _compare(words, sent, offset):
    width = words.shape[1]
    starts = np.arange(len(words)) * width + offset
    inside = (starts >= 0) & (starts + width <= len(sent))
    if not inside.any():
        return Alignment(offset, 0, 0, 0, 0)
    chosen = np.flatnonzero(inside)
    expected = np.stack([sent[start:start + width] for start in starts[chosen]])
    errors = int(np.count_nonzero(expected != words[chosen]))
    return Alignment(offset, int(chosen[0]), len(chosen), len(chosen) * width, errors)


def check(words, word_times, sent, minimum_bits=MINIMUM_BITS, **timing):
    found = align_words(words, word_times, sent, **timing)
    if found.bits < minimum_bits:
        raise MeasureError(f"only {found.bits} bits could be compared, {minimum_bits} are needed")
    return found


def read_words(path, start, level, names=None, clock="v(clk1g)"):
    names = names or [f"v(data{index})" for index in range(WORD_BITS)]
    table = read_table(path, ["time", clock] + names)
    times = table["time"]
    edges = crossings(times, table[clock], level)
    edges = edges[edges >= start]
    if len(edges) == 0:
        raise MeasureError(f"{clock} never rises after {start * 1e9:g} ns in {path}")
    return edges, sample_bus(times, [table[name] for name in names], edges, level)


def main():
    parser = argparse.ArgumentParser(description="compare the demux words with the PRBS-7 that was sent")
    parser.add_argument("waveforms", nargs="?", help="wrdata file with time, v(clk1g) and v(data0..15)")
    parser.add_argument("--start", type=float, default=0.0, help="first clk1g edge to use, in ns")
    arguments = parser.parse_args()
    path = arguments.waveforms or os.path.join(run_folder(), "lane.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    word_times, words = read_words(path, arguments.start * 1e-9, vdd / 2)
    found = check(words, word_times, prbs7(SENT_BITS))
    print(f"offset {found.offset} bits, first word {found.first_word}", file=sys.stderr)
    report({"bits": found.bits, "errors": found.errors})


if __name__ == "__main__":
    main_guard(main)
