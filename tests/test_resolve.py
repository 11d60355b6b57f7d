import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure.resolve import measure
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY = 0.7
PERIOD = 125e-12
FIRST_EDGE = 30e-12
BITS = [1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0]


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width + 0.5, 0, 1)


def waveforms(rise_delay, fall_delay, bits=BITS, wrong=None, missing=None):
    # clock edges 10 ps long with their middle at FIRST_EDGE + k * PERIOD, the input
    # switching 30 ps before each edge, q crossing mid-rail exactly at edge + delay
    time = np.arange(0, FIRST_EDGE + len(bits) * PERIOD, 0.25e-12)
    phase = np.mod(time - FIRST_EDGE + PERIOD / 4, PERIOD)
    clock = np.where(phase < PERIOD / 2, ramp(phase, PERIOD / 4, 10e-12, 0, SUPPLY), ramp(phase, 3 * PERIOD / 4, 10e-12, SUPPLY, 0))
    difference = np.full_like(time, 0.01 if bits[0] else -0.01)
    q = np.full_like(time, SUPPLY if bits[0] else 0.0)
    held = bits[0]
    for index in range(1, len(bits)):
        edge = FIRST_EDGE + index * PERIOD
        sign = 1 if bits[index] else -1
        difference = np.where(time >= edge - 30e-12, 0.01 * sign, difference)
        decided = bits[index] if index != wrong else 1 - bits[index]
        if decided != held and index != missing:
            delay = rise_delay if decided else fall_delay
            low, high = (0.0, SUPPLY) if decided else (SUPPLY, 0.0)
            q = np.where(time >= edge, ramp(time, edge + delay, 8e-12, low, high), q)
            held = decided
    return {
        "time": time,
        "v(vdd)": np.full_like(time, SUPPLY),
        "v(clk)": clock,
        "v(inp)": 0.5 + difference / 2,
        "v(inn)": 0.5 - difference / 2,
        "v(q)": q,
        "v(qb)": SUPPLY - q,
        "i(vslicer)": np.full_like(time, -30e-6),
    }


def test_known_delays_rise_slower():
    figures = measure(waveforms(31e-12, 22e-12))
    assert figures["resolve_ps"] == pytest.approx(31, abs=0.2)
    assert figures["resolve_rise_ps"] == pytest.approx(31, abs=0.2)
    assert figures["resolve_fall_ps"] == pytest.approx(22, abs=0.2)


def test_known_delays_fall_slower():
    figures = measure(waveforms(22e-12, 31e-12))
    assert figures["resolve_ps"] == pytest.approx(31, abs=0.2)
    assert figures["resolve_rise_ps"] == pytest.approx(22, abs=0.2)


def test_power_from_supply_current():
    assert measure(waveforms(30e-12, 30e-12))["power_uw"] == pytest.approx(21.0, rel=1e-3)


def test_wrong_decision_fails():
    with pytest.raises(MeasureError, match="wrong decision"):
        measure(waveforms(30e-12, 30e-12, wrong=4))


def test_missing_output_edge_fails():
    with pytest.raises(MeasureError):
        measure(waveforms(30e-12, 30e-12, missing=5))


def test_single_polarity_fails():
    with pytest.raises(MeasureError, match="rising or a falling"):
        measure(waveforms(30e-12, 30e-12, bits=[1, 1, 1, 0, 0, 0]))


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.resolve"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_garbled_input_exits_nonzero(tmp_path):
    shutil.copy(os.path.join(CASES, "slicer_garbled.txt"), tmp_path / "slicer.txt")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_input_exits_nonzero(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
