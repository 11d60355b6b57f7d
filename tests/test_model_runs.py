import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model_runs  # noqa: E402


def levels_text(codes=range(32)):
    return "".join(f"dac_code {code} {code * 0.15 / 31:.6g} {-0.08 + code * 0.16 / 31:.6g}\n" for code in codes)


def test_levels_are_read_in_order():
    rows = model_runs.dac_levels_of(levels_text())
    assert len(rows) == 32
    assert rows[0] == (0, 0.0, -0.08)
    assert rows[31][1] == pytest.approx(0.15)
    assert rows[31][2] == pytest.approx(0.08)


def test_missing_code_fails():
    with pytest.raises(model_runs.BenchError, match="not 0 to 31"):
        model_runs.dac_levels_of(levels_text(code for code in range(32) if code != 20))


def test_line_cut_by_a_note_fails():
    text = levels_text().replace("dac_code 20 ", "dac_code 20 Note: Starting dynamic gmin stepping\n")
    with pytest.raises(model_runs.BenchError, match="not a code and two levels"):
        model_runs.dac_levels_of(text)


def test_level_that_is_not_a_number_fails():
    text = levels_text().replace("dac_code 5 ", "dac_code 5 x")
    with pytest.raises(model_runs.BenchError, match="not a number"):
        model_runs.dac_levels_of(text)
