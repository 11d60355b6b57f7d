import os
import subprocess
import sys

import numpy as np
import pytest

from measure.pattern import FIRST_BIT, UNIT_INTERVAL, prbs7
from measure.prbs_check import align_words, check, read_words
from measure.waveform import MeasureError

SENT = prbs7(520)
CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def received(offset, count=20, latency=2.7e-9, width=16):
    # words as a working demux delivers them, bit 0 earliest, captured latency after their last bit
    words = np.stack([SENT[width * word + offset:width * word + offset + width] for word in range(count)])
    times = FIRST_BIT + (width * np.arange(count) + offset + width - 1) * UNIT_INTERVAL + latency
    return words, times


@pytest.mark.parametrize("offset", [0, 5, 38, 127, 200])
def test_clean_stream_aligns_without_errors(offset):
    words, times = received(offset)
    found = check(words, times, SENT)
    assert found.offset == offset
    assert found.errors == 0
    assert found.bits == 320


def test_words_before_the_first_bit_are_left_out():
    # two words captured before the pattern arrived, holding whatever the slicers saw
    words, times = received(0)
    early = np.array([[1, 0] * 8, [0, 0, 1, 1] * 4])
    words = np.vstack([early, words])
    times = np.concatenate([times[0] - np.array([2e-9, 1e-9]), times])
    found = check(words, times, SENT)
    assert found.offset == -32
    assert found.first_word == 2
    assert found.errors == 0
    assert found.bits == 320


def test_offset_follows_the_latency_not_a_pattern_repeat():
    words, times = received(10, latency=0.5e-9)
    assert align_words(words, times, SENT).offset == 10
    words, times = received(137, count=20, latency=0.5e-9)
    assert align_words(words, times, SENT).offset == 137


def test_swapped_bit_order_is_not_realigned():
    words, times = received(21)
    found = check(words[:, ::-1], times, SENT)
    assert found.errors > found.bits // 4


def test_inverted_polarity_is_not_realigned():
    words, times = received(21)
    found = check(1 - words, times, SENT)
    assert found.errors > found.bits // 4


def test_one_flipped_bit_is_one_error():
    words, times = received(9)
    words[7, 3] ^= 1
    found = check(words, times, SENT)
    assert found.offset == 9
    assert found.errors == 1


def test_too_few_bits_fail():
    words, times = received(3, count=15)
    with pytest.raises(MeasureError, match="only 240 bits"):
        check(words, times, SENT)


def test_no_words_fail():
    with pytest.raises(MeasureError, match="no words"):
        check(np.zeros((0, 16)), np.zeros(0), SENT)


def test_reads_words_at_clock_edges():
    found = read_words(os.path.join(CASES, "prbs_two_words.txt"), 0.0, 0.35,
                       names=["v(data0)", "v(data1)"])
    times, words = found
    assert np.allclose(times, [1.5e-9, 2.5e-9])
    assert words.tolist() == [[1, 0], [0, 1]]


@pytest.mark.parametrize("name, message", [
    ("prbs_garbled.txt", "not a number"),
    ("prbs_short_row.txt", "fields"),
    ("prbs_absent.txt", "missing"),
])
def test_garbled_or_missing_waveforms_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        read_words(os.path.join(CASES, name), 0.0, 0.35, names=["v(data0)", "v(data1)"])


def test_clock_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never rises"):
        read_words(os.path.join(CASES, "prbs_two_words.txt"), 3e-9, 0.35, names=["v(data0)", "v(data1)"])


def test_command_fails_on_a_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "measure.prbs_check"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert " = " not in done.stdout
