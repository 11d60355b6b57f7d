import os

import numpy as np
import pytest

from measure.clock_spacing import PERIOD, analyse_seed, spacing_error, summarise
from measure.waveform import MeasureError, read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")
RAIL = 0.7
STEP = 0.1e-12


def square(time, rise, high=PERIOD / 2, edge=10e-12):
    # a rail-to-rail clock rising through half the rail at rise + n * PERIOD
    phase = np.mod(time - rise + edge / 2, PERIOD)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return RAIL * (up - down)


def clocks(clk180_delay, phases=(20e-12,), dwell=3 * PERIOD):
    # one dwell a phase, clk180 following clk0 by clk180_delay, and an I reference rising at 0
    time = np.arange(0, dwell * len(phases), STEP)
    which = np.minimum((time // dwell).astype(int), len(phases) - 1)
    rise = np.array(phases)[which]
    clk0 = square(time, rise)
    clk180 = square(time, rise + clk180_delay)
    reference = 0.2 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(ckip)": 0.5 + reference / 2, "v(ckin)": 0.5 - reference / 2,
            "v(clk0)": clk0, "v(clk180)": clk180}


def test_known_spacing_error():
    table = clocks(PERIOD / 2 + 1.3e-12, dwell=5 * PERIOD)
    error = spacing_error(table["time"], table["v(clk0)"], table["v(clk180)"], RAIL, PERIOD, 3 * PERIOD)
    assert error == pytest.approx(1.3e-12, abs=0.05e-12)


def test_swapped_clocks_flip_the_sign():
    table = clocks(PERIOD / 2 + 1.3e-12, dwell=5 * PERIOD)
    error = spacing_error(table["time"], table["v(clk180)"], table["v(clk0)"], RAIL, PERIOD, 3 * PERIOD)
    assert error == pytest.approx(-1.3e-12, abs=0.05e-12)


def test_phase_steps_follow_the_codes():
    # clk0 moves 5.625 deg (1.953 ps) later from the first code to the second and 11.25 deg to the third
    step = PERIOD / 64
    table = clocks(PERIOD / 2, phases=(20e-12, 20e-12 + step, 20e-12 + 3 * step))
    windows = [(code, (index + 1) * 3 * PERIOD - 1.5 * PERIOD, (index + 1) * 3 * PERIOD - 0.5 * PERIOD)
               for index, code in enumerate((7, 8, 9))]
    spacings, steps = analyse_seed(table, windows, RAIL)
    assert steps == pytest.approx([5.625, 11.25], abs=0.1)
    assert spacings[8] == pytest.approx(0.0, abs=0.05e-12)


def test_clock_that_stops_fails():
    table = clocks(PERIOD / 2)
    table["v(clk180)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="clk180 does not rise"):
        spacing_error(table["time"], table["v(clk0)"], table["v(clk180)"], RAIL, PERIOD, 3 * PERIOD)


def test_window_without_clock_fails():
    table = clocks(PERIOD / 2)
    with pytest.raises(MeasureError, match="no rising edge"):
        spacing_error(table["time"], table["v(clk0)"], table["v(clk180)"], RAIL, 4 * PERIOD, 5 * PERIOD)


@pytest.mark.parametrize("errors", [[0.5e-12, -2.5e-12, 1.0e-12], [1.0e-12, -2.5e-12, 0.5e-12]])
def test_worst_is_the_largest_magnitude_in_either_order(errors):
    figures = summarise(errors, [5.0, -6.0])
    assert figures["spacing_worst_ps"] == pytest.approx(2.5)
    assert figures["spacing_sigma_ps"] == pytest.approx(np.std(errors, ddof=1) * 1e12)
    assert figures["spacing_3sigma_ps"] == pytest.approx(abs(np.mean(errors)) * 1e12 + 3 * np.std(errors, ddof=1) * 1e12)
    assert figures["max_step_deg"] == pytest.approx(6.0)
    assert figures["min_step_deg"] == pytest.approx(-6.0)


def test_summary_needs_two_samples_and_a_step():
    with pytest.raises(MeasureError, match="at least two"):
        summarise([1e-12], [5.0])
    with pytest.raises(MeasureError, match="no interpolator step"):
        summarise([1e-12, 2e-12], [])


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="fields"):
        read_table(os.path.join(CASES, "clock_spacing_garbled", "clock_spacing_seed1.txt"))


def test_missing_record_fails():
    with pytest.raises(MeasureError, match="missing"):
        read_table(os.path.join(CASES, "clock_spacing_garbled", "clock_spacing_seed2.txt"))
