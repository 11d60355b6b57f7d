import os
import subprocess
import sys

import numpy as np
import pytest

from measure.eye import DECISION_LEVEL, SENT_BITS, eye_figures, read_waveform
from measure.pattern import FIRST_BIT, PRBS7_PERIOD, UNIT_INTERVAL, prbs7
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

MAIN = 0.100
POST = 0.025
EDGE = 50e-12
STEP = 0.5e-12


def raised_cosine_nrz(time, bits, start):
    # edges of EDGE (0 to 100%) centred on the bit boundaries, zero before the first bit
    wave = np.zeros_like(time)
    levels = np.concatenate(([0.0], 2.0 * bits - 1.0))
    for index in range(len(bits)):
        change = levels[index + 1] - levels[index]
        if change == 0:
            continue
        offset = time - (start + index * UNIT_INTERVAL) + EDGE / 2
        ramp = np.clip(offset / EDGE, 0.0, 1.0)
        wave += change * (1 - np.cos(np.pi * ramp)) / 2
    return wave


def synthetic(delay=0.0, duration=None, offset=0.0, drift=0.0, main=MAIN, post=POST, pre=0.0):
    bits = prbs7(SENT_BITS)
    if duration is None:
        duration = FIRST_BIT + delay + (SENT_BITS + 4) * UNIT_INTERVAL
    time = np.arange(0.0, duration, STEP)
    start = FIRST_BIT + delay
    wave = main * raised_cosine_nrz(time, bits, start) + post * raised_cosine_nrz(time, bits, start + UNIT_INTERVAL)
    if pre:
        wave += pre * raised_cosine_nrz(time, bits, start - UNIT_INTERVAL)
    return time, wave + offset + drift * time


def edge_time(share):
    return EDGE / np.pi * np.arccos(1 - 2 * share)


def closed_form_width(level):
    # The worst opening edge follows two bits of the other value, the worst closing edge
    # a bit of the other value. A decision level or an offset moves both inwards.
    opening = edge_time((MAIN + POST + level) / (2 * MAIN))
    closing = edge_time((1 - level / (MAIN - POST)) / 2)
    return (UNIT_INTERVAL + closing - opening) / UNIT_INTERVAL


def test_known_eye():
    figures = eye_figures(*synthetic())
    assert figures["height_mv"] == pytest.approx(2e3 * (MAIN - POST), abs=0.5)
    assert closed_form_width(0.0) == pytest.approx(0.9357, abs=1e-3)
    assert figures["width_ui"] == pytest.approx(closed_form_width(0.0), abs=0.01)
    assert figures["width_23mv_ui"] == pytest.approx(closed_form_width(DECISION_LEVEL), abs=0.01)
    assert figures["width_23mv_ui"] < figures["width_ui"] - 0.05
    assert figures["bits"] == SENT_BITS - 2 - PRBS7_PERIOD + 1
    # the first period starts from zero differential, which costs about POST / 127
    assert figures["baseline_mv"] < 0.3


def test_delayed_copy_gives_the_same_eye():
    delay = 1.317e-9
    plain = eye_figures(*synthetic())
    delayed = eye_figures(*synthetic(delay=delay))
    assert delayed["delay_ps"] - plain["delay_ps"] == pytest.approx(delay * 1e12, abs=0.5)
    assert abs(plain["delay_ps"]) < 5
    for name in ("height_mv", "width_ui", "width_23mv_ui", "bits"):
        assert delayed[name] == pytest.approx(plain[name], abs=0.01 if "width" in name else 0.5)


@pytest.mark.parametrize("offset", [0.010, -0.010])
def test_offset_either_way_narrows_the_eye_alike(offset):
    figures = eye_figures(*synthetic(offset=offset))
    assert figures["height_mv"] == pytest.approx(2e3 * (MAIN - POST), abs=0.5)
    assert figures["width_ui"] == pytest.approx(closed_form_width(abs(offset)), abs=0.01)
    assert figures["width_23mv_ui"] == pytest.approx(closed_form_width(DECISION_LEVEL + abs(offset)), abs=0.01)


def test_closed_eye_has_negative_height_and_no_width():
    figures = eye_figures(*synthetic(delay=0.2e-9, main=0.10, post=0.06, pre=0.05))
    assert figures["height_mv"] == pytest.approx(2e3 * (0.10 - 0.06 - 0.05), abs=0.5)
    assert figures["width_ui"] == 0
    assert figures["width_23mv_ui"] == 0


def test_baseline_drift_is_measured():
    drift = 1e6
    delay = 0.5e-9
    figures = eye_figures(*synthetic(delay=delay, drift=drift))
    arrival = FIRST_BIT + delay
    end = arrival + SENT_BITS * UNIT_INTERVAL
    period = PRBS7_PERIOD * UNIT_INTERVAL
    expected = drift * (end - period - arrival) * 1e3
    assert figures["baseline_mv"] == pytest.approx(expected, rel=0.01)


def test_inverted_output_fails():
    time, wave = synthetic(delay=0.8e-9)
    with pytest.raises(MeasureError, match="inverted"):
        eye_figures(time, -wave)


def test_short_waveform_fails():
    duration = FIRST_BIT + (3 * PRBS7_PERIOD - 20) * UNIT_INTERVAL
    with pytest.raises(MeasureError, match="lengthen"):
        eye_figures(*synthetic(duration=duration))


def test_unrelated_waveform_fails():
    time, _ = synthetic()
    noise = np.random.default_rng(7).normal(0, 0.05, len(time))
    with pytest.raises(MeasureError, match="does not follow"):
        eye_figures(time, noise)


def test_flat_waveform_fails():
    time, _ = synthetic()
    with pytest.raises(MeasureError, match="flat"):
        eye_figures(time, np.full_like(time, 0.5))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "eye.txt").write_text(open(os.path.join(CASES, "eye_garbled.txt")).read())
    with pytest.raises(MeasureError, match="not a number"):
        read_waveform(str(tmp_path))


def test_command_exits_nonzero_without_waveform(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.eye"], capture_output=True, text=True,
                            env=environment, cwd=os.path.dirname(os.path.dirname(CASES)))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "missing" in result.stderr
