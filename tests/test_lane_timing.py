import numpy as np
import pytest

from measure import lane_timing
from measure.waveform import MeasureError

PS = 1e-12


def clock(edges, stop=8e-9):
    # 0.7 V square wave rising at each edge with 10 ps ramps, high for 500 ps
    times = np.arange(0.0, stop, 0.5 * PS)
    level = np.zeros_like(times)
    for edge in edges:
        level += np.clip((times - edge) / (10 * PS) + 0.5, 0, 1) - np.clip((times - edge - 500 * PS) / (10 * PS) + 0.5, 0, 1)
    return times, 0.7 * level


def test_delay_of_the_first_edge_after_the_release():
    release = 1703.1 * PS
    times, level = clock(release + 1144.25 * PS + np.arange(5) * 1e-9)
    assert lane_timing.clk1g_delay(times, level, release, 0.35) == pytest.approx(1144.25 * PS, abs=0.1 * PS)


def test_edges_before_the_release_are_left_out():
    release = 2003.25 * PS
    times, level = clock(np.concatenate([[1000 * PS], release + 81.25 * PS + np.arange(5) * 1e-9]))
    assert lane_timing.clk1g_delay(times, level, release, 0.35) == pytest.approx(81.25 * PS, abs=0.1 * PS)


def test_a_slipped_edge_fails():
    release = 1000 * PS
    times, level = clock(release + np.array([300, 1300, 2300 + 125, 3300]) * PS)
    with pytest.raises(MeasureError, match="from a word apart"):
        lane_timing.clk1g_delay(times, level, release, 0.35)


def test_too_few_edges_fail():
    release = 5000 * PS
    times, level = clock(release + np.array([300, 1300]) * PS)
    with pytest.raises(MeasureError, match="rose 2 times"):
        lane_timing.clk1g_delay(times, level, release, 0.35)


def test_a_garbled_clock_fails():
    times, level = clock([1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    level[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        lane_timing.clk1g_delay(times, level, 0.5e-9, 0.35)
    with pytest.raises(MeasureError, match="differ in length"):
        lane_timing.clk1g_delay(times[:-1], level, 0.5e-9, 0.35)


def test_first_bit_on_clk0():
    # bit 0's centre, 2440 ps, lies nearest the 38th crossing after 40 ps, a clk0 one
    bit, crossing = lane_timing.first_clk0_bit(40 * PS, 2190 * PS)
    assert bit == 0
    assert crossing == pytest.approx(2415 * PS)


def test_first_bit_on_clk180_moves_to_the_next():
    bit, crossing = lane_timing.first_clk0_bit(40 * PS, 2252.5 * PS)
    assert bit == 1
    assert crossing == pytest.approx(2540 * PS)


def test_timing_puts_the_second_clk1g_edge_after_the_first_word():
    # The last bit's crossing lies 15 bits after 2415 ps, so the first compared word's edge
    # comes 1800 ps later at 5152.5 ps, the release a word and the first edge's delay before
    # it, and the run ends 15 words and half a period after that edge.
    timing = lane_timing.lane_timing(40 * PS, 2190 * PS, 1800 * PS, 1081.25 * PS, 16)
    assert timing.first_bit == 0
    assert timing.first_edge == pytest.approx(5152.5 * PS)
    assert timing.release == pytest.approx(3071.25 * PS)
    assert timing.stop == pytest.approx((5152.5 + 15000 + 62.5) * PS)


def test_a_later_first_edge_releases_earlier():
    early = lane_timing.lane_timing(40 * PS, 2190 * PS, 1800 * PS, 1081.25 * PS, 16)
    late = lane_timing.lane_timing(40 * PS, 2190 * PS, 1800 * PS, 1206.25 * PS, 16)
    assert early.release - late.release == pytest.approx(125 * PS)
    assert early.stop == late.stop


def test_fewer_words_end_the_run_earlier():
    sixteen = lane_timing.lane_timing(40 * PS, 2190 * PS, 1800 * PS, 1081.25 * PS, 16)
    eight = lane_timing.lane_timing(40 * PS, 2190 * PS, 1800 * PS, 1081.25 * PS, 8)
    assert sixteen.stop - eight.stop == pytest.approx(8e-9)


def test_delay_and_latency_that_disagree_fail():
    with pytest.raises(MeasureError, match="disagree"):
        lane_timing.lane_timing(40 * PS, 2190 * PS, 1800 * PS, 1121.25 * PS, 16)


def test_delay_beyond_two_words_fails():
    with pytest.raises(MeasureError, match="not within two words"):
        lane_timing.lane_timing(40 * PS, 2190 * PS, 1800 * PS, 2081.25 * PS, 16)
