import numpy as np
import pytest

from measure import lane_measures as measures
from measure.pattern import FIRST_BIT, UNIT_INTERVAL, prbs7
from measure.waveform import MeasureError

SENT = prbs7(520)
STEP = 0.5e-12


def nrz(delay, amplitude=0.1, bits=200, edge=20e-12, stop=None):
    # the first bits of the pattern as they arrive after delay, with raised-cosine edges centred on
    # the bit boundaries, up to a time that holds bits of them
    stop = stop or FIRST_BIT + (bits - 2) * UNIT_INTERVAL + delay
    times = np.arange(0.0, stop, STEP)
    position = (times - FIRST_BIT - delay) / UNIT_INTERVAL
    last = len(SENT) - 1
    index = np.clip(np.floor(position).astype(int), 0, last)
    levels = np.where(SENT > 0, amplitude, -amplitude)
    current = np.where(position >= 0, levels[index], 0.0)
    previous = np.where(position >= 1, levels[np.clip(index - 1, 0, last)], 0.0)
    into = (position - np.floor(position)) * UNIT_INTERVAL
    blend = np.where(into < edge / 2, 0.5 - 0.5 * np.cos(np.pi * (into + edge / 2) / edge), 1.0)
    back = (UNIT_INTERVAL - into) < edge / 2
    following = levels[np.clip(index + 1, 0, last)]
    value = previous + (current - previous) * blend
    half = 0.5 - 0.5 * np.cos(np.pi * (UNIT_INTERVAL - into + edge / 2) / edge)
    value = np.where(back, following + (current - following) * half, value)
    return times, np.where(position >= 0, value, 0.0)


@pytest.mark.parametrize("delay", [0.8e-9, 2.2e-9])
def test_eye_centre_of_a_known_eye(delay):
    times, differential = nrz(delay)
    eye = measures.eye_centre(times, differential, SENT, longest=3e-9)
    assert eye.centre == pytest.approx(delay + UNIT_INTERVAL / 2, abs=0.5e-12)
    assert eye.height == pytest.approx(0.2, rel=0.01)
    assert eye.mean_one == pytest.approx(0.1, rel=0.01)
    assert eye.mean_zero == pytest.approx(-0.1, rel=0.01)
    assert eye.width == pytest.approx(UNIT_INTERVAL, abs=2e-12)


def test_inverted_eye_is_closed():
    times, differential = nrz(1.0e-9)
    with pytest.raises(MeasureError, match="closed"):
        measures.eye_centre(times, -differential, SENT, longest=3e-9)


def test_closed_eye_fails():
    times, differential = nrz(1.0e-9)
    noisy = differential + np.random.default_rng(3).normal(0, 0.2, len(times))
    with pytest.raises(MeasureError, match="closed"):
        measures.eye_centre(times, noisy, SENT, longest=3e-9)


def test_short_run_fails():
    times, differential = nrz(1.0e-9, bits=40, stop=4e-9)
    with pytest.raises(MeasureError, match="too few"):
        measures.eye_centre(times, differential, SENT, longest=3e-9)


def test_garbled_eye_fails():
    times, differential = nrz(1.0e-9)
    differential[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measures.eye_centre(times, differential, SENT, longest=3e-9)


def test_level_of_ones_at_the_centre():
    times, differential = nrz(1.0e-9, amplitude=0.08)
    assert measures.level_of_ones(times, differential, SENT, 1.0e-9 + UNIT_INTERVAL / 2) == pytest.approx(0.08)


def test_edge_phase_across_the_wrap():
    edges = np.array([124e-12, 125e-12 + 1e-12, 250e-12 + 0.5e-12])
    assert measures.edge_phase(edges) == pytest.approx(0.1667e-12, abs=0.01e-12)
    assert measures.edge_phase(edges + 60e-12) == pytest.approx(60.1667e-12, abs=0.01e-12)


@pytest.mark.parametrize("phases, code", [
    ({3: 123.5e-12, 9: 5e-12}, 9),
    ({3: 5e-12, 9: 123.5e-12}, 3),
    ({3: 0.5e-12, 9: 123e-12}, 3),
    ({3: 123e-12, 9: 0.5e-12}, 9),
])
def test_nearest_code_in_either_order(phases, code):
    found, miss = measures.nearest_code(phases, 2e-12)
    assert found == code
    assert abs(miss) < 4e-12


def test_nearest_code_reports_the_signed_miss():
    assert measures.nearest_code({5: 10e-12}, 12e-12)[1] == pytest.approx(-2e-12)
    assert measures.nearest_code({5: 1e-12}, 124e-12)[1] == pytest.approx(2e-12)


def test_energy_of_a_known_current():
    times = np.linspace(0, 10e-9, 1001)
    current = np.full_like(times, -10e-3)
    current[times > 5e-9] = -20e-3
    assert measures.energy_pj(times, current, 0.7, 1e-9, 4e-9) == pytest.approx(0.4375)
    assert measures.energy_pj(times, current, 0.7, 6e-9, 9e-9) == pytest.approx(0.875)
    assert measures.energy_pj(times, current, 0.7, 3e-9, 7e-9) == pytest.approx(0.65625, rel=1e-3)


def test_energy_window_outside_the_run_fails():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="outside"):
        measures.energy_pj(times, -np.ones_like(times), 0.7, 5e-9, 11e-9)
    with pytest.raises(MeasureError, match="outside"):
        measures.energy_pj(times, -np.ones_like(times), 0.7, 6e-9, 5e-9)


