import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clock_spacing  # noqa: E402
from clock_spacing import BenchError, instance, read_subcircuits  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def cells():
    with open(os.path.join(CASES, "clock_spacing_cells.sp")) as handle:
        return read_subcircuits(handle.read())


def test_flattened_devices_have_their_own_names_nodes_and_fins():
    lines = instance(cells(), "top", "xtop", ["in", "out", "vdd", "0"], np.random.default_rng(1))
    devices = {line.split()[0]: line for line in lines}
    assert set(devices) == {"nxtop_small_device", "rxtop_small_load", "nxtop_large_device", "rxtop_large_load",
                            "cxtop_wmiddle"}
    small = devices["nxtop_small_device"].split()
    assert small[1:5] == ["xtop_middle", "in", "0", "0"]
    assert devices["nxtop_large_device"].split()[1:3] == ["out", "xtop_middle"]
    assert "nfin={4*(4.0)}" in devices["nxtop_large_device"]
    assert "nfin={4*(1.0)}" in devices["nxtop_small_device"]


def test_mismatch_falls_with_the_square_root_of_the_fins():
    # 16 fins against 4 fins: the large device's offsets are half as wide over many seeds
    spreads = {"small": [], "large": []}
    for seed in range(400):
        for line in instance(cells(), "top", "xtop", ["in", "out", "vdd", "0"], np.random.default_rng(seed)):
            found = re.search(r"delvtrand=(\S+)", line)
            if found:
                spreads["small" if "_small_" in line else "large"].append(float(found.group(1)))
    small, large = np.std(spreads["small"]), np.std(spreads["large"])
    assert small == pytest.approx(clock_spacing.SIGMA_ONE_FIN / 2, rel=0.1)
    assert large == pytest.approx(clock_spacing.SIGMA_ONE_FIN / 4, rel=0.1)


def test_same_seed_gives_the_same_offsets():
    first = instance(cells(), "top", "xtop", ["in", "out", "vdd", "0"], np.random.default_rng(7))
    second = instance(cells(), "top", "xtop", ["in", "out", "vdd", "0"], np.random.default_rng(7))
    assert first == second


def test_missing_subcircuit_fails():
    text = open(os.path.join(CASES, "clock_spacing_cells.sp")).read().replace("xlarge middle b vdd vss leaf",
                                                                              "xlarge middle b vdd vss absent")
    with pytest.raises(BenchError, match="absent"):
        instance(read_subcircuits(text), "top", "xtop", ["in", "out", "vdd", "0"], np.random.default_rng(1))


def test_unclosed_subcircuit_fails():
    text = open(os.path.join(CASES, "clock_spacing_cells.sp")).read().replace(".ends top", "")
    with pytest.raises(BenchError, match="no .ends"):
        read_subcircuits(text)


def test_wrong_node_count_fails():
    with pytest.raises(BenchError, match="ports"):
        instance(cells(), "top", "xtop", ["in", "out", "vdd"], np.random.default_rng(1))


def test_parameters_without_keyword_are_not_ports():
    definition = cells()["bare"]
    assert definition["ports"] == ["in", "out", "vdd", "vss"]
    lines = instance(cells(), "bare", "xbare", ["a", "b", "vdd", "0"], np.random.default_rng(1))
    assert "nfin={(2.0)}" in lines[0]
