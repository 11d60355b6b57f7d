import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import plot_eye  # noqa: E402
import plot_model  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def square_nrz(one, zero, bits=300):
    times = np.arange(0.0, FIRST_BIT + bits * UNIT_INTERVAL, 1e-12)
    index = np.clip(((times - FIRST_BIT) // UNIT_INTERVAL).astype(int), 0, bits - 1)
    values = np.where(plot_model.SENT[:bits][index] == 1, one, zero)
    return times, np.where(times < FIRST_BIT, 0.0, values)


def test_error_rate_of_a_known_margin():
    rate = plot_model.log10_error_rate(np.array([3e-3]), np.array([0.0]), np.array([True]), 0.0, 1e-3, 0.3e-12)
    assert rate == pytest.approx(math.log10(q(3)), rel=1e-9)
    doubled = plot_model.log10_error_rate(np.array([3e-3]), np.array([0.0]), np.array([True]), 0.0, 2e-3, 0.3e-12)
    assert doubled == pytest.approx(math.log10(q(1.5)), rel=1e-9)


def test_error_rate_of_a_wrong_sign():
    rate = plot_model.log10_error_rate(np.array([3e-3]), np.array([0.0]), np.array([False]), 0.0, 1e-3, 0.3e-12)
    assert rate == pytest.approx(math.log10(q(-3)), rel=1e-9)


def test_error_rate_takes_jitter_through_the_slope():
    # 10 mV/ps times 0.4 ps beside 3 mV of noise is 5 mV rms, against a 5 mV margin
    rate = plot_model.log10_error_rate(np.array([5e-3]), np.array([1e10]), np.array([True]), 0.0, 3e-3, 0.4e-12)
    assert rate == pytest.approx(math.log10(q(1)), rel=1e-9)


@pytest.mark.parametrize("one, zero", [(60e-3, -40e-3), (40e-3, -60e-3)])
def test_bathtub_takes_the_worse_threshold_in_both_orders(one, zero):
    times, values = square_nrz(one, zero)
    centre, worst, bits = plot_model.bathtub(times, values, np.array([0.5 * UNIT_INTERVAL]), 5e-3, 0.3e-12)
    sent = plot_model.SENT[8:8 + bits]
    ones, zeros = np.count_nonzero(sent), np.count_nonzero(sent == 0)
    near = zeros if one > -zero else ones
    assert worst[0] == pytest.approx(math.log10(near * q(17 / 5) / bits), rel=1e-3)
    expected = (ones * q(one / 5e-3) + zeros * q(-zero / 5e-3)) / bits
    assert centre[0] == pytest.approx(math.log10(expected), rel=1e-6)


def write_trace(path, rows, header=" ".join(plot_model.TRACE_COLUMNS)):
    path.write_text(header + "\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return str(path)


def trace_rows(count=6, trained_from=4):
    return [[cycle, 20000.0 + 1000 * cycle, cycle % 64, 16, 1, 0, int(cycle >= trained_from), 0, 0, 0]
            for cycle in range(count)]


def test_trace_reads(tmp_path):
    table = plot_model.read_trace(write_trace(tmp_path / "trace.txt", trace_rows()))
    assert list(table["pi_code"]) == [0, 1, 2, 3, 4, 5]
    assert list(table["trained"]) == [0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop(2), "do not rise one at a time"),
    (lambda rows: rows[1].__setitem__(5, 2), "flag locked"),
    (lambda rows: [row.__setitem__(6, 0) for row in rows], "ends before training is done"),
    (lambda rows: rows[3].__setitem__(2, "x"), "not a number"),
])
def test_garbled_trace_fails(tmp_path, change, message):
    rows = trace_rows()
    change(rows)
    with pytest.raises(MeasureError, match=message):
        plot_model.read_trace(write_trace(tmp_path / "trace.txt", rows))


def test_trace_without_a_flag_fails(tmp_path):
    header = " ".join(plot_model.TRACE_COLUMNS[:-1])
    with pytest.raises(MeasureError, match="no vector dlev_timeout"):
        plot_model.read_trace(write_trace(tmp_path / "trace.txt", [row[:-1] for row in trace_rows()], header))


def scan_rows(samples=256):
    # counts above each level of an eye open between -50 and +50 mV, half the samples ones
    rows = []
    for phase in range(plot_model.SCAN_PHASES):
        for code in range(plot_model.SCAN_LEVELS):
            level = -155.0 + 10 * code
            count = samples if level < -50 else (samples // 2 if level < 50 else 0)
            rows.append([phase, code, level, count])
    return rows


def write_scan(path, rows):
    path.write_text(" ".join(plot_model.SCAN_COLUMNS) + "\n" + "".join(" ".join(str(value) for value in row) + "\n"
                                                                        for row in rows))
    return str(path)


def test_scan_reads(tmp_path):
    levels, fractions = plot_model.read_scan(write_scan(tmp_path / "scan.txt", scan_rows()), 256)
    assert levels[0] == -155.0 and levels[-1] == 155.0
    assert fractions.shape == (64, 32)
    assert fractions[10, 0] == 1.0 and fractions[10, 15] == 0.5 and fractions[10, 31] == 0.0


def test_scan_read_in_another_order(tmp_path):
    rows = scan_rows()
    levels, fractions = plot_model.read_scan(write_scan(tmp_path / "scan.txt", rows[::-1]), 256)
    assert fractions[63, 0] == 1.0 and fractions[0, 31] == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows.pop(100), "holds 2047 of 2048"),
    (lambda rows: rows.__setitem__(100, list(rows[99])), "appears twice"),
    (lambda rows: rows[5].__setitem__(3, 257), "outside 0 to 256"),
    (lambda rows: rows[5].__setitem__(1, 40), "outside the scan"),
    (lambda rows: rows[40].__setitem__(2, -155.0), "two levels"),
    (lambda rows: [row.__setitem__(2, -row[2]) for row in rows], "do not rise"),
])
def test_garbled_scan_fails(tmp_path, change, message):
    rows = scan_rows()
    change(rows)
    with pytest.raises(MeasureError, match=message):
        plot_model.read_scan(write_scan(tmp_path / "scan.txt", rows), 256)


