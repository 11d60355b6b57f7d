import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import eye_long  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def step_at(arrival, stop=12e-9):
    # a step that reaches the CTLE output arrival after the first bit leaves the transmitter
    times = np.arange(0.0, stop + 0.5e-12, 1e-12)
    return times, np.where(times >= 250e-12 + arrival, 0.05, 0.0)


def test_bits_after_a_known_arrival():
    # the pulse starts three unit intervals before the 32nd, 1.8125 ns after the first bit, and the
    # last whole row of 64 phases ends before 12 ns
    bits, arrival = eye_long.fitted_bits(*step_at(2.0e-9))
    assert arrival == pytest.approx(2.0e-9, abs=1e-12)
    assert bits == 159


def test_a_later_arrival_leaves_fewer_bits():
    early, _ = eye_long.fitted_bits(*step_at(2.0e-9))
    late, _ = eye_long.fitted_bits(*step_at(3.0e-9))
    assert early - late == 16


def test_a_longer_run_holds_more_bits():
    short, _ = eye_long.fitted_bits(*step_at(2.0e-9, stop=12e-9))
    long, _ = eye_long.fitted_bits(*step_at(2.0e-9, stop=13e-9))
    assert long - short == 16


def test_an_output_that_never_moves_fails():
    times = np.arange(0.0, 12e-9, 1e-12)
    with pytest.raises(MeasureError, match="never moves"):
        eye_long.fitted_bits(times, np.zeros_like(times))


def test_times_that_do_not_rise_fail():
    times, differential = step_at(2.0e-9)
    times[500] = times[499]
    with pytest.raises(MeasureError, match="do not rise"):
        eye_long.fitted_bits(times, differential)


def test_columns_of_different_length_fail():
    times, differential = step_at(2.0e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        eye_long.fitted_bits(times, differential[:-1])


def test_long_run_ends_once_the_fit_has_its_bits():
    # the run's last row, with channel_long's pulse at its latest arrival, holds 140 bits and a few more
    import model_runs

    stop = model_runs.eye_run_stop("long")
    times = np.arange(0.0, stop + 0.5e-12, 1e-12)
    differential = np.where(times >= 250e-12 + 5.187e-9, 0.05, 0.0)
    bits, _ = eye_long.fitted_bits(times, differential)
    assert 140 < bits <= 146
