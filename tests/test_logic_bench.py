import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic.py")
SLIP = os.path.join(ROOT, "tests", "cases", "logic_halves_swapped.patch")
FLOOR_TERM = "&& dlev_code >= dlev_floor "


def run_bench(rtl, build):
    done = subprocess.run([sys.executable, BENCH, "--rtl", str(rtl), "--build", str(build)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.findall(r"(?m)^failures = (\d+)$", done.stdout)
    assert len(found) == 1, done.stdout + done.stderr
    verdicts = dict(re.findall(r"(?m)^(\S+)\s+(PASS|FAIL)\s", done.stdout))
    return int(found[0]), verdicts, done.stdout


def test_rtl_passes_every_case(tmp_path):
    failures, verdicts, log = run_bench(os.path.join(ROOT, "rtl"), tmp_path / "build")
    assert len(verdicts) == 14, log
    assert failures == 0, log


def test_swapped_halves_fail_the_checkers(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    patched = subprocess.run(["patch", "-p1", "-d", str(rtl), "-i", SLIP], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    failures, verdicts, log = run_bench(rtl, tmp_path / "build")
    assert failures > 0, log
    for name in ("prbs7_release_early", "prbs7_release_late", "prbs31_release_early", "prbs31_release_late"):
        assert verdicts.get(name) == "FAIL", log


def test_floor_left_out_fails_its_case(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    path = rtl / "training_sequencer.sv"
    source = path.read_text()
    assert source.count(FLOOR_TERM) == 1
    path.write_text(source.replace(FLOOR_TERM, ""))

    failures, verdicts, log = run_bench(rtl, tmp_path / "build")
    assert verdicts.get("dlev_floor_above") == "FAIL", log
    assert failures == 1, log
