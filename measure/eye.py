import os
import sys

import numpy as np
from scipy.signal import correlate

from measure.pattern import FIRST_BIT, PRBS7_PERIOD, UNIT_INTERVAL, prbs7
from measure.waveform import MeasureError, main_guard, read_table, report, run_folder

WAVEFORM_FILE = "eye.txt"
WAVEFORM_VECTOR = "ctle_out"

# the bench transmitter (benches/tx_prbs7.inc) holds its last level after this many bits
SENT_BITS = 520

SETTLING_PERIODS = 1
FOLDED_PERIODS = 2
STEPS_PER_UI = 128
DECISION_LEVEL = 0.023
LEAST_CORRELATION = 0.3


def uniform_waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise MeasureError("the waveform is not two columns of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("the waveform holds a value that is not finite")
    order = np.argsort(time, kind="stable")
    time = time[order]
    voltage = voltage[order]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    voltage = voltage[keep]
    step = UNIT_INTERVAL / STEPS_PER_UI
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 2:
        raise MeasureError("the waveform spans no time")
    return grid, np.interp(grid, time, voltage)


def find_delay(grid, voltage, bits):
    # The sent bits as an ideal NRZ wave are slid over the output. PRBS-7 repeats every
    # 127 bits, so only delays within one period are searched.
    step = grid[1] - grid[0]
    bit_index = np.floor((grid - FIRST_BIT) / UNIT_INTERVAL).astype(int)
    inside = (bit_index >= 0) & (bit_index < len(bits))
    sent = np.zeros_like(voltage)
    sent[inside] = 2.0 * bits[bit_index[inside]] - 1.0
    signal = voltage - np.mean(voltage)
    if np.std(signal) == 0:
        raise MeasureError("the waveform is flat")
    lags = np.arange(-(len(sent) - 1), len(signal))
    correlation = correlate(signal, sent, mode="full", method="fft")
    search = (lags >= 0) & (lags * step < PRBS7_PERIOD * UNIT_INTERVAL)
    lags = lags[search]
    correlation = correlation[search]
    best = int(np.argmax(np.abs(correlation)))
    lag = int(lags[best])

    overlap = min(len(signal) - lag, len(sent))
    norm = np.linalg.norm(signal[lag:lag + overlap]) * np.linalg.norm(sent[:overlap])
    coefficient = correlation[best] / norm if norm > 0 else 0.0
    if coefficient < 0:
        raise MeasureError(f"the output is inverted: it follows the sent bits with correlation {coefficient:.2f}")
    if coefficient < LEAST_CORRELATION:
        raise MeasureError(f"the output does not follow the sent bits (correlation {coefficient:.2f})")
    return lag * step


def fold(grid, voltage, delay, first_bit, count):
    # bit k is sampled from half a UI before its slot to half a UI after it
    phases = np.arange(-STEPS_PER_UI // 2, 3 * STEPS_PER_UI // 2) * (UNIT_INTERVAL / STEPS_PER_UI)
    starts = FIRST_BIT + delay + (first_bit + np.arange(count)) * UNIT_INTERVAL
    times = starts[:, None] + phases[None, :]
    return phases, np.interp(times, grid, voltage)


def open_run(margin, centre):
    # length in steps of the open run through centre, with its ends interpolated
    if margin[centre] <= 0:
        return 0.0
    left = centre
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = centre
    while right < len(margin) - 1 and margin[right + 1] > 0:
        right += 1
    length = float(right - left)
    if left > 0:
        length += margin[left] / (margin[left] - margin[left - 1])
    if right < len(margin) - 1:
        length += margin[right] / (margin[right] - margin[right + 1])
    return min(length, STEPS_PER_UI)


def longest_run(margin, window):
    best = 0.0
    for centre in window:
        if margin[centre] > 0:
            best = max(best, open_run(margin, centre))
    return best


def eye_figures(time, voltage):
    grid, voltage = uniform_waveform(time, voltage)
    bits = prbs7(SENT_BITS)
    delay = find_delay(grid, voltage, bits)

    first = SETTLING_PERIODS * PRBS7_PERIOD
    complete = int(np.floor((grid[-1] - FIRST_BIT - delay) / UNIT_INTERVAL))
    last = min(complete, SENT_BITS) - 2
    count = last - first + 1
    needed = FOLDED_PERIODS * PRBS7_PERIOD
    if count < needed:
        raise MeasureError(
            f"the waveform holds {max(count, 0)} bits after {first} bits of settling, "
            f"{needed} are needed; lengthen the transient")

    phases, samples = fold(grid, voltage, delay, first, count)
    decided = bits[first:first + count].astype(bool)
    if decided.all() or not decided.any():
        raise MeasureError("the folded bits are all equal")
    ones = samples[decided].min(axis=0)
    zeros = samples[~decided].max(axis=0)
    opening = ones - zeros

    # best phase, the middle of the highest opening within the bit's own slot
    slot = np.arange(STEPS_PER_UI // 2, 3 * STEPS_PER_UI // 2)
    height = opening[slot].max()
    top = slot[opening[slot] >= height - 1e-6]
    centre = int(top[len(top) // 2])

    window = np.arange(centre - STEPS_PER_UI // 2, centre + STEPS_PER_UI // 2)
    width = longest_run(np.minimum(ones, -zeros), window)
    width_level = longest_run(np.minimum(ones - DECISION_LEVEL, -DECISION_LEVEL - zeros), window)

    # mean over the first full period after the data arrives against the last one
    period = PRBS7_PERIOD * UNIT_INTERVAL
    arrival = FIRST_BIT + delay
    end = FIRST_BIT + delay + min(complete, SENT_BITS) * UNIT_INTERVAL
    first_mean = np.mean(voltage[(grid >= arrival) & (grid < arrival + period)])
    last_mean = np.mean(voltage[(grid >= end - period) & (grid < end)])

    print(f"delay {delay * 1e12:.1f} ps, best phase {phases[centre] * 1e12:.1f} ps into the bit, "
          f"ones at least {ones[centre] * 1e3:.1f} mV, zeros at most {zeros[centre] * 1e3:.1f} mV, "
          f"mean one {samples[decided, centre].mean() * 1e3:.1f} mV", file=sys.stderr)
    return {
        "height_mv": height * 1e3,
        "width_ui": width / STEPS_PER_UI,
        "width_23mv_ui": width_level / STEPS_PER_UI,
        "bits": count,
        "baseline_mv": abs(last_mean - first_mean) * 1e3,
        "delay_ps": delay * 1e12,
    }


def read_waveform(folder):
    table = read_table(os.path.join(folder, WAVEFORM_FILE), ["time", WAVEFORM_VECTOR])
    return table["time"], table[WAVEFORM_VECTOR]


def main():
    figures = eye_figures(*read_waveform(run_folder()))
    report(figures)


if __name__ == "__main__":
    main_guard(main)