def test_garbled_current_fails():
    times = np.linspace(0, 10e-9, 101)
    current = -np.ones_like(times)
    current[5] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        measures.energy_pj(times, current, 0.7, 1e-9, 9e-9)


@pytest.mark.parametrize("drift", [0.008, -0.008])
def test_baseline_of_a_drifting_signal(drift):
    times, differential = nrz(0.5e-9, bits=300)
    start = FIRST_BIT + 0.5e-9
    drifting = differential + drift * np.clip((times - start) / (times[-1] - start), 0, 1)
    period = 127 * UNIT_INTERVAL
    found = measures.baseline_mv(times, drifting, start)
    expected = abs(drift) * period / (times[-1] - start) * 1e3
    assert found == pytest.approx(expected, rel=0.02)
    assert measures.baseline_mv(times, differential, start) < 0.05


def test_garbled_baseline_fails():
    times, differential = nrz(0.5e-9, bits=300)
    differential[50] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measures.baseline_mv(times, differential, FIRST_BIT + 0.5e-9)


def test_baseline_needs_two_periods():
    times, differential = nrz(0.5e-9, bits=200)
    with pytest.raises(MeasureError, match="two are needed"):
        measures.baseline_mv(times, differential, FIRST_BIT + 0.5e-9)


def sampled_lane(delay=2.0e-9, offset=-40, first_word=3, words=16):
    # clk0 and clk180 at the eye centres, and error words as a working demux would deliver them
    times, differential = nrz(delay, bits=400)
    centre = delay + UNIT_INTERVAL / 2
    bits = np.arange(0, 380)
    edges = FIRST_BIT + centre + bits * UNIT_INTERVAL
    threshold = 0.05
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, 0.01)
    start = offset + first_word * 16
    stream = np.zeros(words * 16, dtype=np.int8)
    for bit, value in zip(bits, predicted):
        if 0 <= bit - start < len(stream):
            stream[bit - start] = value
    return times, differential, edges, centre, stream, threshold


def test_predicted_error_words_match():
    times, differential, edges, centre, stream, threshold = sampled_lane()
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, 0.01)
    positions = measures.error_positions(edges, centre, -40, 3, 16)
    found = measures.compare_stream(stream, positions, predicted, usable)
    assert found.compared == 256
    assert found.mismatches == 0


def test_error_words_one_bit_late_mismatch():
    times, differential, edges, centre, stream, threshold = sampled_lane()
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, 0.01)
    positions = measures.error_positions(edges, centre, -40, 3, 16)
    late = np.concatenate([[0], stream[:-1]])
    assert measures.compare_stream(late, positions, predicted, usable).mismatches > 40


def test_swapped_even_and_odd_error_streams_mismatch():
    times, differential, edges, centre, stream, threshold = sampled_lane()
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, 0.01)
    positions = measures.error_positions(edges, centre, -40, 3, 16)
    swapped = stream.reshape(-1, 2)[:, ::-1].reshape(-1)
    assert measures.compare_stream(swapped, positions, predicted, usable).mismatches > 40


def test_dead_error_slicer_mismatches():
    times, differential, edges, centre, stream, threshold = sampled_lane()
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, 0.01)
    positions = measures.error_positions(edges, centre, -40, 3, 16)
    dead = stream.copy()
    dead[0::2] = 0
    assert measures.compare_stream(dead, positions, predicted, usable).mismatches > 20


