import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
from measure.demux_check import DATA_COLUMNS, ERROR_COLUMNS, MONITOR_COLUMNS  # noqa: E402
from measure.threshold import COLUMNS  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402
from test_demux_latency import FIRST_EDGE, PERIOD, RELEASE, VDD, demux_outputs  # noqa: E402
from test_threshold import records  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def threshold_table(folder, error_gain, monitor_gain):
    table = records(error_gain, monitor_gain)
    with open(os.path.join(folder, "thresholds.txt"), "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for row in zip(*(table[name] for name in COLUMNS)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("error_gain, monitor_gain", [(1.105, 2.859), (1.3, 2.2)])
def test_threshold_gains_are_read(tmp_path, error_gain, monitor_gain):
    threshold_table(tmp_path, error_gain, monitor_gain)
    error, monitor, common = fit.threshold_gains(str(tmp_path))
    assert error == pytest.approx(error_gain, rel=0.01)
    assert monitor == pytest.approx(monitor_gain, rel=0.01)
    assert common == pytest.approx(454, abs=0.1)


@pytest.mark.parametrize("error_gain, monitor_gain, use", [(0.55, 2.859, "error"), (1.7, 2.859, "error"),
                                                             (1.105, 1.9, "monitor"), (1.105, 3.7, "monitor")])
def test_threshold_gain_outside_its_range_is_refused(tmp_path, error_gain, monitor_gain, use):
    threshold_table(tmp_path, error_gain, monitor_gain)
    with pytest.raises(fit.FitError, match=f"{use} slicer's threshold gain"):
        fit.threshold_gains(str(tmp_path))


def test_garbled_threshold_run_fails(tmp_path):
    threshold_table(tmp_path, 1.105, 2.859)
    path = tmp_path / "thresholds.txt"
    path.write_text(path.read_text().replace("e-01 ", "e-0x ", 1))
    with pytest.raises(MeasureError, match="not a number"):
        fit.threshold_gains(str(tmp_path))


def test_missing_threshold_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        fit.threshold_gains(str(tmp_path))


def clock(time, phase):
    return VDD * (np.mod(time - phase, PERIOD) < PERIOD / 2)


def demux_run(folder, latency, placed_after=35e-12):
    # clk0 and clk180 cross at the instants of the even and odd bits, which are placed after them
    time, clk1g, data, error, monitor, _, instants = demux_outputs(latency)
    columns = {"time": time, "v(clk0)": clock(time, FIRST_EDGE), "v(clk180)": clock(time, FIRST_EDGE + PERIOD / 2),
               "v(clk1g)": clk1g, "v(rst)": VDD * (time < RELEASE)}
    for names, values in ((DATA_COLUMNS, data), (ERROR_COLUMNS, error), (MONITOR_COLUMNS, monitor)):
        columns.update({f"v({name})": value for name, value in zip(names, values)})
    with open(os.path.join(folder, "demux.txt"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "demux_plan.txt"), "w") as handle:
        handle.write("bit placed release\n")
        inside = instants[instants + placed_after < time[-1] - PERIOD]
        for index, instant in enumerate(inside[:len(inside) // 2 * 2]):
            handle.write(f"{index} {instant + placed_after:.9e} {RELEASE:.9e}\n")


def test_demux_latency_is_taken_from_the_bit_at_the_ctle_output(tmp_path):
    demux_run(tmp_path, 1.25e-9)
    latency, words = fit.demux_latency(str(tmp_path), 7e-12)
    assert latency == pytest.approx(1243, abs=3)
    assert words >= 2


@pytest.mark.parametrize("latency", [0.6e-9, 4.3e-9])
def test_demux_latency_outside_its_range_is_refused(tmp_path, latency):
    demux_run(tmp_path, latency)
    with pytest.raises(fit.FitError, match="outside 1000 to 4000 ps"):
        fit.demux_latency(str(tmp_path), 7e-12)


def test_demux_bits_placed_after_a_stopped_clock_fail(tmp_path):
    demux_run(tmp_path, 1.25e-9, placed_after=70e-12)
    with pytest.raises(fit.FitError, match="clock stopped"):
        fit.demux_latency(str(tmp_path), 7e-12)


def test_garbled_demux_run_fails(tmp_path):
    demux_run(tmp_path, 1.25e-9)
    path = tmp_path / "demux.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        fit.demux_latency(str(tmp_path), 7e-12)


def test_missing_demux_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        fit.demux_latency(str(tmp_path), 7e-12)
