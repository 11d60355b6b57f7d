import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.demux_check import (
    CLOCK_PERIOD, DATA_COLUMNS, ERROR_COLUMNS, FIRST_EDGE, MONITOR_COLUMNS, SETTLE_WORDS,
    align_words, check, sent_streams, words_to_stream,
)
from measure.pattern import UNIT_INTERVAL
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 0.7
STEP = 5e-12
LATENCY = 40 * UNIT_INTERVAL
SLICER_DELAY = 30e-12


def words_from(stream, offset, count, width):
    return np.array([stream[offset + width * word:offset + width * (word + 1)] for word in range(count)])


def synthetic(words=17, data_offset=6, monitor_offset=5, change=None):
    count = words + SETTLE_WORDS
    sent = sent_streams()
    data = words_from(sent["data"], data_offset, count, 16)
    error = words_from(sent["error"], data_offset, count, 16)
    monitor = words_from(sent["monitor"], monitor_offset, count, 8)
    if change:
        data, error, monitor = change(data, error, monitor)

    # clk1g rises one latency after data0 of its word appears at de
    first_rise = FIRST_EDGE + data_offset // 2 * CLOCK_PERIOD + SLICER_DELAY + LATENCY
    time = np.arange(0, first_rise + count * 1e-9, STEP)
    word = np.floor((time - first_rise + 0.5e-9) / 1e-9).astype(int)
    valid = (word >= 0) & (word < count)
    table = {"time": time}
    running = np.mod(time - first_rise, 1e-9) < 0.5e-9
    table["clk1g"] = VDD * np.where(time < first_rise - 0.5e-9, True, running)
    for columns, values in ((DATA_COLUMNS, data), (ERROR_COLUMNS, error), (MONITOR_COLUMNS, monitor)):
        for index, name in enumerate(columns):
            table[name] = np.where(valid, VDD * values[np.clip(word, 0, count - 1), index], 0.0)
    even = sent["data"][0::2]
    bit = np.clip(np.floor((time - FIRST_EDGE - SLICER_DELAY) / CLOCK_PERIOD).astype(int), 0, len(even) - 1)
    table["de"] = VDD * even[bit]
    table["rst"] = VDD * (time < first_rise - 2e-9)
    table["vdd_demux"] = np.full_like(time, VDD)
    table["i(vdemux)"] = np.full_like(time, -2e-3)
    return table


def test_correct_stream():
    figures = check(synthetic())
    assert figures["errors"] == 0
    assert figures["mon_errors"] == 0
    assert figures["words"] == 17
    assert figures["latency_ui"] == pytest.approx(40, abs=0.2)
    assert figures["power_mw"] == pytest.approx(1.4, rel=0.01)


def test_bit_order_swapped_within_word():
    figures = check(synthetic(change=lambda data, error, monitor: (data[:, ::-1], error, monitor[:, ::-1])))
    assert figures["errors"] > 17 * 16 // 4
    assert figures["mon_errors"] > 17 * 8 // 4


def test_even_and_odd_swapped():
    def swap(data, error, monitor):
        swapped = data.copy()
        swapped[:, 0::2], swapped[:, 1::2] = data[:, 1::2], data[:, 0::2]
        return swapped, error, monitor
    assert check(synthetic(change=swap))["errors"] > 17 * 16 // 4


def test_data_and_error_swapped():
    figures = check(synthetic(change=lambda data, error, monitor: (error, data, monitor)))
    assert figures["errors"] > 17 * 16 // 2


def test_odd_bit_first_is_not_realigned():
    figures = check(synthetic(data_offset=7))
    assert figures["errors"] > 17 * 16 // 4


def test_inverted_polarity():
    figures = check(synthetic(change=lambda data, error, monitor: (1 - data, 1 - error, 1 - monitor)))
    assert figures["errors"] > 17 * 16 // 2
    assert figures["mon_errors"] > 17 * 8 // 4


def test_single_flipped_bit():
    def flip(data, error, monitor):
        data = data.copy()
        data[SETTLE_WORDS + 5, 7] ^= 1
        return data, error, monitor
    figures = check(synthetic(change=flip))
    assert figures["errors"] == 1
    assert figures["mon_errors"] == 0


def test_single_flipped_error_and_monitor_bits():
    def flip(data, error, monitor):
        error, monitor = error.copy(), monitor.copy()
        error[SETTLE_WORDS + 3, 0] ^= 1
        monitor[SETTLE_WORDS + 9, 7] ^= 1
        return data, error, monitor
    figures = check(synthetic(change=flip))
    assert figures["errors"] == 1
    assert figures["mon_errors"] == 1


def test_too_few_words():
    with pytest.raises(MeasureError, match="fewer"):
        check(synthetic(words=15))


def test_stopped_clock():
    table = synthetic()
    table["clk1g"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="never rises"):
        check(table)


def test_reset_never_released():
    table = synthetic()
    table["rst"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="never released"):
        check(table)


def test_alignment_by_offset_only():
    sent = sent_streams()["data"]
    received = sent[30:30 + 64]
    assert align_words(received, sent, step=2) == (30, 0)
    assert align_words(received[::-1], sent, step=2)[1] > 10


def test_words_keep_data0_first():
    assert list(words_to_stream([[1, 0, 0], [0, 1, 1]])) == [1, 0, 0, 0, 1, 1]


def run_check(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.demux_check"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_input_fails(tmp_path):
    done = run_check(tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert " = " not in done.stdout


def test_garbled_input_fails():
    done = run_check(CASES / "demux_garbled")
    assert done.returncode != 0
    assert " = " not in done.stdout
