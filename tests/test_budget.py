import math
import os
import shutil
import subprocess
import sys

import pytest

from budget import link_budget
from budget.link_budget import BudgetError, Run

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASE = os.path.join(ROOT, "tests", "cases", "budget_run")


def spec_folder(tmp_path):
    # the case keeps its bench logs as .txt, since the ignore rule for logs would leave them out of git
    spec = tmp_path / "spec"
    shutil.copytree(CASE, spec)
    for folder, _, files in os.walk(spec):
        for name in files:
            if name.endswith(".txt"):
                os.rename(os.path.join(folder, name), os.path.join(folder, name[:-4] + ".log"))
    return spec


def lines_of(run):
    return {line.item: line for lines in link_budget.budget(run).values() for line in lines}


def replace_row(spec, row, where, value):
    path = spec / "values.csv"
    text = path.read_text().splitlines()
    prefix = f"{row},{where},"
    found = [index for index, line in enumerate(text) if line.startswith(prefix)]
    assert len(found) == 1
    unit = text[found[0]].split(",")[3]
    text[found[0]] = f"{row},{where},{value},{unit},schematic"
    path.write_text("\n".join(text) + "\n")


def test_return_loss_by_hand():
    # 50 ohm with C: reflection -jx / (2 + jx), x = 2 pi f R C
    x = 2 * math.pi * 8e9 * 50 * 230e-15
    assert link_budget.return_loss_db(50, 230e-15) == pytest.approx(-20 * math.log10(x / math.hypot(2, x)), rel=1e-9)
    assert link_budget.return_loss_db(50, 230e-15) == pytest.approx(11.13, abs=0.01)
    assert link_budget.return_loss_db(57.5, 0) == pytest.approx(-20 * math.log10(7.5 / 107.5), rel=1e-9)


def test_capacitance_for_ten_db_at_slow():
    assert link_budget.capacitance_for(10, 57.5) == pytest.approx(242e-15, abs=0.5e-15)
    loss = link_budget.return_loss_db(57.5, 230e-15)
    assert loss == pytest.approx(10.38, abs=0.01)
    assert link_budget.capacitance_for(loss, 57.5) == pytest.approx(230e-15, rel=1e-9)


def test_capacitance_for_refuses_a_termination_that_misses_alone():
    with pytest.raises(BudgetError, match="150 ohm alone"):
        link_budget.capacitance_for(10, 150)


def test_offset_sums():
    assert link_budget.pair_sigma_mv(2) == pytest.approx(10)
    assert link_budget.pair_sigma_mv(8) == pytest.approx(5)
    assert link_budget.pair_sigma_mv(24) == pytest.approx(2.887, abs=1e-3)
    assert link_budget.design_sigma_mv(3, 4) == pytest.approx(5)
    assert link_budget.design_sigma_mv(4, 3) == pytest.approx(5)
    assert link_budget.decision_level_mv(4) == pytest.approx(22)
    sigma = link_budget.design_sigma_mv(link_budget.pair_sigma_mv(24), 3)
    assert sigma == pytest.approx(4.16, abs=0.01)
    assert link_budget.decision_level_mv(sigma) == pytest.approx(22.49, abs=0.01)


def test_timing_sum():
    assert link_budget.timing_sum_ps(link_budget.TIMING_PS) == pytest.approx(10)
    assert link_budget.timing_sum_ps({"a": 1.5, "b": 2.25}) == pytest.approx(3.75)
    assert sum(link_budget.REVIEW_M2_PS) == pytest.approx(23.65)


def test_budget_alone_has_no_status():
    lines = lines_of(None)
    assert lines["sum of the items"].plan == pytest.approx(10)
    assert lines["capacitance a side for 10 dB at 8 GHz"].plan == pytest.approx(241.85, abs=0.01)
    assert all(line.status() == "" for line in lines.values())


