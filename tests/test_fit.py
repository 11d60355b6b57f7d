import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP = 0.5e-12


def known_pulse(delay):
    # a main cursor of 100 mV at delay, 8 mV before it, -12 mV after it and a slow negative tail
    def pulse(age):
        age = np.asarray(age, dtype=float)
        main = 0.100 * np.exp(-0.5 * ((age - delay) / 18e-12) ** 2)
        pre = 0.008 * np.exp(-0.5 * ((age - delay + UNIT_INTERVAL) / 18e-12) ** 2)
        post = -0.012 * np.exp(-0.5 * ((age - delay - UNIT_INTERVAL) / 18e-12) ** 2)
        after = np.maximum(age - delay - UNIT_INTERVAL, 0.0)
        tail = -0.002 * (1 - np.exp(-after / 30e-12)) * np.exp(-after / 300e-12)
        return main + pre + post + tail
    return pulse


def waveform(pulse, offset=0.003, bits=200, stop=None):
    stop = stop or FIRST_BIT + (bits + 30) * UNIT_INTERVAL
    times = np.arange(0.0, stop, STEP)
    values = np.full(times.shape, offset)
    for index, symbol in enumerate(fit.symbols_of(fit.SENT)):
        start = FIRST_BIT + index * UNIT_INTERVAL
        if start > stop:
            break
        values += symbol * pulse(times - start)
    return times, values


@pytest.mark.parametrize("delay", [1.2e-9, 1.2e-9 + UNIT_INTERVAL])
def test_known_pulse_is_recovered(delay):
    pulse = known_pulse(delay)
    times, values = waveform(pulse)
    found = fit.fit_pulse(times, values, taps=24)

    # within 0.5 mV of the true pulse everywhere on the table, offset within 0.1 mV
    ages = found.start + np.arange(len(found.samples)) * found.step
    assert np.max(np.abs(found.samples - pulse(ages))) < 0.5e-3
    assert found.offset == pytest.approx(0.003, abs=0.1e-3)
    assert found.residual_rms < 0.2e-3

    # the main cursor lands at the true delay, so a fit one unit interval off fails here
    peak = found.start + np.argmax(found.samples) * found.step
    assert peak == pytest.approx(delay, abs=1.0e-12)

    figures = fit.pulse_figures(found, times, values, delay)
    assert figures.main == pytest.approx(0.100, abs=0.5e-3)
    assert figures.pre == pytest.approx(0.008, abs=0.5e-3)
    assert figures.post == pytest.approx(-0.012, abs=0.5e-3)


def test_delays_one_unit_interval_apart_are_told_apart():
    early = fit.fit_pulse(*waveform(known_pulse(1.2e-9)), taps=24)
    late = fit.fit_pulse(*waveform(known_pulse(1.2e-9 + UNIT_INTERVAL)), taps=24)
    peak = [pulse.start + np.argmax(pulse.samples) * pulse.step for pulse in (early, late)]
    assert peak[1] - peak[0] == pytest.approx(UNIT_INTERVAL, abs=1.0e-12)
    assert fit.main_cursor_delay(early) == pytest.approx(peak[0])
    assert fit.main_cursor_delay(late) == pytest.approx(peak[1])


def test_swapped_polarity_is_caught():
    times, values = waveform(known_pulse(1.2e-9))
    fit.check_polarity(fit.fit_pulse(times, values, taps=24))
    with pytest.raises(fit.FitError, match="polarity"):
        fit.check_polarity(fit.fit_pulse(times, -values, taps=24))


def test_compression_shows_at_the_long_run_level():
    # Beyond 60 mV the level is halved, which long runs reach and single bits barely do. The
    # fit's long-run level must follow the squeezed one, not the level of the pulse without it.
    times, values = waveform(known_pulse(1.2e-9), offset=0.0)
    squeezed = np.where(np.abs(values) > 0.06, np.sign(values) * (0.06 + 0.5 * (np.abs(values) - 0.06)), values)
    plain = fit.pulse_figures(fit.fit_pulse(times, values, taps=24), times, values, 1.2e-9)
    compressed = fit.pulse_figures(fit.fit_pulse(times, squeezed, taps=24), times, squeezed, 1.2e-9)
    assert abs(plain.long_one_error) < 0.2e-3 and abs(plain.long_zero_error) < 0.2e-3
    assert abs(compressed.long_one_error) < 2e-3 and abs(compressed.long_zero_error) < 2e-3
    assert plain.long_run_measured - compressed.long_run_measured > 8e-3
    assert plain.dc_sum - compressed.dc_sum > 8e-3


def test_dac_time_constant_is_recovered():
    times = np.arange(0.0, 6e-9, 1e-12)
    level = np.where(times < 0.3e-9, 0.010, 0.015 - 0.005 * np.exp(-(times - 0.3e-9) / 0.9e-9))
    assert fit.step_time_constant(times, level, 0.3e-9, times[-1]) == pytest.approx(0.9e-9, rel=0.02)
    falling = 0.025 - level
    assert fit.step_time_constant(times, falling, 0.3e-9, times[-1]) == pytest.approx(0.9e-9, rel=0.02)


def test_flat_waveform_fails():
    times = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(fit.FitError, match="never moves"):
        fit.fit_pulse(times, np.zeros_like(times), taps=24)


def test_short_run_fails():
    times, values = waveform(known_pulse(1.2e-9), stop=FIRST_BIT + 60 * UNIT_INTERVAL)
    with pytest.raises(fit.FitError, match="bits"):
        fit.fit_pulse(times, values, taps=24)