def test_keyed_lines(tmp_path):
    path = tmp_path / "lane_tb.log"
    path.write_text("training: scan_samples = 256\ntraining: eye_height_mv = 139.79\nloop_monitor: violations = 0\n")
    assert plot_model.keyed(str(path), "training", ["scan_samples", "eye_height_mv"]) == \
        {"scan_samples": 256.0, "eye_height_mv": 139.79}
    with pytest.raises(MeasureError, match="prints no eye_width_ui"):
        plot_model.keyed(str(path), "training", ["eye_width_ui"])
    with pytest.raises(MeasureError, match="prints no violations"):
        plot_model.keyed(str(path), "training", ["violations"])
    path.write_text("training: scan_samples = many\n")
    with pytest.raises(MeasureError, match="many"):
        plot_model.keyed(str(path), "training", ["scan_samples"])
    with pytest.raises(MeasureError, match="is missing"):
        plot_model.keyed(str(tmp_path / "none.log"), "training", ["scan_samples"])


def test_simulated_bits(tmp_path):
    path = tmp_path / "lane_tb.log"
    line = "lane_tb: training program done after 166069 clk1g cycles, 166070 words sampled\n"
    path.write_text("training: status = done\n" + line)
    assert plot_model.simulated_bits(str(path)) == 16 * 166070
    path.write_text("lane_tb: training program refused after 20 clk1g cycles, 21 words sampled\n")
    with pytest.raises(MeasureError, match="does not say once"):
        plot_model.simulated_bits(str(path))
    path.write_text(line + line)
    with pytest.raises(MeasureError, match="does not say once"):
        plot_model.simulated_bits(str(path))


def test_printed_figures(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("block run eye done\nnoise_mv = 1\njitter_ps = 0.3\n")
    assert plot_model.printed(str(path), ["noise_mv", "jitter_ps"]) == {"noise_mv": 1.0, "jitter_ps": 0.3}
    with pytest.raises(MeasureError, match="prints no bits_simulated"):
        plot_model.printed(str(path), ["bits_simulated"])
    path.write_text("noise_mv = one\n")
    with pytest.raises(MeasureError, match="not a number"):
        plot_model.printed(str(path), ["noise_mv"])


@pytest.mark.parametrize("name, expected", [
    ("ss_0v665_125c", ("ss", "1")),
    ("ss_0v665_125c_wire_1.0", ("ss", "1")),
    ("tt_0v70_25c_wire_2", ("tt", "2")),
    ("ff_0v735_m40c_wire_1.0", ("ff", "1")),
])
def test_eye_run_names(name, expected):
    assert plot_eye.run_of(os.path.join("build", name)) == expected


def test_eye_run_of_no_corner_fails():
    with pytest.raises(MeasureError, match="not named after a corner"):
        plot_eye.run_of("build/nokit_0v70_25c")
