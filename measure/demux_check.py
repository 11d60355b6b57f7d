import os

import numpy as np

from measure.pattern import UNIT_INTERVAL, prbs7
from measure.waveform import MeasureError, crossings, main_guard, read_table, report, run_folder

CLOCK_PERIOD = 2 * UNIT_INTERVAL
FIRST_EDGE = 300e-12
CYCLES = 152

DATA_SEED = 0x7F
ERROR_SEED = 0x35
MONITOR_SEED = 0x5A

WORD_BITS = 16
MONITOR_BITS = 8
SETTLE_WORDS = 1
MINIMUM_WORDS = 16

DATA_COLUMNS = [f"data{index}" for index in range(WORD_BITS)]
ERROR_COLUMNS = [f"err{index}" for index in range(WORD_BITS)]
MONITOR_COLUMNS = [f"mon{index}" for index in range(MONITOR_BITS)]


def sent_streams(cycles=CYCLES):
    return {
        "data": prbs7(2 * cycles, seed=DATA_SEED),
        "error": prbs7(2 * cycles, seed=ERROR_SEED),
        "monitor": prbs7(cycles, seed=MONITOR_SEED),
    }


def sample_bus(time, bus, instants, level):
    values = np.array([np.interp(instants, time, line) for line in bus])
    return (values > level).astype(np.int8).T


def words_to_stream(words):
    # column 0 of each word is its earliest bit
    return np.asarray(words, dtype=np.int8).reshape(-1)


def align_words(received, sent, step=1):
    received = np.asarray(received, dtype=np.int8)
    sent = np.asarray(sent, dtype=np.int8)
    last = len(sent) - len(received)
    if last < 0:
        raise MeasureError(f"{len(received)} bits received, more than the {len(sent)} sent")
    best_offset, best_errors = None, None
    for offset in range(0, last + 1, step):
        errors = int(np.count_nonzero(sent[offset:offset + len(received)] != received))
        if best_errors is None or errors < best_errors:
            best_offset, best_errors = offset, errors
    return best_offset, best_errors


def bit_starts(time, signal, level, first_edge, period):
    # the stream changes once a period at a fixed delay after its clock edge
    changes = np.concatenate([crossings(time, signal, level, True), crossings(time, signal, level, False)])
    if len(changes) < 2:
        raise MeasureError("the even data input never changes, so its bit timing is unknown")
    delay = float(np.median(np.mod(changes - first_edge, period)))
    return lambda index: first_edge + index * period + delay


def check(table):
    time = table["time"]
    vdd = float(np.median(table["vdd_demux"]))
    level = vdd / 2
    releases = crossings(time, table["rst"], level, rising=False)
    if len(releases) == 0:
        raise MeasureError("rst is never released")
    edges = crossings(time, table["clk1g"], level, rising=True)
    edges = edges[edges > releases[-1]]
    if len(edges) == 0:
        raise MeasureError("clk1g never rises after reset, so the dividers did not start")
    running = time >= edges[0]

    # the first word after reset holds samples taken while the tree was stopped
    edges = edges[SETTLE_WORDS:]
    if len(edges) < MINIMUM_WORDS:
        raise MeasureError(f"{len(edges)} words after reset, fewer than the {MINIMUM_WORDS} needed")

    data = sample_bus(time, [table[name] for name in DATA_COLUMNS], edges, level)
    error = sample_bus(time, [table[name] for name in ERROR_COLUMNS], edges, level)
    monitor = sample_bus(time, [table[name] for name in MONITOR_COLUMNS], edges, level)
    sent = sent_streams()

    # data0 must be an even bit, and the error stream shares the data's alignment
    offset, data_errors = align_words(words_to_stream(data), sent["data"], step=2)
    error_stream = words_to_stream(error)
    error_errors = int(np.count_nonzero(sent["error"][offset:offset + len(error_stream)] != error_stream))
    _, monitor_errors = align_words(words_to_stream(monitor), sent["monitor"])

    start_of = bit_starts(time, table["de"], level, FIRST_EDGE, CLOCK_PERIOD)
    first_bits = (offset + WORD_BITS * np.arange(len(edges))) // 2
    latency = float(np.mean(edges - start_of(first_bits))) / UNIT_INTERVAL

    supply = -table["vdd_demux"][running] * table["i(vdemux)"][running]
    power = float(np.trapezoid(supply, time[running])) / (time[running][-1] - time[running][0])
    return {
        "errors": data_errors + error_errors,
        "mon_errors": monitor_errors,
        "words": len(edges),
        "latency_ui": latency,
        "power_mw": power * 1e3,
    }


def main():
    columns = ["clk1g", "de", "rst", "vdd_demux", "i(vdemux)"] + DATA_COLUMNS + ERROR_COLUMNS + MONITOR_COLUMNS
    table = read_table(os.path.join(run_folder(), "demux.txt"), columns)
    report(check(table))


if __name__ == "__main__":
    main_guard(main)