def test_run_of_the_case(tmp_path):
    lines = lines_of(Run(str(spec_folder(tmp_path) / "values.csv")))
    assert lines["return loss at slow"].measured.value == pytest.approx(10.2354)
    assert lines["return loss at slow"].status() == "within"
    assert lines["CTLE boost at slow"].status() == "within"
    assert lines["slicer offset sigma"].measured.value == pytest.approx(3.3965)
    assert lines["3 sigma plus 10 mV sensitivity"].measured.value == pytest.approx(20.19, abs=0.01)
    assert lines["eye half-height at slow"].measured.value == pytest.approx(77.98, abs=0.01)
    assert lines["clock spacing"].measured.value == pytest.approx(9.2672, abs=1e-3)
    assert lines["clock spacing"].status() == "outside"
    assert lines["quantisation"].measured.value == pytest.approx(8.02503 / 360 * 125 / 2, rel=1e-6)
    assert lines["dither"].measured.value == pytest.approx(3.288 * 125 / 64 / 2, rel=1e-6)
    assert lines["dither"].status() == "outside"
    assert lines["model to transistor"].measured.value == pytest.approx(0)
    assert lines["lock-to-centre offset"].measured.value == pytest.approx(9.967)
    assert lines["half-width where the slow eye clears 23 mV"].measured.value == pytest.approx(0.657993 * 62.5 / 2)
    total = lines["sum with the lock-to-centre offset"]
    assert total.measured.value == pytest.approx(1.393 + 9.267 + 2 + 0 + 3.211 + 9.967, abs=0.01)
    assert total.bound == pytest.approx(20.56, abs=0.01)
    assert total.status() == "outside"
    assert lines["the review's case M2 at slow, against its 20.6 ps"].status() == "outside"


def test_a_figure_moved_across_its_budget(tmp_path):
    spec = spec_folder(tmp_path)
    replace_row(spec, "return_loss", "ss_0v665_125c", 9.8)
    replace_row(spec, "clock_spacing_3sigma", "ss_0v665_125c", 1.5)
    lines = lines_of(Run(str(spec / "values.csv")))
    assert lines["return loss at slow"].status() == "outside"
    assert lines["capacitance a side for 10 dB at 8 GHz"].status() == "outside"
    assert lines["clock spacing"].measured.value == pytest.approx(0.75)
    assert lines["clock spacing"].status() == "within"


def test_a_return_loss_beyond_the_termination_alone_fits_no_capacitance(tmp_path):
    spec = spec_folder(tmp_path)
    replace_row(spec, "return_loss", "ss_0v665_125c", 30)
    lines = lines_of(Run(str(spec / "values.csv")))
    assert lines["return loss at slow"].status() == "within"
    assert "no R parallel C fits" in lines["capacitance a side for 10 dB at 8 GHz"].status()


@pytest.mark.parametrize("order", [(10.5, 10.2), (10.2, 10.5)])
def test_worst_return_loss_in_both_orders(tmp_path, order):
    spec = spec_folder(tmp_path)
    replace_row(spec, "return_loss", "ss_0v665_125c", order[0])
    with open(spec / "values.csv", "a") as handle:
        handle.write(f"return_loss,ss_0v665_125c,{order[1]},dB,schematic\n")
    assert lines_of(Run(str(spec / "values.csv")))["return loss at slow"].measured.value == pytest.approx(10.2)


@pytest.mark.parametrize("order", [(3.0, 18.0), (18.0, 3.0)])
def test_worst_spacing_in_both_orders(tmp_path, order):
    spec = spec_folder(tmp_path)
    replace_row(spec, "clock_spacing_3sigma", "ss_0v665_125c", order[0])
    with open(spec / "values.csv", "a") as handle:
        handle.write(f"clock_spacing_3sigma,ss_0v665_125c,{order[1]},ps,schematic\n")
    assert lines_of(Run(str(spec / "values.csv")))["clock spacing"].measured.value == pytest.approx(9.0)


def test_wire_loads_are_kept_apart(tmp_path):
    spec = spec_folder(tmp_path)
    doubled = lines_of(Run(str(spec / "values.csv"), wire=2))
    assert doubled["return loss at slow"].measured.value == pytest.approx(10.2307)
    assert doubled["slicer offset sigma"].measured.value == pytest.approx(3.39396)
    assert doubled["clock spacing"].measured is None
    assert "no clock_spacing_3sigma row" in doubled["clock spacing"].status()
    assert doubled["dither"].measured is None


