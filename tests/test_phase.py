import os

import numpy as np
import pytest

from measure import phase
from measure.phase import COLUMNS, MeasureError, analyse

RAIL = 0.7
PERIOD = 125e-12
FIRST = 0.975e-9
DWELL = 312.5e-12
RECEIVER_DELAY = 30e-12
OUTPUT_DELAY = 20e-12
CLOCK_DELAY = 25e-12
UP = list(range(64)) + [0]
DOWN = [0] + list(range(63, -1, -1))
CASES = os.path.join(os.path.dirname(__file__), "cases")


def linear(code):
    return 5.625 * code


def synthetic(up_table, down_table=None, drop_edge_at=None, glitch_at=None, down_codes=DOWN):
    # each clock follows its interpolator's phase table with fixed stage delays, and both step together
    down_table = down_table or up_table
    time = np.arange(0.0, FIRST + (len(UP) - 1) * DWELL, 0.5e-12)
    step_times = FIRST + DWELL * np.arange(len(UP) - 1)
    step = np.searchsorted(step_times, time, side="right")
    table = {"time": time}

    def wave(delay):
        return np.sin(2 * np.pi * (time - delay) / PERIOD)

    reference = 0.2 * np.clip(3 * wave(0.0), -1, 1)
    table["v(ckip)"] = 0.5 + reference / 2
    table["v(ckin)"] = 0.5 - reference / 2
    receiver = 0.1 * wave(RECEIVER_DELAY)
    table["v(ip)"] = 0.45 + receiver / 2
    table["v(in)"] = 0.45 - receiver / 2
    for (prefix, output, clock_name), codes, table_of_phase in (
            (("code", "data", "clk"), UP, up_table), (("down", "down", "clkdown"), down_codes, down_table)):
        code = np.array(codes)[step]
        for bit in range(6):
            table[f"v({prefix}{bit})"] = RAIL * ((code >> bit) & 1)
        shift = np.array([table_of_phase(value) for value in range(64)])[code] * PERIOD / 360
        swing = 0.15 * wave(RECEIVER_DELAY + OUTPUT_DELAY + shift)
        table[f"v({output}p)"] = 0.55 + swing / 2
        table[f"v({output}n)"] = 0.55 - swing / 2
        clock = RAIL * np.clip(0.5 + 4 * wave(RECEIVER_DELAY + OUTPUT_DELAY + CLOCK_DELAY + shift), 0, 1)
        if clock_name == "clk" and drop_edge_at is not None:
            high = (time > drop_edge_at - 70e-12) & (time < drop_edge_at + 70e-12)
            clock[high] = 0.0
        if clock_name == "clk" and glitch_at is not None:
            clock[(time > glitch_at) & (time < glitch_at + 10e-12)] = 0.0
        table[f"v({clock_name})"] = clock
        table[f"v({clock_name}b)"] = RAIL - clock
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
    for name in ("up", "down"):
        path = result["paths"][name]
        assert list(path["codes"]) == list(range(64))
        assert np.allclose(path["relative"], 5.625 * np.arange(64), atol=0.1)


def test_known_inl_bow():
    # a parabola keeps no slope after a least-squares line, so its peak INL is 0.656 of its height
    height = 12.0

    def bowed(code):
        return 5.625 * code + height * (1 - ((code - 31.5) / 31.5) ** 2)

    figures = analyse(synthetic(bowed))["figures"]
    assert figures["inl_deg"] == pytest.approx(0.656 * height, abs=0.15)
    assert figures["reversals"] == 0
    assert figures["codes"] == 64


@pytest.mark.parametrize("bowed_sweep", ["up", "down"])
def test_worst_inl_of_either_sweep(bowed_sweep):
    height = 12.0

    def bowed(code):
        return 5.625 * code + height * (1 - ((code - 31.5) / 31.5) ** 2)

    tables = (bowed, linear) if bowed_sweep == "up" else (linear, bowed)
    figures = analyse(synthetic(*tables))["figures"]
    assert figures["inl_deg"] == pytest.approx(0.656 * height, abs=0.15)


def test_planted_reversal_is_counted():
    def swapped(code):
        return linear({40: 41, 41: 40}.get(code, code))

    figures = analyse(synthetic(swapped))["figures"]
    # the sweeps cross codes 40 and 41 once upwards and once downwards
    assert figures["reversals"] == 2
    assert figures["max_step_deg"] == pytest.approx(11.25, abs=0.1)


@pytest.mark.parametrize("reversed_sweep", ["up", "down"])
def test_reversal_in_either_sweep_is_counted(reversed_sweep):
    def swapped(code):
        return linear({40: 41, 41: 40}.get(code, code))

    tables = (swapped, linear) if reversed_sweep == "up" else (linear, swapped)
    figures = analyse(synthetic(*tables))["figures"]
    assert figures["reversals"] == 1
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


@pytest.mark.parametrize("large_sweep", ["up", "down"])
def test_worst_step_of_either_sweep(large_sweep):
    def stepped(code):
        return 5.5 * code + 8.0 * (code >= 20)

    tables = (stepped, linear) if large_sweep == "up" else (linear, stepped)
    figures = analyse(synthetic(*tables))["figures"]
    assert figures["max_step_deg"] == pytest.approx(13.5, abs=0.1)


def test_missing_edge_is_lost():
    # an edge within the settling time after a code change, so that its step keeps a settled edge
    table = synthetic(linear)
    instant = clock_rise_near(table, FIRST + 31 * DWELL + 60e-12)
    assert instant - (FIRST + 31 * DWELL) < phase.SETTLE
    figures = analyse(synthetic(linear, drop_edge_at=instant))["figures"]
    assert figures["lost_edges"] == 1
    assert figures["extra_edges"] == 0


def test_step_without_a_settled_edge_fails():
    table = synthetic(linear)
    start = FIRST + 31 * DWELL
    edges = phase.crossings(table["time"], table["v(clk)"], RAIL / 2, True, 0.1 * RAIL)
    settled = edges[(edges >= start + phase.SETTLE) & (edges < start + DWELL - phase.GUARD)]
    assert len(settled) == 1
    with pytest.raises(MeasureError, match="no settled rising edge while code 32"):
        analyse(synthetic(linear, drop_edge_at=settled[0]))


def test_doubled_edge_is_extra():
    table = synthetic(linear)
    instant = clock_rise_near(table, 20e-9) + 25e-12
    figures = analyse(synthetic(linear, glitch_at=instant))["figures"]
    assert figures["extra_edges"] == 1
    assert figures["lost_edges"] == 0


def test_sweep_that_skips_a_code_fails():
    skipping = [0] + list(range(63, 41, -1)) + list(range(40, -1, -1)) + [0]
    with pytest.raises(MeasureError, match="from code 41 to code 40"):
        analyse(synthetic(linear, down_codes=skipping))


def test_sweeps_in_one_direction_fail():
    with pytest.raises(MeasureError, match="from code 1 to code 0"):
        analyse(synthetic(linear, down_codes=UP))


def test_frozen_code_fails():
    table = synthetic(linear)
    for bit in range(6):
        table[f"v(down{bit})"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="never changes"):
        analyse(table)


def test_dead_clock_fails():
    table = synthetic(linear)
    table["v(clkdown)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="v\\(clkdown\\)"):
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
