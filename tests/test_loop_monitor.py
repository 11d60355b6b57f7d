import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    build = tmp_path_factory.mktemp("loop_monitor_build")
    done = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model"), "loop_monitor_tb", f"BUILD={build}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-3000:]
    return os.path.join(build, "loop_monitor_tb", "loop_monitor_tb")


def figures(binary, *plusargs):
    done = subprocess.run([binary, *plusargs], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-3000:]
    found = dict(re.findall(r"(?m)^loop_monitor: (\w+) = (\S+)$", done.stdout))
    assert "dither_codes" in found, done.stdout[-3000:]
    return {name: float(value) for name, value in found.items()}


def test_still_code(binary):
    found = figures(binary, "+ramp=0", "+dither=0")
    assert found["dither_codes"] == 0
    assert found["lock_to_centre_ps"] == pytest.approx(-6.5)
    assert found["mean_pi_code"] == pytest.approx(62.0)
    assert found["violations"] == 0


@pytest.mark.parametrize("ramp", [0.31, -0.31])
def test_dither_on_a_300_ppm_ramp(binary, ramp):
    # a square dither of 3 codes, plus one code of rounding on the ramp, through many wraps
    found = figures(binary, f"+ramp={ramp}", "+dither=3")
    assert 3.5 < found["dither_codes"] < 4.5
    assert found["violations"] > 0


@pytest.mark.parametrize("early, late", [(1, 5), (5, 1)])
def test_worst_window_is_kept(binary, early, late):
    found = figures(binary, "+ramp=0.31", f"+dither={early}", f"+dither_late={late}")
    # a window across the change holds both heights, so up to one code more than 5 plus rounding
    assert 5.5 < found["dither_codes"] < 7.5


def test_mean_code_across_the_wrap(binary):
    # codes 62 and 0 in turn average to 63, not to 31
    found = figures(binary, "+ramp=0", "+dither=2", "+dither_limit_codes=4")
    assert found["mean_pi_code"] == pytest.approx(63.0, abs=0.05)
    assert found["violations"] == 0


def test_rail_after_training_is_a_violation(binary):
    found = figures(binary, "+ramp=0", "+dither=0", "+rail=1")
    assert found["mean_dlev"] == 31
    assert found["violations"] >= 2000
