import glob
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import clock_spacing  # noqa: E402
import lane  # noqa: E402
from bench_setup import BenchError  # noqa: E402


@pytest.fixture
def netlist(tmp_path):
    # the cells as signoff hands them to a command bench, every leaf block in one file
    path = tmp_path / "cells.sp"
    leaves = [name for name in sorted(glob.glob(os.path.join(ROOT, "circuits", "*.sp")))
              if os.path.basename(name) not in ("rx_slice.sp", "ctle.sp", "demux.sp")]
    path.write_text("\n".join(open(name).read() for name in leaves))
    return str(path)


def offsets(lines):
    return sorted(float(value) for value in re.findall(r"delvtrand=(\S+)", "\n".join(lines)))


def test_lane_slice_carries_the_clock_spacing_offsets_of_its_seed(tmp_path, netlist):
    path = lane.mismatched_slice(str(tmp_path), netlist, 7)
    text = open(path).read()
    for name in lane.CLOCK_PATH:
        assert not re.search(rf"(?m)^{name}\s", text)
    definitions = clock_spacing.read_subcircuits(open(netlist).read())
    bench = clock_spacing.deck(7, "header.sp", netlist, definitions, 0.665, "records.txt").splitlines()
    assert offsets(text.splitlines()) == offsets(bench)
    assert offsets(text.splitlines()) != offsets(open(lane.mismatched_slice(str(tmp_path), netlist, 8)).read().splitlines())


def test_lane_slice_keeps_the_rest_of_the_slice(tmp_path, netlist):
    text = open(lane.mismatched_slice(str(tmp_path), netlist, 3)).read()
    assert re.search(r"(?m)^xpi_monitor .* pi$", text)
    assert re.search(r"(?m)^xcmos_monitor pimonp pimonn clkm clkmb vdd vss clk_cmos$", text)
    assert f".include {ROOT}/circuits/ctle.sp" in text
    assert re.search(r"(?m)^n\S+ \S+ clkip ", text), "the data interpolator's pairs keep the slice's clock nets"


def test_lane_slice_without_a_cell_fails(tmp_path, netlist):
    text = open(netlist).read().replace(".subckt clk_cmos", ".subckt other_cmos").replace(".ends clk_cmos",
                                                                                        ".ends other_cmos")
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(text)
    with pytest.raises(BenchError, match="clk_cmos"):
        lane.mismatched_slice(str(tmp_path), str(garbled), 3)


def test_clock_seed_from_the_environment(monkeypatch):
    monkeypatch.delenv("REUMON_CLOCK_SEED", raising=False)
    assert lane.clock_seed() is None
    monkeypatch.setenv("REUMON_CLOCK_SEED", "17")
    assert lane.clock_seed() == 17


@pytest.mark.parametrize("text", ["0", "31", "seven", "-3", "2.5"])
def test_clock_seed_outside_the_bench_fails(monkeypatch, text):
    monkeypatch.setenv("REUMON_CLOCK_SEED", text)
    with pytest.raises(BenchError, match="REUMON_CLOCK_SEED"):
        lane.clock_seed()
