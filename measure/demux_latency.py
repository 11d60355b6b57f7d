import numpy as np

from measure.demux_check import align_words, sample_bus, words_to_stream
from measure.waveform import MeasureError, crossings

WORD_BITS = 16
SETTLE_WORDS = 1
FEWEST_WORDS = 2

# Every word passes the same latches. The clk1g edges of a run at tt moved by up to 2.2 ps with
# the data, so a wider spread means words were misread.
LARGEST_SPREAD = 5e-12


def sampling_crossings(placed, edges, period):
    # Each bit is placed on a slicer output some time after its clock's crossing, and the last
    # crossing before it is the instant at which the slicer sampled it.
    placed = np.asarray(placed, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, placed) - 1
    if len(edges) == 0 or np.any(index < 0):
        raise MeasureError("a bit is placed before its clock's first crossing")
    found = edges[index]
    late = placed - found
    if np.any(late >= period / 2):
        worst = int(np.argmax(late))
        raise MeasureError(f"the bit placed at {placed[worst] * 1e9:.4f} ns comes {late[worst] * 1e12:.1f} ps after "
                           "its clock's last crossing, more than half a period: the clock stopped")
    return found


def word_latency(time, clk1g, data, error, monitor, level, release, sent, instants):
    # last data bit of each word, sampled at instants[bit], to the clk1g rising edge that reads it
    edges = crossings(time, clk1g, level, rising=True)
    edges = edges[edges > release][SETTLE_WORDS:]
    if len(edges) < FEWEST_WORDS:
        raise MeasureError(f"clk1g rose {len(edges)} times after the reset and its first word, "
                           f"fewer than the {FEWEST_WORDS} words needed")
    words = sample_bus(time, data, edges, level)
    offset, errors = align_words(words_to_stream(words), sent["data"], step=2)
    if errors:
        raise MeasureError(f"the data words differ from the bits sent in {errors} bits at their best alignment")
    error_stream = words_to_stream(sample_bus(time, error, edges, level))
    wrong = int(np.count_nonzero(sent["error"][offset:offset + len(error_stream)] != error_stream))
    if wrong:
        raise MeasureError(f"the error words differ from the bits sent in {wrong} bits at the data words' alignment")
    monitor_stream = words_to_stream(sample_bus(time, monitor, edges, level))
    _, wrong = align_words(monitor_stream, sent["monitor"])
    if wrong:
        raise MeasureError(f"the monitor words differ from the bits sent in {wrong} bits at their best alignment")

    last = offset + WORD_BITS * np.arange(len(edges)) + WORD_BITS - 1
    if last[-1] >= len(instants):
        raise MeasureError(f"the last word reads bit {last[-1]}, beyond the {len(instants)} bits placed")
    latencies = edges - np.asarray(instants, dtype=float)[last]
    if np.ptp(latencies) > LARGEST_SPREAD:
        raise MeasureError(f"the words' latencies spread over {np.ptp(latencies) * 1e12:.1f} ps")
    return float(np.mean(latencies)), len(edges)
