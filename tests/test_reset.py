import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
BENCH = os.path.join(ROOT, "benches", "reset.py")
CASES = os.path.join(ROOT, "tests", "cases")
OUTPUTS = ["pi_code", "mon_code", "dlev", "mlev", "boost", "prdata", "pready"]
RESET_LINE = "            phase    <= WIDTH'(1) << (FRACTION - 1);\n"


def load_bench():
    spec = importlib.util.spec_from_file_location("reset_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def run_bench(rtl):
    return subprocess.run([sys.executable, BENCH, "--rtl", str(rtl)], capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1])


def copy_rtl(folder):
    target = folder / "rtl"
    shutil.copytree(RTL, target)
    return target


def test_rtl_has_no_unknown_output():
    assert figure(run_bench(RTL)) == 0


def test_flop_left_out_of_reset_is_counted(tmp_path):
    rtl = copy_rtl(tmp_path)
    path = rtl / "cdr_loop.sv"
    text = path.read_text()
    assert text.count(RESET_LINE) == 1
    path.write_text("// deliberate test bug: the cdr phase accumulator is left out of reset\n"
                    + text.replace(RESET_LINE, ""))
    assert figure(run_bench(rtl)) == 2


def test_missing_rtl_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    result = run_bench(tmp_path / "rtl")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_broken_source_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    path = rtl / "word_pair.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    result = run_bench(rtl)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_unchecked_output_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    path = rtl / "reumon_logic.sv"
    text = path.read_text()
    path.write_text(text.replace("    output logic        pready\n",
                                 "    output logic        pready,\n    output logic        spare\n")
                    .replace("endmodule", "    assign spare = 1'b0;\n\nendmodule"))
    result = run_bench(rtl)
    assert result.returncode != 0
    assert "spare" in result.stderr


def test_outputs_are_read_from_the_top():
    assert load_bench().top_outputs(RTL) == OUTPUTS


def test_an_output_unknown_at_both_stages_counts_once():
    assert load_bench().count_unknown(read_case("reset_two_unknown.txt"), OUTPUTS) == 2


def test_truncated_log_fails():
    with pytest.raises(MeasureError):
        load_bench().count_unknown(read_case("reset_truncated.txt"), OUTPUTS)
