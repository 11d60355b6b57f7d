import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
from measure.aperture import sampled_values, sampling_instants  # noqa: E402
from measure.lane_measures import predict_samples  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 125e-12
PHASE = 40e-12
STEP = 1e-12
STEPS = 30
FIRST = -12e-12
SLOPE = 5e9
SWING = 0.150
VDD = 0.7
ERROR_GAIN = 1.105
MONITOR_GAIN = 2.859


def sweep(first=FIRST, steps=STEPS):
    # times, clock and differential input: rising edges on even cycles from the second, falling on odd
    cycles = 2 + 2 * steps + 1
    times = np.arange(0.0, cycles * PERIOD, 0.25e-12)
    corners = []
    for cycle in range(cycles):
        rise = cycle * PERIOD + PHASE
        corners += [(rise - 5e-12, 0.0), (rise + 5e-12, VDD), (rise + PERIOD / 2 - 5e-12, VDD),
                    (rise + PERIOD / 2 + 5e-12, 0.0)]
    clock = np.interp(times, *zip(*corners))
    ramp = SWING / SLOPE
    points = [(0.0, -SWING)]
    for index in range(2 * steps):
        centre = (2 + index) * PERIOD + PHASE + first + (index // 2) * STEP
        sign = 1 if index % 2 == 0 else -1
        points += [(centre - ramp, -sign * SWING), (centre + ramp, sign * SWING)]
    differential = np.interp(times, *zip(*points))
    return times, clock, differential


def decisions(times, clock, differential, threshold, rising, falling):
    # a slicer that takes a rising edge as moved while it crosses before the rising instant, and a falling one likewise
    corners = [(0.0, 0.0)]
    high = False
    for edge in crossings(times, clock, VDD / 2):
        window = (times > edge - PERIOD / 2) & (times < edge + PERIOD / 2)
        for up in (True, False):
            found = crossings(times[window], differential[window] - threshold, 0.0, rising=up)
            if len(found):
                instant = rising if up else falling
                high = (found[0] - edge < instant) == up
        level = VDD if high else 0.0
        corners += [(edge + 30e-12, corners[-1][1]), (edge + 35e-12, level)]
    return np.interp(times, *zip(*corners))


@pytest.mark.parametrize("rising, falling", [(6.3e-12, 2.2e-12), (2.2e-12, 6.3e-12), (-3.7e-12, 4.4e-12)])
def test_known_instants_are_recovered(rising, falling):
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, rising, falling)
    found = sampling_instants(times, differential, clock, output, 0.0, 2 * STEP)
    assert found.rising == pytest.approx(rising, abs=0.6e-12)
    assert found.falling == pytest.approx(falling, abs=0.6e-12)
    assert found.mean == pytest.approx((rising + falling) / 2, abs=0.6e-12)


def test_threshold_sets_the_edge_timing():
    # edges cross 60 mV 12 ps after 0 when rising and 12 ps before when falling
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.060, 5e-12, -5e-12)
    found = sampling_instants(times, differential, clock, output, 0.060, 2 * STEP)
    assert found.rising == pytest.approx(5e-12, abs=0.6e-12)
    assert found.falling == pytest.approx(-5e-12, abs=0.6e-12)
    through_zero = sampling_instants(times, differential, clock, output, 0.0, 2 * STEP)
    assert through_zero.rising == pytest.approx(-7e-12, abs=0.6e-12)
    assert through_zero.falling == pytest.approx(7e-12, abs=0.6e-12)


def test_decisions_that_flip_twice_fail():
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, 6.3e-12, 2.2e-12)
    edges = crossings(times, clock, VDD / 2)
    # a rising edge that crosses well before the instant, decided low
    wrong = (times > edges[4] + 36e-12) & (times < edges[5] + 30e-12)
    output[wrong] = 0.0
    with pytest.raises(MeasureError, match="flip more than once"):
        sampling_instants(times, differential, clock, output, 0.0, 2 * STEP)


def test_sweep_that_misses_the_instant_fails():
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, 25e-12, 2.2e-12)
    with pytest.raises(MeasureError, match="does not bracket"):
        sampling_instants(times, differential, clock, output, 0.0, 2 * STEP)


def test_coarse_sweep_fails():
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, 6.3e-12, 2.2e-12)
    with pytest.raises(MeasureError, match="more than the sweep"):
        sampling_instants(times, differential, clock, output, 0.0, 0.5 * STEP)


def test_clock_that_never_swings_fails():
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, 6.3e-12, 2.2e-12)
    with pytest.raises(MeasureError, match="clock never swings"):
        sampling_instants(times, differential, np.full_like(times, VDD), output, 0.0, 2 * STEP)


