import numpy as np
import pytest

from measure.demux_check import sent_streams
from measure.demux_latency import sampling_crossings, word_latency
from measure.waveform import MeasureError

VDD = 0.7
STEP = 2e-12
PERIOD = 125e-12
CYCLES = 60
FIRST_EDGE = 80e-12
RELEASE = 0.4e-9


def demux_outputs(latency, data_offset=6, first_word_edge=1.3e-9, words=5, monitor_offset=3, flip=None):
    # clk1g rises every 1 ns, and each word's last bit was sampled one latency before the edge that reads it
    sent = sent_streams(CYCLES)
    instants = FIRST_EDGE + np.arange(2 * CYCLES) * PERIOD / 2
    edges = instants[data_offset + 15] + latency + np.arange(-1, words) * 1e-9
    time = np.arange(0.0, edges[-1] + 0.6e-9, STEP)
    clk1g = VDD * ((np.mod(time - edges[0], 1e-9) < 0.5e-9) & (time >= edges[0] - 0.5e-9))
    word = np.clip(np.floor((time - edges[0] + 0.5e-9) / 1e-9).astype(int), 0, words)
    data, error, monitor = [], [], []
    for bit in range(16):
        stream = sent["data"][data_offset + bit + 16 * (word - 1)].astype(float)
        if flip is not None and bit == flip:
            stream = 1 - stream
        data.append(VDD * stream)
        error.append(VDD * sent["error"][data_offset + bit + 16 * (word - 1)])
    for bit in range(8):
        monitor.append(VDD * sent["monitor"][monitor_offset + bit + 8 * (word - 1)])
    return time, clk1g, data, error, monitor, sent, instants


def test_known_latency_is_found():
    time, clk1g, data, error, monitor, sent, instants = demux_outputs(2.4e-9)
    latency, words = word_latency(time, clk1g, data, error, monitor, VDD / 2, RELEASE, sent, instants)
    assert latency == pytest.approx(2.4e-9, abs=STEP)
    assert words == 5


def test_a_word_later_is_a_nanosecond_longer():
    early = word_latency(*demux_outputs(2.1e-9)[:5], VDD / 2, RELEASE, *demux_outputs(2.1e-9)[5:])[0]
    late = word_latency(*demux_outputs(3.1e-9)[:5], VDD / 2, RELEASE, *demux_outputs(3.1e-9)[5:])[0]
    assert late - early == pytest.approx(1e-9, abs=STEP)


def test_the_last_bit_sets_the_latency_not_the_first():
    # the same edges read a word two bits later, whose last bit came one unit interval later
    time, clk1g, data, error, monitor, sent, instants = demux_outputs(2.4e-9, data_offset=6)
    shifted = demux_outputs(2.4e-9 - 62.5e-12, data_offset=8)
    later, _ = word_latency(*shifted[:5], VDD / 2, RELEASE, *shifted[5:])
    assert later == pytest.approx(2.4e-9 - 62.5e-12, abs=STEP)


def test_a_flipped_data_bit_fails():
    found = demux_outputs(2.4e-9, flip=15)
    with pytest.raises(MeasureError, match="data words differ"):
        word_latency(*found[:5], VDD / 2, RELEASE, *found[5:])


def test_swapped_error_and_data_fail():
    time, clk1g, data, error, monitor, sent, instants = demux_outputs(2.4e-9)
    with pytest.raises(MeasureError, match="error words differ"):
        word_latency(time, clk1g, data, data, monitor, VDD / 2, RELEASE, sent, instants)


def test_a_clock_that_never_runs_fails():
    time, clk1g, data, error, monitor, sent, instants = demux_outputs(2.4e-9)
    with pytest.raises(MeasureError, match="clk1g rose 0 times"):
        word_latency(time, np.zeros_like(clk1g), data, error, monitor, VDD / 2, RELEASE, sent, instants)


def test_sampling_crossings_take_the_last_edge_before_each_bit():
    edges = np.array([100e-12, 225e-12, 350e-12])
    assert np.allclose(sampling_crossings([135e-12, 260e-12, 385e-12], edges, PERIOD), edges)
    assert np.allclose(sampling_crossings([385e-12, 135e-12], edges, PERIOD), [350e-12, 100e-12])


def test_a_bit_before_the_first_edge_fails():
    with pytest.raises(MeasureError, match="before its clock's first crossing"):
        sampling_crossings([50e-12], np.array([100e-12, 225e-12]), PERIOD)


def test_a_bit_long_after_the_last_edge_fails():
    with pytest.raises(MeasureError, match="clock stopped"):
        sampling_crossings([500e-12], np.array([100e-12, 225e-12]), PERIOD)
