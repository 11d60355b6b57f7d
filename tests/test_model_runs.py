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
    lines, _ = model_runs.eye_deck("header.spice", "cells.spice", model_runs.lane_channel(), 10e-9, 0.7, 0.42, 0.45)
    assert any(line.endswith("channel/channel_connector.sp") for line in lines)
    assert "xchannel txp txn padp padn channel_connector" in lines


def test_unknown_lane_channel_fails(monkeypatch):
    monkeypatch.setenv("REUMON_CHANNEL", "long")
    with pytest.raises(model_runs.BenchError, match="not one of nominal, connector"):
        model_runs.lane_channel()


def test_burst_holds_the_bits_that_the_fit_needs():
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import fit
    assert model_runs.BURST_BITS >= fit.TAPS + fit.SMALLEST_EYE_BITS + 1
    assert model_runs.BURST_START >= 1937.5e-12 + 62.5e-12


def test_demux_bits_follow_their_clocks():
    streams, inputs, placed, release = model_runs.demux_plan([77e-12, 14.5e-12], 6e-9)
    delay = model_runs.DEMUX_SLICER_DELAY
    bits, changes = inputs["de"]
    assert np.allclose(changes[:3], np.array([77e-12, 202e-12, 327e-12]) + delay)
    bits, changes = inputs["do"]
    # clk180's crossing after clk0's, not the one before it
    assert np.allclose(changes[:2], np.array([139.5e-12, 264.5e-12]) + delay)
    assert np.allclose(placed[:4], np.array([77e-12, 139.5e-12, 202e-12, 264.5e-12]) + delay)
    assert list(inputs["de"][0]) == list(streams["data"][0::2][:len(inputs["de"][0])])
    assert list(inputs["eo"][0]) == list(streams["error"][1::2][:len(inputs["eo"][0])])
    assert release == pytest.approx(77e-12 + 2.25 * 125e-12)
    assert placed[-1] < 6e-9


def test_demux_sources_carry_the_complement_with_real_edges():
    lines = model_runs.stream_source("de", [1, 1, 0], [0.1e-9, 0.2e-9, 0.3e-9])
    assert lines[0] == "vdesource desource 0 pwl(0 0 2.925e-10 0 3.075e-10 {vdd})"
    assert lines[1].startswith("ndeup de desource bench bench pmos_lvt l=21n nfin=4 asej=")


def test_threshold_deck_is_the_slicer_ref_bench_on_the_corner():
    lines = model_runs.threshold_deck("header.spice", "cells.spice")
    bench = open(os.path.join(ROOT, "benches", "slicer_ref.sp")).read()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert sum(line.startswith(".param cwire=") for line in lines) == 1
    assert "foreach code 0 8 16 31" in lines and "foreach code 0 8 16 31" in bench
    assert f".include {model_runs.ROOT}/benches/lane_clock.inc" in lines
    assert [line for line in lines if line.strip()][-1] == ".endc"


def test_eye_deck_ramps_the_slice_supply_from_held_levels():
    lines, vectors = model_runs.eye_deck("header.spice", "cells.spice", "nominal", 11.7e-9, 0.7, 0.41, 0.49)
    assert "vsupply vdd 0 pwl(0 0 1e-10 {vdd})" in lines
    assert "vbench bench 0 {vdd}" in lines
    assert ".ic v(padp)=0.49 v(padn)=0.49 v(xterm.common)=0.49" in lines
    assert ".ic v(nbias)=0.41" in lines
    assert any(line.startswith(".ic v(dlevp)=") for line in lines)
    assert "tran 1p 1.17e-08 0 1p" in lines
    assert vectors == ["v(eqp)", "v(eqn)", "v(padp)"]