def test_run_cut_short_fails():
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, 6.3e-12, 2.2e-12)
    kept = times < 4 * PERIOD
    with pytest.raises(MeasureError, match="edges through the threshold"):
        sampling_instants(times[kept], differential[kept], clock[kept], output[kept], 0.0, 2 * STEP)


def test_value_that_is_not_finite_fails():
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, 6.3e-12, 2.2e-12)
    differential[1000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        sampling_instants(times, differential, clock, output, 0.0, 2 * STEP)


def test_columns_of_unequal_length_fail():
    times, clock, differential = sweep()
    output = decisions(times, clock, differential, 0.0, 6.3e-12, 2.2e-12)
    with pytest.raises(MeasureError, match="differ in length"):
        sampling_instants(times, differential[:-1], clock, output, 0.0, 2 * STEP)


def aperture_table(folder, instants):
    # an aperture run's file in which each slicer keeps its own rising and falling instants
    times, clock, differential = sweep(first=-40e-12, steps=70)
    dlev, mlev = 0.092, 0.0026
    thresholds = {"data": 0.0, "error": ERROR_GAIN * dlev, "monitor": MONITOR_GAIN * mlev}
    outputs = {name: decisions(times, clock, differential, thresholds[name], *instants[name]) for name in instants}
    common = VDD - 0.2
    columns = {"time": times, "v(clk0)": clock, "v(clkm)": clock, "v(eqp)": common + differential / 2,
               "v(eqn)": common - differential / 2, "v(dlevp)": np.full_like(times, common + dlev / 2),
               "v(dlevn)": np.full_like(times, common - dlev / 2), "v(mlevp)": np.full_like(times, common + mlev / 2),
               "v(mlevn)": np.full_like(times, common - mlev / 2), "v(de)": outputs["data"],
               "v(ee)": outputs["error"], "v(ms)": outputs["monitor"]}
    with open(os.path.join(folder, "aperture.txt"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_fit_reads_each_slicer_at_its_threshold(tmp_path):
    instants = {"data": (7.3e-12, 7.4e-12), "error": (10.8e-12, 3.8e-12), "monitor": (3.8e-12, 10.8e-12)}
    aperture_table(tmp_path, instants)
    found = fit.apertures(str(tmp_path), ERROR_GAIN, MONITOR_GAIN)
    for name, (rising, falling) in instants.items():
        assert found[name].rising == pytest.approx(rising, abs=0.6e-12)
        assert found[name].falling == pytest.approx(falling, abs=0.6e-12)


def test_fit_refuses_an_instant_it_cannot_measure(tmp_path):
    aperture_table(tmp_path, {"data": (7.3e-12, 7.4e-12), "error": (60e-12, 3.8e-12), "monitor": (4e-12, 4e-12)})
    with pytest.raises(fit.FitError, match="error slicer's sampling instant cannot be measured"):
        fit.apertures(str(tmp_path), ERROR_GAIN, MONITOR_GAIN)


def test_fit_refuses_an_instant_far_from_the_crossing(tmp_path):
    aperture_table(tmp_path, {"data": (7.3e-12, 7.4e-12), "error": (10.8e-12, 3.8e-12), "monitor": (4e-12, -33e-12)})
    with pytest.raises(fit.FitError, match="monitor slicer samples a falling input -33"):
        fit.apertures(str(tmp_path), ERROR_GAIN, MONITOR_GAIN)


def test_fit_refuses_a_garbled_run():
    with pytest.raises(MeasureError, match="not a number"):
        fit.apertures(os.path.join(CASES, "aperture_garbled"), ERROR_GAIN, MONITOR_GAIN)


def test_fit_refuses_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        fit.apertures(str(tmp_path), ERROR_GAIN, MONITOR_GAIN)


def triangle():
    # rises from 0 to 100 ps and falls from 100 to 200 ps, 1 mV a ps
    times = np.arange(0.0, 200.5e-12, 0.5e-12)
    return times, np.where(times < 100e-12, times, 200e-12 - times) * 1e9


@pytest.mark.parametrize("rising, falling", [(8e-12, 3e-12), (3e-12, 8e-12)])
def test_each_direction_is_read_at_its_own_instant(rising, falling):
    times, differential = triangle()
    values = sampled_values(times, differential, [40e-12, 140e-12], rising, falling)
    assert values[0] == pytest.approx((40 + rising * 1e12) * 1e-3)
    assert values[1] == pytest.approx((60 - falling * 1e12) * 1e-3)


def test_prediction_moves_with_the_instant():
    # 45 mV at the crossing, 53 mV 8 ps later, against a 50 mV threshold and a 2 mV guard
    times, differential = triangle()
    early, _ = predict_samples(times, differential, [45e-12], 0.050, 0.002)
    late, usable = predict_samples(times, differential, [45e-12], 0.050, 0.002, 8e-12, 3e-12)
    assert early[0] == 0 and late[0] == 1 and usable[0]
