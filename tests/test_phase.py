import os

import numpy as np
import pytest

from measure import phase
from measure.phase import COLUMNS, MeasureError, analyse

RAIL = 0.7
PERIOD = 125e-12
FIRST = 0.6e-9
DWELL = 312.5e-12
RECEIVER_DELAY = 30e-12
OUTPUT_DELAY = 20e-12
CLOCK_DELAY = 25e-12
SWEEP = list(range(64)) + [0] + list(range(63, -1, -1))
CASES = os.path.join(os.path.dirname(__file__), "cases")


def linear(code):
    return 5.625 * code


def synthetic(table_of_phase, drop_edge_at=None, glitch_at=None):
    # clk follows the phase table with fixed stage delays, and each code holds for two cycles
    time = np.arange(0.0, FIRST + (len(SWEEP) - 1) * DWELL, 0.5e-12)
    step_times = FIRST + DWELL * np.arange(len(SWEEP) - 1)
    step = np.searchsorted(step_times, time, side="right")
    code = np.array(SWEEP)[step]
    table = {"time": time}
    for bit in range(6):
        level = RAIL * ((code >> bit) & 1)
        table[f"v(code{bit})"] = level

    def wave(delay):
        return np.sin(2 * np.pi * (time - delay) / PERIOD)

    reference = 0.2 * np.clip(3 * wave(0.0), -1, 1)
    table["v(ckip)"] = 0.5 + reference / 2
    table["v(ckin)"] = 0.5 - reference / 2
    receiver = 0.1 * wave(RECEIVER_DELAY)
    table["v(ip)"] = 0.45 + receiver / 2
    table["v(in)"] = 0.45 - receiver / 2
    shift = np.array([table_of_phase(value) for value in range(64)])[code] * PERIOD / 360
    output = 0.15 * wave(RECEIVER_DELAY + OUTPUT_DELAY + shift)
    table["v(datap)"] = 0.55 + output / 2
    table["v(datan)"] = 0.55 - output / 2
    clock = RAIL * np.clip(0.5 + 4 * wave(RECEIVER_DELAY + OUTPUT_DELAY + CLOCK_DELAY + shift), 0, 1)
    if drop_edge_at is not None:
        high = (time > drop_edge_at - 70e-12) & (time < drop_edge_at + 70e-12)
        clock[high] = 0.0
    if glitch_at is not None:
        clock[(time > glitch_at) & (time < glitch_at + 10e-12)] = 0.0
    table["v(clk)"] = clock
    table["v(clkb)"] = RAIL - clock
    return table


def clock_rise_near(table, instant):
    edges = phase.crossings(table["time"], table["v(clk)"], RAIL / 2, True, 0.1 * RAIL)
    return edges[np.argmin(np.abs(edges - instant))]


def test_linear_table():
    figures = analyse(synthetic(linear))["figures"]
    assert figures["codes"] == 64
    assert figures["reversals"] == 0
    assert figures["inl_deg"] < 0.1
    assert figures["max_step_deg"] == pytest.approx(5.625, abs=0.1)
    assert figures["dnl_deg"] < 0.1
    assert figures["lost_edges"] == 0
    assert figures["extra_edges"] == 0
    delay = RECEIVER_DELAY + OUTPUT_DELAY + CLOCK_DELAY
    assert figures["delay_ps"] == pytest.approx(1e12 * delay, abs=0.3)
    assert figures["swing_mv"] == pytest.approx(300, abs=2)
    # 10 to 90% of a sine lasts 2 asin(0.8) / (2 pi) of a cycle
    assert figures["rise_ps"] == pytest.approx(36.9, abs=0.5)


def test_table_follows_the_code():
    result = analyse(synthetic(linear))
    assert list(result["codes"]) == list(range(64))
    assert np.allclose(result["relative"], 5.625 * np.arange(64), atol=0.1)


def test_known_inl_bow():
    # a parabola keeps no slope after a least-squares line, so its peak INL is 0.656 of its height
    height = 12.0

    def bowed(code):
        return 5.625 * code + height * (1 - ((code - 31.5) / 31.5) ** 2)

    figures = analyse(synthetic(bowed))["figures"]
    assert figures["inl_deg"] == pytest.approx(0.656 * height, abs=0.15)
    assert figures["reversals"] == 0
    assert figures["codes"] == 64


def test_planted_reversal_is_counted():
    def swapped(code):
        return linear({40: 41, 41: 40}.get(code, code))

    figures = analyse(synthetic(swapped))["figures"]
    # the sweep crosses codes 40 and 41 once upwards and once downwards
    assert figures["reversals"] == 2
    assert figures["max_step_deg"] == pytest.approx(11.25, abs=0.1)


@pytest.mark.parametrize("low, high", [(4.4, 2.4), (2.4, 4.4)])
def test_worst_step_at_either_end(low, high):
    slope = (360 - low - high) / 64

    def stepped(code):
        return slope * code + low * (code >= 1) + high * (code >= 63)

    figures = analyse(synthetic(stepped))["figures"]
    assert figures["max_step_deg"] == pytest.approx(slope + max(low, high), abs=0.1)
    assert figures["dnl_deg"] == pytest.approx(slope + max(low, high) - 5.625, abs=0.1)
    assert figures["reversals"] == 0


def test_missing_edge_is_lost():
    table = synthetic(linear)
    instant = clock_rise_near(table, 10e-9)
    figures = analyse(synthetic(linear, drop_edge_at=instant))["figures"]
    assert figures["lost_edges"] == 1
    assert figures["extra_edges"] == 0


def test_doubled_edge_is_extra():
    table = synthetic(linear)
    instant = clock_rise_near(table, 20e-9) + 25e-12
    figures = analyse(synthetic(linear, glitch_at=instant))["figures"]
    assert figures["extra_edges"] == 1
    assert figures["lost_edges"] == 0


def test_frozen_code_fails():
    table = synthetic(linear)
    for bit in range(6):
        table[f"v(code{bit})"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="never changes"):
        analyse(table)


def test_dead_clock_fails():
    table = synthetic(linear)
    table["v(clk)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        analyse(table)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        phase.main()


def test_garbled_waveform_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", os.path.join(CASES, "phase_garbled"))
    with pytest.raises(MeasureError):
        phase.main()


def test_missing_column_fails(tmp_path, monkeypatch):
    header = " ".join(name for name in ["time"] + COLUMNS if name != "v(clkb)")
    row = " ".join("0" for _ in header.split())
    (tmp_path / "pi.txt").write_text(f" {header}\n {row}\n {row}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="v\\(clkb\\)"):
        phase.main()
