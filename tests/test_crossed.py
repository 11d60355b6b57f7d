import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.crossed import main, read_run, table
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossed"


def run_folder(root, bench, crossing, log, exit_code="0", cpu="61.25 0.50"):
    folder = root / bench / crossing
    folder.mkdir(parents=True)
    if log is not None:
        shutil.copy(CASES / log, folder / "sim.log")
    if exit_code is not None:
        (folder / "exit.txt").write_text(exit_code + "\n")
    if cpu is not None:
        (folder / "cpu.txt").write_text(cpu + "\n")
    return folder


def test_known_rows_and_cpu(tmp_path):
    run = read_run(run_folder(tmp_path, "rl", "ss_0v665_m40c", "rl.txt"))
    assert run["cpu"] == pytest.approx(61.75)
    assert [row["name"] for row in run["rows"]] == ["return_loss", "return_loss_wire2"]
    assert run["rows"][0]["value"] == pytest.approx(10.2185)
    assert run["rows"][0]["unit"] == "dB"
    assert run["rows"][0]["limit"] == "at least 10"
    text = table([run])
    assert "return_loss and return_loss_wire2 10.22 dB (at least 10, met on the schematic)" in text
    assert "61.8" in text


def test_rows_without_unit_and_extra_figures(tmp_path):
    run = read_run(run_folder(tmp_path, "pi", "ss_0v665_125c_passives_low", "pi.txt"))
    names = {row["name"]: row for row in run["rows"]}
    assert names["pi_monotonic"]["value"] == 0 and names["pi_monotonic"]["unit"] == ""
    assert names["pi_codes"]["limit"] == "at least 64, at most 64"
    assert run["extra"] == {"lost_edges": 1, "extra_edges": 0}
    assert "pi_monotonic 0 (at most 0, met on the schematic)" in table([run])


def test_rows_at_the_crossing_with_its_temperature(tmp_path):
    run = read_run(run_folder(tmp_path, "slicer", "ff_0v665_125c", "slicer_one_point.txt"))
    assert len(run["rows"]) == 3
    assert ("slicer_resolve and slicer_resolve_wire2 and slicer_resolve_cold 34.58 ps (at most 60, met on the "
            "schematic)") in table([run])


def test_unequal_rows_are_listed_apart_in_either_order(tmp_path):
    run = read_run(run_folder(tmp_path, "slicer", "ff_0v665_125c", "slicer_one_point.txt"))
    run["rows"][2]["value"] = 61.0
    run["rows"][2]["status"] = "missed on the schematic"
    for rows in (run["rows"], run["rows"][::-1]):
        text = table([dict(run, rows=rows)])
        assert "slicer_resolve_cold 61 ps (at most 60, missed on the schematic)" in text
        assert "34.58 ps (at most 60, met on the schematic)" in text


def test_bench_without_rows(tmp_path):
    run = read_run(run_folder(tmp_path, "demux", "ff_0v665_125c", "demux.txt"))
    assert run["rows"] == []
    assert run["extra"] == {"errors": 0, "mon_errors": 0, "words": 17}


def test_missed_row_is_a_result(tmp_path, capsys):
    folder = run_folder(tmp_path, "slicer", "ss_0v665_m40c", "slicer_missed.txt", exit_code="1")
    assert read_run(folder)["rows"][0]["status"] == "missed on the schematic"
    assert main([str(folder), "--out", str(tmp_path / "table.rst")]) == 0
    assert "rows missed: slicer ss_0v665_m40c slicer_resolve" in capsys.readouterr().out


def test_failed_run_fails(tmp_path):
    folder = run_folder(tmp_path, "slicer", "ss_0v665_m40c", "slicer_failed.txt", exit_code="1")
    with pytest.raises(MeasureError, match="failed: ngspice"):
        read_run(folder)


def test_failed_run_among_good_ones_fails_the_table(tmp_path):
    good = run_folder(tmp_path, "rl", "ss_0v665_m40c", "rl.txt")
    bad = run_folder(tmp_path, "slicer", "ss_0v665_m40c", "slicer_failed.txt", exit_code="1")
    out = tmp_path / "table.rst"
    for order in ([good, bad], [bad, good]):
        assert main([str(folder) for folder in order] + ["--out", str(out)]) == 1
        assert "failed to run" in out.read_text()
        assert "return_loss and return_loss_wire2 10.22 dB" in out.read_text()


@pytest.mark.parametrize("log, bench, crossing, match", [
    ("demux_none.txt", "demux", "ff_0v665_125c", "failed: errors=none"),
    ("rl_other_corner.txt", "rl", "ss_0v665_m40c", "not at ss_0v665_m40c"),
    ("rl_garbled_row.txt", "rl", "ss_0v665_m40c", "not understood"),
    ("rl.txt", "rl", "ff_0v665_125c", "no summary"),
    ("slicer_two_points.txt", "slicer", "ff_0v665_125c", "more than one point"),
])
def test_garbled_logs_fail(tmp_path, log, bench, crossing, match):
    with pytest.raises(MeasureError, match=match):
        read_run(run_folder(tmp_path, bench, crossing, log))


@pytest.mark.parametrize("exit_code, cpu, match", [
    (None, "1 2", "exit.txt is missing"),
    ("0", None, "cpu.txt is missing"),
    ("0", "12.5", "holds 1 fields"),
    ("0", "12.5 x", "not a number"),
    ("2", "1 2", "exited with 2"),
    ("1", "1 2", "exited with 1 and no missed row"),
])
def test_missing_and_garbled_files_fail(tmp_path, exit_code, cpu, match):
    with pytest.raises(MeasureError, match=match):
        read_run(run_folder(tmp_path, "rl", "ss_0v665_m40c", "rl.txt", exit_code=exit_code, cpu=cpu))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="sim.log is missing"):
        read_run(run_folder(tmp_path, "rl", "ss_0v665_m40c", None))


def test_missing_extra_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "demux", "ff_0v665_125c", "demux.txt")
    text = (folder / "sim.log").read_text().replace(", words=17", "")
    (folder / "sim.log").write_text(text)
    with pytest.raises(MeasureError, match="printed no words"):
        read_run(folder)


def test_command_line_exit_code(tmp_path):
    folder = run_folder(tmp_path, "slicer", "ss_0v665_m40c", "slicer_failed.txt", exit_code="1")
    result = subprocess.run([sys.executable, "-m", "measure.crossed", str(folder), "--out", str(tmp_path / "t.rst")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "1 runs failed to run" in result.stderr
