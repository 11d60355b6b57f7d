import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_runs  # noqa: E402
from measure.waveform import crossings  # noqa: E402


def levels_text(codes=range(32)):
    return "".join(f"dac_code {code} {code * 0.15 / 31:.6g} {-0.08 + code * 0.16 / 31:.6g}\n" for code in codes)


def test_levels_are_read_in_order():
    rows = model_runs.dac_levels_of(levels_text())
    assert len(rows) == 32
    assert rows[0] == (0, 0.0, -0.08)
    assert rows[31][1] == pytest.approx(0.15)
    assert rows[31][2] == pytest.approx(0.08)


def test_missing_code_fails():
    with pytest.raises(model_runs.BenchError, match="not 0 to 31"):
        model_runs.dac_levels_of(levels_text(code for code in range(32) if code != 20))


def test_line_cut_by_a_note_fails():
    text = levels_text().replace("dac_code 20 ", "dac_code 20 Note: Starting dynamic gmin stepping\n")
    with pytest.raises(model_runs.BenchError, match="not a code and two levels"):
        model_runs.dac_levels_of(text)


def test_level_that_is_not_a_number_fails():
    text = levels_text().replace("dac_code 5 ", "dac_code 5 x")
    with pytest.raises(model_runs.BenchError, match="not a number"):
        model_runs.dac_levels_of(text)


def test_aperture_edges_cross_zero_at_their_planned_instants():
    points = model_runs.aperture_edges(40e-12)
    times, levels = (np.array(values) for values in zip(*points))
    assert np.all(np.diff(times) > 0)
    grid = np.arange(0.0, times[-1], 0.05e-12)
    differential = np.interp(grid, times, levels)
    period = 125e-12
    rising = crossings(grid, differential, 0.0, rising=True)
    falling = crossings(grid, differential, 0.0, rising=False)
    steps = model_runs.APERTURE_STEPS
    assert len(rising) == len(falling) == steps
    planned = (2 + 2 * np.arange(steps)) * period + 40e-12 + model_runs.APERTURE_FIRST + np.arange(steps) * 1e-12
    assert np.allclose(rising, planned, atol=0.05e-12)
    assert np.allclose(falling, planned + period + model_runs.APERTURE_FALLING_LAG, atol=0.05e-12)


def test_aperture_edges_reach_the_error_threshold_slowly():
    # past the knee the edge climbs at the slow slope, so 100 mV lies 26 ps after 0 when rising
    points = model_runs.aperture_edges(40e-12)
    times, levels = (np.array(values) for values in zip(*points))
    grid = np.arange(0.0, 2e-9, 0.05e-12)
    differential = np.interp(grid, times, levels)
    zero = crossings(grid, differential, 0.0, rising=True)[0]
    threshold = crossings(grid, differential, 0.100, rising=True)[0]
    assert threshold - zero == pytest.approx(0.080 / 5.3e9 + 0.020 / 1.8e9, abs=0.1e-12)


def test_aperture_deck_drives_the_slicers_through_a_source_impedance():
    lines, _ = model_runs.aperture_deck("header.spice", "cells.spice", 0.7, [(0.0, -0.13), (1e-9, -0.13)], 1e-9)
    assert "tran 1p 1e-09 0 1p" in lines
    assert "rinputp inputsourcep eqp {390*rscale}" in lines
    assert not any(line.split()[0].startswith("v") and "eqp" in line.split()[1:3] for line in lines if line.strip())


def test_lane_channel_is_the_nominal_one_by_default(monkeypatch):
    monkeypatch.delenv("REUMON_CHANNEL", raising=False)
    assert model_runs.lane_channel() == "nominal"


def test_lane_channel_follows_the_environment(monkeypatch):
    monkeypatch.setenv("REUMON_CHANNEL", "connector")
    lines, _ = model_runs.eye_deck("header.spice", "cells.spice", model_runs.lane_channel(), 10e-9)
    assert any(line.endswith("channel/channel_connector.sp") for line in lines)
    assert "xchannel txp txn padp padn channel_connector" in lines


def test_unknown_lane_channel_fails(monkeypatch):
    monkeypatch.setenv("REUMON_CHANNEL", "long")
    with pytest.raises(model_runs.BenchError, match="not one of nominal, connector"):
        model_runs.lane_channel()