def test_a_missing_row_is_said_and_never_zero(tmp_path):
    spec = spec_folder(tmp_path)
    path = spec / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("pi_step,")))
    lines = lines_of(Run(str(path)))
    assert lines["quantisation"].measured is None
    assert lines["quantisation"].status() == "no figure (no pi_step row at ss_0v665_125c)"
    items = lines["sum of the items"]
    assert items.measured.value == pytest.approx(1 + 9.267 + 2 + 0 + 3.211, abs=0.01)
    assert "quantisation and aperture at the plan's figure" in items.measured.source


def test_missing_bench_logs_are_said(tmp_path):
    spec = spec_folder(tmp_path)
    shutil.rmtree(spec / "model")
    lines = lines_of(Run(str(spec / "values.csv")))
    assert "no dither_codes" in lines["dither"].status()
    assert "no lock_to_centre_worst_ps" in lines["lock-to-centre offset"].status()


def test_missing_values_file_fails(tmp_path, capsys):
    assert link_budget.main(["--values", str(tmp_path / "values.csv")]) == 1
    assert "does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", "does not begin with the header"),
    ("row,value\nreturn_loss,10\n", "does not begin with the header"),
    ("row,where,value,unit,netlist\n", "holds no rows"),
    ("row,where,value,unit,netlist\nreturn_loss,ss_0v665_125c,ten,dB,schematic\n", "'ten' is not a number"),
    ("row,where,value,unit,netlist\nreturn_loss,ss_0v665_125c,10.2\n", "line 2 has 3 fields"),
    ("row,where,value,unit,netlist\nreturn_loss,ss_0v665_125c,nan,dB,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\nreturn_loss,ss_0v665_125c wire=x,10.2,dB,schematic\n", "corner and its settings"),
    ("row,where,value,unit,netlist\nreturn_loss,ss_0v665_125c temp=,10.2,dB,schematic\n", "corner and its settings"),
    ("row,where,value,unit,netlist\nreturn_loss,ss_0v665_125c -40,10.2,dB,schematic\n", "corner and its settings"),
    ("row,where,value,unit,netlist\nreturn_loss, ,10.2,dB,schematic\n", "names no corner"),
])
def test_garbled_values_fail(tmp_path, capsys, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    assert link_budget.main(["--values", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_a_row_at_its_own_temperature_is_not_the_corners(tmp_path):
    # the same row at the same corner with a crossing's temperature must not stand in for the corner's figure
    spec = spec_folder(tmp_path)
    path = spec / "values.csv"
    path.write_text(path.read_text() + "return_loss,ss_0v665_125c temp=-40,9.5,dB,schematic\n")
    lines = lines_of(Run(str(path)))
    assert lines["return loss at slow"].measured.value == pytest.approx(10.2354)
    text = path.read_text().replace("return_loss,ss_0v665_125c,10.2354,", "return_loss,ss_0v665_125c temp=125,10.2354,")
    path.write_text(text)
    lines = lines_of(Run(str(path)))
    assert "return loss at slow" not in lines
    assert lines["return loss at slow with the pads alone (57.5 ohm, 230 fF)"].missing == "no return_loss row at ss_0v665_125c"


def test_garbled_bench_log_fails(tmp_path):
    spec = spec_folder(tmp_path)
    log = spec / "model" / "ss_0v665_125c" / "command.log"
    log.write_text(log.read_text().replace("dither_codes = 3.288", "dither_codes = many"))
    with pytest.raises(BudgetError, match="dither_codes = 'many' is not a number"):
        link_budget.budget(Run(str(spec / "values.csv")))


def test_a_figure_printed_twice_apart_fails(tmp_path):
    spec = spec_folder(tmp_path)
    log = spec / "model" / "ss_0v665_125c" / "command.log"
    log.write_text(log.read_text() + "dither_codes = 2.5\n")
    with pytest.raises(BudgetError, match="dither_codes 2 times"):
        link_budget.budget(Run(str(spec / "values.csv")))


def test_command_line(tmp_path):
    spec = spec_folder(tmp_path)
    done = subprocess.run([sys.executable, os.path.join(ROOT, "budget", "link_budget.py"), "--values",
                           str(spec / "values.csv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "within (row return_loss, ss_0v665_125c wire=1)" in done.stdout
    assert "no figure (no row measures the channel)" in done.stdout
    assert "outside (half of row clock_spacing_3sigma" in done.stdout
