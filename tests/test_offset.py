import os
import shutil
import subprocess

import numpy as np
import pytest

from measure.offset import decide, flip_point, read_search, search_control
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOW, HIGH, STEPS = -0.040, 0.040, 10
RESOLUTION = (HIGH - LOW) / 2**STEPS
STOP = 10e-12


def comparator_search(tmp_path, offset):
    # a behavioural comparator that decides 1 above a known offset, searched by ngspice
    deck = "\n".join([
        "comparator with a known offset",
        ".param vin=0",
        "vdd vdd 0 0.7",
        "vinp inp 0 {vin}",
        f"bdecide q 0 v = v(inp) > {offset!r} ? 0.7 : 0",
        "rload q 0 1k",
        search_control("vin", "v(q)", LOW, HIGH, STEPS, STOP, 1e-12, "records.txt"),
        ".end",
    ])
    (tmp_path / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return read_search(str(tmp_path / "records.txt"), STOP, RESOLUTION)


@pytest.mark.parametrize("offset", [0.0031, -0.0127])
def test_known_offset_found_within_resolution(tmp_path, offset):
    found = comparator_search(tmp_path, offset)
    assert abs(found - offset) <= RESOLUTION / 2 + 1e-9


def test_search_that_never_flips_fails(tmp_path):
    with pytest.raises(MeasureError, match="never flipped"):
        comparator_search(tmp_path, 0.055)


def test_flip_point_needs_monotonic_decisions():
    with pytest.raises(MeasureError, match="not monotonic"):
        flip_point([0.0, 0.01, 0.005], [1, 0, 0], 0.01)


def test_flip_point_needs_convergence():
    with pytest.raises(MeasureError, match="did not converge"):
        flip_point([0.0, 0.02], [0, 1], 0.001)


def test_flip_point_is_the_middle_of_the_bracket():
    assert flip_point([0.0, 0.02, 0.01, 0.015], [0, 1, 0, 1], 0.005) == pytest.approx(0.0125)


def test_output_between_rails_fails():
    with pytest.raises(MeasureError, match="not at a rail"):
        decide(np.array([0.0, 0.35]), np.array([0.7, 0.7]))


def test_garbled_records_fail(tmp_path):
    path = tmp_path / "records.txt"
    shutil.copy(os.path.join(CASES, "offset_garbled.txt"), path)
    with pytest.raises(MeasureError, match="not a number"):
        read_search(str(path), 270e-12, RESOLUTION)


def test_aborted_transient_fails():
    with pytest.raises(MeasureError, match="stopped at"):
        read_search(os.path.join(CASES, "offset_aborted.txt"), 270e-12, RESOLUTION)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_search(str(tmp_path / "records.txt"), 270e-12, RESOLUTION)
