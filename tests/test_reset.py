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
FAULT = os.path.join(ROOT, "tests", "faults", "check_failed_not_reset.patch")
RESET_LINE = "            phase    <= WIDTH'(1) << (FRACTION - 1);\n"
REGISTER_RESET_LINE = "            lock_timeout_cycles <= 32'd4000;\n"


def load_bench():
    spec = importlib.util.spec_from_file_location("reset_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def register_map():
    return load_bench().register_map(RTL)


def count(name):
    names, identifier = register_map()
    return load_bench().count_unknown(read_case(name), OUTPUTS, names, identifier)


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

    # pi_code, mon_code, which follows it, and the CODES register that reads both
    result = run_bench(rtl)
    assert figure(result) == 3
    assert "unknown register CODES" in result.stderr


def test_register_left_out_of_reset_is_counted(tmp_path):
    rtl = copy_rtl(tmp_path)
    path = rtl / "register_block.sv"
    text = path.read_text()
    assert text.count(REGISTER_RESET_LINE) == 1
    path.write_text("// deliberate test bug: LOCK_TIMEOUT is left out of reset\n"
                    + text.replace(REGISTER_RESET_LINE, ""))

    # no output of the top shows it until training starts, only its own read
    result = run_bench(rtl)
    assert figure(result) == 1
    assert "unknown register LOCK_TIMEOUT" in result.stderr


def test_planted_fault_is_counted(tmp_path):
    copy_rtl(tmp_path)
    patched = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", FAULT], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run_bench(tmp_path / "rtl")
    assert figure(result) == 1
    assert "unknown register STATUS" in result.stderr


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


def test_map_is_read_from_the_package():
    names, identifier = register_map()
    assert len(names) == 23
    assert names[0x08] == "STATUS" and names[0x58] == "LOCK_RUN"
    assert identifier == 0x52450001


def test_an_output_unknown_at_both_stages_counts_once():
    assert count("reset_two_unknown.txt") == 2


def test_unknown_registers_count_each():
    # a partly unknown STATUS, an unknown LOCK_TIMEOUT and a CODES read with an unknown pready
    assert count("reset_three_unknown_registers.txt") == 3


def test_truncated_log_fails():
    with pytest.raises(MeasureError):
        count("reset_truncated.txt")


@pytest.mark.parametrize("name, message", [
    ("reset_register_twice.txt", "more than once"),
    ("reset_register_missing.txt", "did not read LOCK_RUN"),
    ("reset_register_no_pready.txt", "PRBS_ERRORS got no pready"),
    ("reset_register_garbled.txt", "unreadable line"),
    ("reset_wrong_id.txt", "ID reads"),
])
def test_bad_register_reads_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        count(name)
