import os
import re
import shutil
import subprocess

import pytest

from measure.rtl import sources

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "logic", "logic_tb.sv")

CASES = [
    "prbs7_even", "prbs7_odd", "prbs31_even", "prbs31_odd",
    "registers", "scan",
    "seams_early", "seams_late", "latency_even", "latency_odd",
    "cdr_early", "cdr_late", "tracking_later", "tracking_earlier",
    "tracking_fast_later", "tracking_fast_earlier", "clamp_later", "clamp_earlier",
    "train_good", "train_zeros", "train_ones", "train_closed",
    "check_rail", "check_zeros", "check_ones",
    "pull_in", "lock_short_runs", "lock_run_at_limit", "lock_run_over_limit",
    "lock_run_raised", "lock_run_lowered", "lock_run_no_vote", "lock_slip",
]

# each change to a copy of rtl/ must fail the cases named with it
MUTANTS = {
    "pull_in_halved": ("training_sequencer.sv", "parameter int PULL_IN = 512", "parameter int PULL_IN = 256",
                       ["pull_in"]),
    "pull_in_doubled": ("training_sequencer.sv", "parameter int PULL_IN = 512", "parameter int PULL_IN = 1024",
                        ["pull_in"]),
    "pull_in_step_halved": ("cdr_loop.sv", "PULL_IN_STEP   = 1024", "PULL_IN_STEP   = 512", ["pull_in"]),
    "pull_in_step_doubled": ("cdr_loop.sv", "PULL_IN_STEP   = 1024", "PULL_IN_STEP   = 2048", ["pull_in"]),
    "judged_in_pull_in": ("training_sequencer.sv", "assign window_restart = new_window || cdr_pull_in;",
                          "assign window_restart = new_window;", ["pull_in"]),
    "run_ignored": ("lock_detector.sv", "\n                                && longest_next <= longest_run;", ";",
                    ["lock_slip", "lock_run_over_limit", "lock_run_lowered"]),
    "integral_range_narrowed": ("cdr_loop.sv", "INTEGRAL_LIMIT = 2097", "INTEGRAL_LIMIT = 700",
                                ["tracking_fast_later", "tracking_fast_earlier", "clamp_later", "clamp_earlier"]),
    "run_fixed": ("lock_detector.sv", "longest_next <= longest_run;", "longest_next <= 16'd32;",
                  ["lock_run_raised"]),
}


def compile_bench(rtl, path):
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(path), *sources(rtl), BENCH],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_bench(os.path.join(ROOT, "rtl"), tmp_path_factory.mktemp("logic") / "logic_tb.vvp")


def run_case(image, case):
    result = subprocess.run(["vvp", "-n", str(image), f"+case={case}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("case", CASES)
def test_case(image, case):
    log = run_case(image, case)
    found = re.findall(rf"^done {case} failures = (\d+)$", log, re.MULTILINE)
    assert found == ["0"], log


def test_unknown_case_fails(image):
    log = run_case(image, "nocase")
    assert re.search(r"^done nocase failures = [1-9]", log, re.MULTILINE), log


@pytest.mark.parametrize("mutant", sorted(MUTANTS))
def test_mutant_fails(tmp_path, mutant):
    name, original, changed, cases = MUTANTS[mutant]
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    source = (rtl / name).read_text()
    assert source.count(original) == 1, f"{name} no longer holds {original!r}"
    (rtl / name).write_text(source.replace(original, changed))
    image = compile_bench(rtl, tmp_path / "logic_tb.vvp")
    for case in cases:
        log = run_case(image, case)
        assert re.search(rf"^done {case} failures = [1-9]", log, re.MULTILINE), f"{mutant} passes {case}\n{log}"


def test_verilator_lint_is_clean():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "reumon_logic",
                             *sources(os.path.join(ROOT, "rtl"))],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr, result.stderr
