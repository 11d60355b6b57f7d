import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure.offset import decide, flip_point, read_search, search_control
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset as bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LOW, HIGH, STEPS = -0.040, 0.040, 10
RESOLUTION = (HIGH - LOW) / 2**STEPS
FIRST = 20e-12
PERIOD = 20e-12
MOVING = 10e-12
RESET = -0.1
TIMESTEP = 1e-12


def comparator_search(tmp_path, offset):
    # a behavioural comparator that decides 1 above a known offset, searched by ngspice
    deck = "\n".join([
        "comparator with a known offset",
        "vdd vdd 0 0.7",
        "vinp inp 0 0",
        f"bdecide q 0 v = v(inp) > {offset!r} ? 0.7 : 0",
        "rload q 0 1k",
        search_control([("vinp", 1.0)], "v(q)", LOW, HIGH, STEPS, FIRST, PERIOD, MOVING, RESET, TIMESTEP, "records.txt"),
        ".end",
    ])
    (tmp_path / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return read_search(str(tmp_path / "records.txt"), FIRST, PERIOD, TIMESTEP, RESOLUTION)


@pytest.mark.parametrize("offset", [0.0031, -0.0127])
def test_known_offset_found_within_resolution(tmp_path, offset):
    found = comparator_search(tmp_path, offset)
    assert abs(found - offset) <= RESOLUTION / 2 + 1e-9


def test_each_step_is_read_at_its_instant(tmp_path):
    comparator_search(tmp_path, 0.0031)
    finish = np.loadtxt(tmp_path / "records.txt", skiprows=1)[:, 4]
    assert len(finish) == STEPS
    assert np.all(finish >= FIRST + PERIOD * np.arange(STEPS))
    assert np.all(finish <= FIRST + PERIOD * np.arange(STEPS) + TIMESTEP)


@pytest.mark.parametrize("offset", [0.0031, -0.0127])
def test_every_reading_follows_a_decision_of_zero(tmp_path, offset):
    # a comparator whose threshold sits 0.5 mV higher after a 0 than after a 1, so that a search
    # that read decisions after a 1 would land below the higher threshold
    hysteresis = 0.0005
    deck = "\n".join([
        "comparator that keeps its last decision",
        "vdd vdd 0 0.7",
        "vinp inp 0 0",
        f"bdecide q 0 v = v(inp) > {offset + hysteresis!r} - {2 * hysteresis!r} * (v(memory) > 0.35) ? 0.7 : 0",
        "rmemory q memory 1k",
        "cmemory memory 0 1f",
        search_control([("vinp", 1.0)], "v(q)", LOW, HIGH, STEPS, FIRST, PERIOD, MOVING, RESET, TIMESTEP, "records.txt"),
        ".end",
    ])
    (tmp_path / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    found = read_search(str(tmp_path / "records.txt"), FIRST, PERIOD, TIMESTEP, RESOLUTION)
    assert abs(found - (offset + hysteresis)) <= RESOLUTION / 2 + 1e-9


def test_search_that_never_flips_fails(tmp_path):
    with pytest.raises(MeasureError, match="never flipped"):
        comparator_search(tmp_path, 0.055)


def test_flip_point_needs_monotonic_decisions():
    with pytest.raises(MeasureError, match="not monotonic"):
        flip_point([0.0, 0.01, 0.005], [1, 0, 0], 0.01)


def test_flip_point_needs_convergence():
    with pytest.raises(MeasureError, match="did not converge"):
        flip_point([0.0, 0.02], [0, 1], 0.001)


def test_flip_point_is_the_middle_of_the_bracket():
    assert flip_point([0.0, 0.02, 0.01, 0.015], [0, 1, 0, 1], 0.005) == pytest.approx(0.0125)


def test_output_between_rails_fails():
    with pytest.raises(MeasureError, match="not at a rail"):
        decide(np.array([0.0, 0.35]), np.array([0.7, 0.7]))


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "records.txt"
    shutil.copy(os.path.join(CASES, "offset_garbled.txt"), path)
    with pytest.raises(MeasureError, match="not a number"):
        read_search(str(path), 300e-12, 250e-12, TIMESTEP, RESOLUTION)


def test_aborted_transient_fails():
    with pytest.raises(MeasureError, match="search step 2 stopped at"):
        read_search(os.path.join(CASES, "offset_aborted.txt"), 300e-12, 250e-12, TIMESTEP, RESOLUTION)


def test_step_read_late_fails(tmp_path):
    # a pause that never came leaves every later step read at the transient's end
    path = tmp_path / "records.txt"
    path.write_text(" index input output supply finish\n"
                    " 0 0 0.7 0.7 3.001e-10\n"
                    " 1 -0.02 0 0.7 5.501e-10\n"
                    " 2 -0.01 0.7 0.7 2.55e-09\n")
    with pytest.raises(MeasureError, match="search step 2 was read at"):
        read_search(str(path), 300e-12, 250e-12, TIMESTEP, RESOLUTION)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_search(str(tmp_path / "records.txt"), 300e-12, 250e-12, TIMESTEP, RESOLUTION)


def divider_log(tmp_path, control):
    # nets named error and errorb, as in the lane clock's load, print at the start of node table lines
    deck = "\n".join([
        "divider with nets named error",
        "vsupply error 0 0.35",
        "rtop error errorb 1k",
        "rbottom errorb 0 1k",
        ".control",
        "tran 1p 10p 0 1p",
        "print v(error)[0] v(errorb)[0]",
        *control,
        ".endc",
        ".end",
    ])
    (tmp_path / "divider.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", "divider.log", "divider.sp"], cwd=tmp_path,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    return str(tmp_path / "divider.log"), result.returncode


def test_log_with_a_net_named_error_passes(tmp_path):
    log, returncode = divider_log(tmp_path, [])
    with open(log) as handle:
        assert any(line.split()[:1] == ["error"] for line in handle)
    bench.check_log(log, returncode)


def test_log_with_an_ngspice_error_fails(tmp_path):
    log, returncode = divider_log(tmp_path, ["let missing = v(nothere)"])
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.check_log(log, returncode)


def test_missing_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no log"):
        bench.check_log(str(tmp_path / "missing.log"), 0)


@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-11, timestep = 1.25e-23: trouble with node \"q\"",
    "tran simulation(s) aborted",
    "Error: no such vector v(q)",
    "Error on line 12 :",
])
def test_ngspice_messages_are_errors(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Initial Transient Solution\nerror    0.347461\n{line}\n")
    assert bench.ngspice_errors(str(log)) == [line]


def cells_text(names):
    return "\n".join(f".subckt {name} a b\nrload a b 1k\n.ends {name}" for name in names) + "\n"


def test_netlist_without_the_reference_dac_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text(["slicer", "slicer_ref", "clk_cmos"]))
    with pytest.raises(bench.BenchError, match="ref_dac"):
        bench.slicer_cell(str(netlist))


def test_deck_keeps_the_clk180_slicers_and_the_companion_off_the_search(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells_text(["slicer", "slicer_ref", "clk_cmos", "ref_dac"]).replace(
        "rload a b 1k", "ninp a b a a nmos_lvt l=21n nfin=32", 1))
    text = bench.deck(1, "header.spice", str(netlist), bench.slicer_cell(str(netlist)), "records.txt")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines["xclock"][1:3] == ["oddp", "oddn"]
    assert lines["xslicer"][1:3] == ["inp", "inn"]
    assert lines["xerror"][1:5] == ["inp", "inn", "dlevp", "dlevn"]
    assert float(lines["voddp"][3]) == pytest.approx(bench.ODD_INPUT / 2)
    assert float(lines["voddn"][3]) == pytest.approx(-bench.ODD_INPUT / 2)
    bits = [lines[f"vdlev{index}"][3] != "0" for index in range(5)]
    assert sum(bit << index for index, bit in enumerate(bits)) == bench.DLEV_CODE
