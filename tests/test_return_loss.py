import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import return_loss
from measure.waveform import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "measure.return_loss"], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=60)


def test_rc_load_closed_form(tmp_path):
    # 100 ohm differential in parallel with 150 fF: |SDD11| = x / sqrt(4 + x^2), x = 2 pi f C 100
    shutil.copy(case("rl_rc_load.sp"), tmp_path)
    result = subprocess.run(["ngspice", "-b", "rl_rc_load.sp"], capture_output=True, text=True, cwd=tmp_path,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    value, frequency = return_loss.measure(str(tmp_path))
    x = 2 * np.pi * 8e9 * 150e-15 * 100
    assert value == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x ** 2)), abs=0.01)
    assert value == pytest.approx(9.05, abs=0.01)
    assert frequency == pytest.approx(8e9)


def test_matched_load_is_large_and_finite():
    value, _ = return_loss.measure(case("rl_matched"))
    assert np.isfinite(value)
    assert value >= 100


def test_worst_point_early_or_late():
    early, early_frequency = return_loss.measure(case("rl_worst_early"))
    late, late_frequency = return_loss.measure(case("rl_worst_late"))
    expected = -20 * np.log10(0.45)
    assert early == pytest.approx(expected, abs=0.01)
    assert late == pytest.approx(expected, abs=0.01)
    assert early_frequency == pytest.approx(1.5e9, abs=60e6)
    assert late_frequency == pytest.approx(6.5e9, abs=60e6)


@pytest.mark.parametrize("name", ["rl_missing", "rl_garbled", "rl_truncated", "rl_short_band", "rl_active"])
def test_bad_input_fails(name):
    with pytest.raises(MeasureError):
        return_loss.measure(case(name))
    result = run_post(case(name))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_post_script_prints_figure():
    result = run_post(case("rl_worst_late"))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "rl_min_db"
    assert float(value) == pytest.approx(6.94, abs=0.01)