def test_guard_band_skips_samples_near_the_threshold():
    times = np.array([0.0, 1e-9])
    differential = np.array([0.0, 0.1])
    predicted, usable = measures.predict_samples(times, differential, [0.5e-9, 0.8e-9, 0.2e-9], 0.05, 0.01)
    assert predicted.tolist() == [0, 1, 0]
    assert usable.tolist() == [False, True, True]
    found = measures.compare_stream([1, 1, 1], [0, 1, 2], predicted, usable)
    assert (found.compared, found.mismatches, found.skipped) == (2, 1, 1)


def test_garbled_slicer_input_fails():
    times = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="not finite"):
        measures.predict_samples(times, np.array([0.0, np.inf, 0.1]), [0.5e-9], 0.05, 0.01)


def test_monitor_samples_pair_with_the_even_bit_of_each_pair():
    even = FIRST_BIT + np.arange(10) * measures.CLOCK_PERIOD
    even_positions = np.array([-1, 0, 2, 4, 6, 8, 10, 12, 14, 16])
    monitor = even + 7.8e-12
    positions = measures.monitor_positions(monitor, even, even_positions)
    assert positions.tolist() == [-1, 0, 1, 2, 3, 4, 5, 6, 7, 8]

    # with clk0 on the odd positions no monitor sample pairs
    odd_positions = np.arange(1, 20, 2)
    assert (measures.monitor_positions(monitor, even, odd_positions) == -1).all()


def test_monitor_edge_before_clk0_pairs_too():
    even = FIRST_BIT + np.arange(4) * measures.CLOCK_PERIOD
    positions = measures.monitor_positions(even - 20e-12, even, np.array([0, 2, 4, 6]))
    assert positions.tolist() == [0, 1, 2, 3]


def square_clock(phase, cycles=20, period=measures.CLOCK_PERIOD):
    return phase + np.arange(cycles) * period


@pytest.mark.parametrize("lead", [7.8e-12, -7.8e-12, 31e-12])
def test_clock_offset_of_a_known_lead(lead):
    reference = square_clock(40e-12)
    assert measures.clock_offset(reference - lead, reference) == pytest.approx(-lead, abs=1e-15)


def test_clock_offset_changes_sign_with_the_order():
    early, late = square_clock(30e-12), square_clock(35e-12)
    assert measures.clock_offset(early, late) == pytest.approx(-5e-12, abs=1e-15)
    assert measures.clock_offset(late, early) == pytest.approx(5e-12, abs=1e-15)


def test_clock_offset_without_edges_fails():
    with pytest.raises(MeasureError):
        measures.clock_offset([], square_clock(0))
    with pytest.raises(MeasureError):
        measures.clock_offset(square_clock(0), [np.nan])


@pytest.mark.parametrize("error", [-3.5e-12, 0.0, 6e-12])
def test_spacing_error_of_a_known_skew(error):
    first = square_clock(20e-12)
    second = first + measures.CLOCK_PERIOD / 2 + error
    assert measures.spacing_error(second, first) == pytest.approx(error, abs=1e-15)


def test_spacing_error_takes_the_next_edge_of_the_second_clock():
    # a late clk180 is not read as an early one a period before, and the order of the clocks matters
    first = square_clock(20e-12)
    late = first + measures.CLOCK_PERIOD / 2 + 40e-12
    assert measures.spacing_error(late, first) == pytest.approx(40e-12, abs=1e-15)
    assert measures.spacing_error(first, late) == pytest.approx(-40e-12, abs=1e-15)


def test_spacing_error_without_edges_fails():
    with pytest.raises(MeasureError):
        measures.spacing_error([], square_clock(0))
    with pytest.raises(MeasureError):
        measures.spacing_error(square_clock(0), [np.nan])
    with pytest.raises(MeasureError):
        measures.spacing_error([1e-9], [2e-9])


def test_settled_level_of_a_flat_signal():
    times = np.linspace(0, 10e-9, 1001)
    level = measures.settled_level(times, np.full_like(times, 0.0232), 2e-9, 9e-9, 1e-3)
    assert level == pytest.approx(0.0232, rel=1e-9)


def test_settled_level_refuses_a_moving_signal():
    times = np.linspace(0, 10e-9, 1001)
    rising = 0.030 * (1 - np.exp(-times / 3e-9))
    with pytest.raises(MeasureError):
        measures.settled_level(times, rising, 1e-9, 9e-9, 2.4e-3)
    with pytest.raises(MeasureError):
        measures.settled_level(times, rising, 5e-9, 11e-9, 2.4e-3)