def test_waveform_that_is_not_finite_fails():
    times, values = waveform(known_pulse(1.2e-9))
    values[1000] = np.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.fit_pulse(times, values, taps=24)


def test_garbled_eye_file_fails():
    with pytest.raises(MeasureError, match="not a number"):
        fit.read_eye(os.path.join(CASES, "fit_garbled"))


def test_missing_eye_file_fails():
    with pytest.raises(MeasureError, match="missing"):
        fit.read_eye(os.path.join(CASES, "fit_missing"))


def test_garbled_dac_levels_fail():
    with pytest.raises(fit.FitError, match="codes 0 to 31"):
        fit.dac_levels(os.path.join(CASES, "fit_garbled"))


def dac_table(folder, dlev, mlev):
    with open(os.path.join(folder, "dac_levels.txt"), "w") as handle:
        handle.write("code dlev mlev\n")
        for code in range(32):
            handle.write(f"{code} {dlev[code]:.9g} {mlev[code]:.9g}\n")


def test_dac_levels_pass_a_small_step_error(tmp_path):
    dlev = 0.0048 * np.arange(32)
    dlev[16:] -= 0.0006
    dac_table(tmp_path, dlev, np.linspace(-0.08, 0.08, 32))
    found, _ = fit.dac_levels(str(tmp_path))
    assert found[16] - found[15] == pytest.approx(0.0042)


@pytest.mark.parametrize("side", ["dlev", "mlev"])
def test_dac_step_of_double_size_fails(tmp_path, side):
    levels = {"dlev": 0.0048 * np.arange(32), "mlev": np.linspace(-0.08, 0.08, 32)}
    levels[side][16:] += levels[side][1] - levels[side][0]
    dac_table(tmp_path, levels["dlev"], levels["mlev"])
    with pytest.raises(fit.FitError, match=f"{side} DAC's step from code 15"):
        fit.dac_levels(str(tmp_path))


def test_dac_step_of_a_fifth_fails(tmp_path):
    dlev = 0.0048 * np.arange(32)
    dlev[8:] -= 0.8 * 0.0048
    dac_table(tmp_path, dlev, np.linspace(-0.08, 0.08, 32))
    with pytest.raises(fit.FitError, match="dlev DAC's step from code 7"):
        fit.dac_levels(str(tmp_path))


def test_parameter_file_is_marked_generated(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_parameters(path, {"corner": "tt_0v70_25c", "boost": 4, "offset_mv": 0.5, "dlev_mv": np.arange(3.0)}, "test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by model/fit.py")
    assert "dlev_mv 3" in lines
    assert "0 1 2" in lines


def clock(times, phase, high=0.7, edge=10e-12, period=125e-12):
    # rises through mid-rail at phase modulo the period, with linear edges
    into = np.mod(times - phase + edge / 2, period)
    rising = np.clip(into / edge, 0, 1)
    falling = np.clip((into - period / 2) / edge, 0, 1)
    return high * (rising - falling)


def phase_run(folder, lead=-4, monitor_shift=0.5e-12, spacing_error=0.3e-12):
    # codes held as the lane's phase run holds them, clk0 of code c at 20 ps + c 125/64 ps
    codes = np.arange(64)
    starts = np.concatenate([[0.0], 1.5e-9 + np.arange(63) * 375e-12])
    stop = 1.5e-9 + 63 * 375e-12
    times = np.arange(0.0, stop + 0.5e-12, 1e-12)
    phase = lambda code: 20e-12 + code * 125e-12 / 64
    # each code reaches the clocks 60 ps after its start, so any glitch of the change falls early in its dwell
    index = np.maximum(np.searchsorted(starts, times - 60e-12, side="right") - 1, 0)
    clk0 = clock(times, phase(codes[index]))
    clk180 = clock(times, phase(codes[index]) + 62.5e-12 + spacing_error)
    clkm = clock(times, phase((codes[index] - 4) % 64) + monitor_shift)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "phases.txt"), "w") as handle:
        handle.write("time v(clk0) v(clk180) v(clkm)\n")
        for row in zip(times, clk0, clk180, clkm):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    with open(os.path.join(folder, "phases_codes.txt"), "w") as handle:
        handle.write("start code monitor_code\n")
        for start, code in zip(starts, codes):
            handle.write(f"{start:.6g} {code} {(code + lead) % 64}\n")
    return np.mod(phase(codes), 125e-12)


def test_phase_table_of_known_clocks(tmp_path):
    expected = phase_run(tmp_path)
    phase, spacing, monitor = fit.phase_table(str(tmp_path))
    assert np.max(np.abs(phase - expected)) < 0.05e-12
    assert np.max(np.abs(spacing - 62.8e-12)) < 0.05e-12
    assert np.max(np.abs(monitor - expected - 0.5e-12)) < 0.05e-12


def test_monitor_codes_read_the_wrong_way_fail(tmp_path):
    phase_run(tmp_path, lead=4)
    with pytest.raises(fit.FitError, match="misread"):
        fit.phase_table(str(tmp_path))


def test_phase_run_without_a_code_fails(tmp_path):
    phase_run(tmp_path)
    lines = (tmp_path / "phases_codes.txt").read_text().splitlines()
    (tmp_path / "phases_codes.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(fit.FitError, match="every data and monitor code"):
        fit.phase_table(str(tmp_path))
