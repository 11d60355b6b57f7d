import os
import subprocess
import sys

import numpy as np
import pytest

from measure.boost import CODES, measure, response_figures
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

ZERO = 2e9
POLE_ONE = 9e9
POLE_TWO = 14e9
DC_GAIN_DB = -6.0


def one_zero_two_poles(frequency):
    response = (1 + 1j * frequency / ZERO) / ((1 + 1j * frequency / POLE_ONE) * (1 + 1j * frequency / POLE_TWO))
    return DC_GAIN_DB + 20 * np.log10(np.abs(response))


def closed_form_boost():
    return 20 * np.log10(np.hypot(1, 8e9 / ZERO) / (np.hypot(1, 8e9 / POLE_ONE) * np.hypot(1, 8e9 / POLE_TWO)))


def closed_form_peak():
    # d|H|^2/d(f^2) = 0 gives f^2 = -z^2 + sqrt((p1^2 - z^2)(p2^2 - z^2))
    square = -ZERO**2 + np.sqrt((POLE_ONE**2 - ZERO**2) * (POLE_TWO**2 - ZERO**2))
    return np.sqrt(square)


def sweep():
    frequency = np.logspace(6, np.log10(40e9), 185)
    return frequency, one_zero_two_poles(frequency)


def write_response(path, frequency, gain_db):
    lines = [" frequency gain_db"] + [f" {f:.8e} {g:.8e}" for f, g in zip(frequency, gain_db)]
    path.write_text("\n".join(lines) + "\n")


def test_known_response():
    figures = response_figures(*sweep())
    assert closed_form_boost() == pytest.approx(8.548, abs=0.001)
    assert closed_form_peak() == pytest.approx(10.844e9, rel=1e-3)
    assert figures["boost_db"] == pytest.approx(closed_form_boost(), abs=0.02)
    assert figures["dc_gain_db"] == pytest.approx(DC_GAIN_DB, abs=0.001)
    assert figures["peak_ghz"] == pytest.approx(closed_form_peak() / 1e9, rel=0.01)


def test_reversed_samples_give_the_same_figures():
    frequency, gain_db = sweep()
    forward = response_figures(frequency, gain_db)
    backward = response_figures(frequency[::-1], gain_db[::-1])
    assert backward == pytest.approx(forward)


def test_sweep_short_of_nyquist_fails():
    frequency, gain_db = sweep()
    keep = frequency < 6e9
    with pytest.raises(MeasureError, match="misses"):
        response_figures(frequency[keep], gain_db[keep])


def test_sweep_without_low_end_fails():
    frequency, gain_db = sweep()
    keep = frequency > 1e9
    with pytest.raises(MeasureError, match="DC"):
        response_figures(frequency[keep], gain_db[keep])


def test_every_code_is_read(tmp_path):
    frequency, gain_db = sweep()
    for code in CODES:
        write_response(tmp_path / f"ctle_ac_code{code}.txt", frequency, gain_db + code)
    figures = measure(str(tmp_path))
    assert figures["boost_db"] == pytest.approx(closed_form_boost(), abs=0.02)
    assert figures["dc_gain_db"] == pytest.approx(DC_GAIN_DB + 7, abs=0.001)
    assert figures["boost_code0_db"] == pytest.approx(figures["boost_code7_db"])


def test_missing_code_fails(tmp_path):
    frequency, gain_db = sweep()
    for code in CODES:
        if code != 3:
            write_response(tmp_path / f"ctle_ac_code{code}.txt", frequency, gain_db)
    with pytest.raises(MeasureError, match="missing"):
        measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    frequency, gain_db = sweep()
    for code in CODES:
        write_response(tmp_path / f"ctle_ac_code{code}.txt", frequency, gain_db)
    garbled = open(os.path.join(CASES, "ctle_ac_garbled.txt")).read()
    (tmp_path / "ctle_ac_code7.txt").write_text(garbled)
    with pytest.raises(MeasureError, match="not a number"):
        measure(str(tmp_path))


def test_command_exits_nonzero_on_empty_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.boost"], capture_output=True, text=True,
                            env=environment, cwd=os.path.dirname(os.path.dirname(CASES)))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "missing" in result.stderr
