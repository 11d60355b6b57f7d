import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure.threshold import COLUMNS, MOVE, RESOLUTION, SEARCH_SPAN, SEARCH_STEPS, STOP, measure
from measure.waveform import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLY = 0.7
READ = 339e-12


def output(middle, threshold, window):
    # an ideal slicer whose latch is left halfway within the window about its threshold
    if abs(middle - threshold) < window:
        return SUPPLY / 2
    return SUPPLY if middle > threshold else 0.0


def bisect(threshold, window=0.0, moves=1):
    # the bench's bisection, which runs a step left halfway once more, moved up
    low, high = -SEARCH_SPAN / 2, SEARCH_SPAN / 2
    inputs, outputs = [], []
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        sampled = output(middle, threshold, window)
        if sampled == SUPPLY / 2 and moves > 0:
            middle += MOVE
            sampled = output(middle, threshold, window)
        inputs.append(middle)
        outputs.append(sampled)
        if sampled > SUPPLY / 2:
            high = middle
        else:
            low = middle
    return inputs, outputs


def records(error_gain, monitor_gain, codes=(0, 8, 16, 31), error_offset=0.0, monitor_offset=0.0, common=0.454,
            window=0.0, moves=1):
    rows = {name: [] for name in COLUMNS}
    for code in codes:
        dlev = code * 4.84e-3
        mlev = -0.080 + code * 5.16e-3
        error_inputs, error_outputs = bisect(error_gain * dlev + error_offset, window, moves)
        monitor_inputs, monitor_outputs = bisect(monitor_gain * mlev + monitor_offset, window, moves)
        rows["code"] += [code] * SEARCH_STEPS
        rows["dlev"] += [dlev] * SEARCH_STEPS
        rows["mlev"] += [mlev] * SEARCH_STEPS
        rows["error_input"] += error_inputs
        rows["error_output"] += error_outputs
        rows["monitor_input"] += monitor_inputs
        rows["monitor_output"] += monitor_outputs
        rows["error_time"] += [READ] * SEARCH_STEPS
        rows["monitor_time"] += [READ - 1e-12] * SEARCH_STEPS
        rows["supply"] += [SUPPLY] * SEARCH_STEPS
        rows["finish"] += [STOP] * SEARCH_STEPS
        rows["common"] += [common] * SEARCH_STEPS
    return {name: np.array(values, dtype=float) for name, values in rows.items()}


@pytest.mark.parametrize("error_gain, monitor_gain", [(1.0, 1.75), (1.75, 1.0)])
def test_known_gains(error_gain, monitor_gain):
    figures = measure(records(error_gain, monitor_gain, error_offset=0.004, monitor_offset=-0.006))
    assert figures["gain_error"] == pytest.approx(error_gain, rel=0.01)
    assert figures["gain_monitor"] == pytest.approx(monitor_gain, rel=0.01)
    assert figures["offset_error_mv"] == pytest.approx(4, abs=0.5)
    assert figures["offset_monitor_mv"] == pytest.approx(-6, abs=0.5)
    assert figures["threshold_monitor_code31_mv"] == pytest.approx((monitor_gain * 0.0800 - 0.006) * 1e3, abs=0.5)


def grid_point(step):
    # the input that the bisection towards 155 mV tests at this step
    inputs, _ = bisect(0.155)
    return inputs[step]


@pytest.mark.parametrize("step", [3, SEARCH_STEPS - 1])
def test_step_left_halfway_is_moved(step):
    # the error threshold at code 31 sits on a tested input, within the latch's window
    threshold = grid_point(step)
    gain = threshold / (31 * 4.84e-3)
    inputs, _ = bisect(threshold, window=5e-6)
    assert threshold + MOVE in inputs
    figures = measure(records(gain, 1.75, window=5e-6))
    assert figures["gain_error"] == pytest.approx(gain, rel=0.01)
    assert figures["threshold_error_code31_mv"] == pytest.approx(threshold * 1e3, abs=(RESOLUTION + MOVE) * 1e3 / 2)


def test_step_left_halfway_fails():
    threshold = grid_point(SEARCH_STEPS - 1)
    gain = threshold / (31 * 4.84e-3)
    with pytest.raises(MeasureError, match="not at a rail"):
        measure(records(gain, 1.75, window=5e-6, moves=0))


@pytest.mark.parametrize("use", ["error", "monitor"])
def test_missing_clock_edge_fails(use):
    table = records(1.0, 1.75)
    table[f"{use}_time"][7] = -1
    with pytest.raises(MeasureError, match=f"step 7 of the {use} slicer found no third clock edge"):
        measure(table)


def test_short_transient_fails():
    table = records(1.0, 1.75)
    table["finish"][12] = 300e-12
    with pytest.raises(MeasureError, match="stopped"):
        measure(table)


def test_dac_steps_and_common_mode():
    figures = measure(records(1.0, 1.75, common=0.562))
    assert figures["dlev_step_mv"] == pytest.approx(4.84, abs=0.01)
    assert figures["mlev_step_mv"] == pytest.approx(5.16, abs=0.01)
    assert figures["common_mv"] == pytest.approx(562, abs=0.1)


def test_dac_step_needs_both_ends():
    with pytest.raises(MeasureError, match="codes 0 and 31"):
        measure(records(1.0, 1.75, codes=(0, 8, 16)))


def test_moving_common_mode_fails():
    table = records(1.0, 1.75)
    table["common"][5] += 0.001
    with pytest.raises(MeasureError, match="common mode moved"):
        measure(table)


def test_common_mode_outside_supply_fails():
    with pytest.raises(MeasureError, match="outside the supply"):
        measure(records(1.0, 1.75, common=0.0))


def test_codes_in_either_order():
    forward = measure(records(1.0, 1.75))
    backward = measure(records(1.0, 1.75, codes=(31, 16, 8, 0)))
    assert backward["gain_monitor"] == pytest.approx(forward["gain_monitor"])
    assert backward["threshold_error_code0_mv"] == pytest.approx(forward["threshold_error_code0_mv"])


def test_threshold_outside_search_fails():
    with pytest.raises(MeasureError, match="never flipped"):
        measure(records(1.0, 4.0))


def test_one_level_is_not_enough():
    with pytest.raises(MeasureError, match="at least two"):
        measure(records(1.0, 1.75, codes=(16,)))


def test_moving_level_fails():
    table = records(1.0, 1.75)
    table["mlev"][3] += 0.002
    with pytest.raises(MeasureError, match="moved"):
        measure(table)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.threshold"], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_garbled_input_exits_nonzero(tmp_path):
    shutil.copy(os.path.join(CASES, "slicer_ref_garbled.txt"), tmp_path / "thresholds.txt")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_input_exits_nonzero(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
