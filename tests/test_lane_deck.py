import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bench_setup  # noqa: E402


def test_dac_level_at_a_code():
    positive, negative = bench_setup.dac_level(19, 0.0, 0.150, 0.7)
    assert positive - negative == pytest.approx(0.150 * 19 / 31, abs=1e-9)
    assert (positive + negative) / 2 == pytest.approx(0.5, abs=1e-9)


def test_dac_level_of_a_signed_range_crosses_zero():
    low = bench_setup.dac_level(0, -0.080, 0.080, 0.7)
    high = bench_setup.dac_level(31, -0.080, 0.080, 0.7)
    assert low[0] - low[1] == pytest.approx(-0.080, abs=1e-9)
    assert high[0] - high[1] == pytest.approx(0.080, abs=1e-9)


def test_dac_level_scales_with_the_supply():
    positive, negative = bench_setup.dac_level(31, 0.0, 0.150, 0.665)
    assert positive - negative == pytest.approx(0.150 * 0.665 / 0.7, abs=1e-9)
    assert (positive + negative) / 2 == pytest.approx(0.665 * 5 / 7, abs=1e-9)


def test_dac_start_names_both_outputs():
    line, = bench_setup.dac_start("xrx.dlev", 19, 0.0, 0.150, 0.7)
    assert line == ".ic v(xrx.dlevp)=0.545968 v(xrx.dlevn)=0.454032"


def test_code_driver_sets_each_bit():
    lines = bench_setup.code_sources("dlev", 2, 2)
    assert lines[0].startswith("ndlev0up dlev0 bench bench bench pmos_lvt ")
    assert lines[1].startswith("ndlev0down dlev0 bench 0 0 nmos_lvt ")
    assert lines[3].startswith("ndlev1up dlev1 0 bench bench pmos_lvt ")
    assert lines[4].startswith("ndlev1down dlev1 0 0 0 nmos_lvt ")
    assert "cwdlev1 dlev1 0 {cwire}" in lines


def test_code_driver_carries_junctions():
    for line in bench_setup.code_sources("boost", 3, 5):
        if line.startswith("n"):
            assert "asej={2*918e-18}" in line and "pdej={2*122e-9}" in line


FAKE_NGSPICE = """#!/bin/sh
deck="$2"
echo call >> calls.txt
if grep -q reltol "$deck" && [ "$MODE" = repeat ]; then echo run_done; exit 0; fi
if [ "$MODE" = error ]; then echo "Error: no such model"; exit 1; fi
echo "doAnalyses: TRAN:  Timestep too small; time = 1.35e-10"
echo run_done
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    script = binary / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def test_stopped_step_is_repeated_with_tight_tolerances(fake_ngspice, monkeypatch):
    monkeypatch.setenv("MODE", "repeat")
    bench_setup.run_ngspice(str(fake_ngspice), "eye", ["* deck"], "run_done")
    assert (fake_ngspice / "calls.txt").read_text().count("call") == 2
    assert bench_setup.TIGHT_TOLERANCES in (fake_ngspice / "eye.sp").read_text()
    assert "Timestep too small" in (fake_ngspice / "eye_first.log").read_text()


def test_step_stopped_twice_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("MODE", "twice")
    with pytest.raises(bench_setup.BenchError, match="timestep too small|Timestep too small"):
        bench_setup.run_ngspice(str(fake_ngspice), "eye", ["* deck"], "run_done")
    assert (fake_ngspice / "calls.txt").read_text().count("call") == 2


def test_other_failure_is_not_repeated(fake_ngspice, monkeypatch):
    monkeypatch.setenv("MODE", "error")
    with pytest.raises(bench_setup.BenchError, match="no such model"):
        bench_setup.run_ngspice(str(fake_ngspice), "eye", ["* deck"], "run_done")
    assert (fake_ngspice / "calls.txt").read_text().count("call") == 1


def test_dac_ladder_series_resistor_is_positive_for_both_ranges():
    text = open(os.path.join(ROOT, "circuits", "ref_dac.sp")).read()
    values = dict(re.findall(r"^\.param (rladder|rout)=(\d+)k$", text, re.MULTILINE))
    ladder, output = float(values["rladder"]), float(values["rout"])
    for low, high in ((bench_setup.DLEV_LOW, bench_setup.DLEV_HIGH), (bench_setup.MLEV_LOW, bench_setup.MLEV_HIGH)):
        share = 32 * (high - low) / (62 * 0.7)
        assert output / share - ladder > 0
    assert output / (32 * 0.170 / (62 * 0.7)) - ladder < 0


def test_clock_drivers_keep_the_polarity_and_grow():
    lines = bench_setup.clock_drivers("clocksource0", "clk0")
    assert lines[0].startswith("nclk0driver0up clk0middle clocksource0 bench bench pmos_lvt l=21n nfin=4 ")
    assert lines[3].startswith("nclk0driver1up clk0 clk0middle bench bench pmos_lvt l=21n nfin=8 ")
    assert lines[4].startswith("nclk0driver1down clk0 clk0middle 0 0 nmos_lvt l=21n nfin=8 ")
    assert all("asej=" in line for line in lines if line.startswith("n"))


SLICER_CELLS = """.subckt slicer inp inn clk q qb vdd vss
ntail tail clk vss vss nmos_lvt l=21n nfin=24 asej={24*918e-18}
ninp xn inp tail vss nmos_lvt l=21n nfin=32
nprechargen outn clk vdd vdd pmos_lvt l=21n nfin=4
.ends slicer
.subckt slicer_ref inp inn refp refn clk q qb vdd vss refratio=1
ntailp sourcep clk vss vss nmos_lvt l=21n nfin=16
nreftailp refsourcep clk vss vss nmos_lvt l=21n nfin={16*refratio}
+ asej={16*refratio*918e-18}
nkeep q qb vdd vdd pmos_rvt l=21n nfin=1
.ends slicer_ref
"""


def test_clock_gates_keep_only_the_clocked_devices(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER_CELLS)
    lines = bench_setup.clock_gate_cells(str(netlist))
    assert lines[0] == ".subckt slicer_clock_gates clk vdd vss"
    assert "ntail vss clk vss vss nmos_lvt l=21n nfin=24 asej={24*918e-18}" in lines
    assert "nprechargen vdd clk vdd vdd pmos_lvt l=21n nfin=4" in lines
    assert ".subckt slicer_ref_clock_gates clk vdd vss params: refratio=1" in lines
    assert "nreftailp vss clk vss vss nmos_lvt l=21n nfin={16*refratio} asej={16*refratio*918e-18}" in lines
    assert not any(line.startswith(("ninp", "nkeep")) for line in lines)


def test_clock_gates_of_a_missing_cell_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER_CELLS.split(".subckt slicer_ref")[0])
    with pytest.raises(bench_setup.BenchError, match="no .subckt slicer_ref"):
        bench_setup.clock_gate_cells(str(netlist))


def test_clock_gates_of_a_cell_without_clocked_devices_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SLICER_CELLS.replace(" clk vss vss nmos_lvt l=21n nfin=24", " inp vss vss nmos_lvt l=21n nfin=24")
                       .replace("nprechargen outn clk", "nprechargen outn inp"))
    with pytest.raises(bench_setup.BenchError, match="no device of the slicer cell"):
        bench_setup.clock_gate_cells(str(netlist))


def test_transient_writes_times_with_enough_digits():
    lines = bench_setup.transient_control("v(a)", 1e-9, "a.txt", "done")
    assert lines.index("set numdgt=16") < lines.index("wrdata a.txt v(a)")
