import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL  # noqa: E402
from measure.waveform import read_table  # noqa: E402

PHASES = 16
TAPS = 12
START = 1.0e-9
DELAY = 1.25e-9


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    build = tmp_path_factory.mktemp("model_build")
    done = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model"), "model_tb", f"BUILD={build}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-3000:]
    return os.path.join(build, "model_tb", "model_tb")


def known_pulse():
    # 120 mV at DELAY, 10 mV a unit interval before and -15 mV a unit interval after
    ages = START + np.arange(PHASES * TAPS) * UNIT_INTERVAL / PHASES
    shape = (0.120 * np.exp(-0.5 * ((ages - DELAY) / 20e-12) ** 2)
             + 0.010 * np.exp(-0.5 * ((ages - DELAY + UNIT_INTERVAL) / 20e-12) ** 2)
             - 0.015 * np.exp(-0.5 * ((ages - DELAY - UNIT_INTERVAL) / 20e-12) ** 2))
    return fit.Pulse(start=START, phases=PHASES, taps=TAPS, offset=0.002, samples=shape, residual_rms=0.0,
                     residual_peak=0.0)


def parameters(path, pulse, **changes):
    codes = np.arange(64)
    values = {
        "corner": "tt_0v70_25c", "channel": "nominal", "boost": 4, "unit_interval_ps": 62.5, "first_bit_ps": 250.0,
        "clock_period_ps": 125.0, "pulse_phases": pulse.phases, "pulse_taps": pulse.taps,
        "pulse_start_ps": pulse.start * 1e12, "offset_mv": pulse.offset * 1e3, "pulse_mv": pulse.samples * 1e3,
        "phase_ps": codes * 125.0 / 64, "spacing_ps": np.full(64, 62.5), "monitor_phase_ps": codes * 125.0 / 64, "dlev_mv": np.arange(32) * 150.0 / 31,
        "mlev_mv": -80.0 + np.arange(32) * 160.0 / 31, "error_gain": 1.0, "monitor_gain": 1.8, "dac_tau_ps": 900.0,
        "aperture_data_rising_ps": 0.0, "aperture_data_falling_ps": 0.0, "aperture_error_rising_ps": 0.0,
        "aperture_error_falling_ps": 0.0, "aperture_monitor_rising_ps": 0.0, "aperture_monitor_falling_ps": 0.0,
        "metastable_mv": 0.05, "offset_sigma_mv": 3.59, "demux_latency_ps": 2000.0,
        "clk1g_delay_ps": 0.0, "eye_centre_ps": DELAY * 1e12, "waveform_stop_ps": 6000.0, "centre_code": 0,
        "centre_dlev": 20, "direct_eye_height_mv": 0.0, "direct_eye_width_ps": 0.0,
    }
    values.update(changes)
    fit.write_parameters(path, values, "test")
    return path


def run(binary, *plusargs, folder):
    return subprocess.run([binary, *plusargs], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)


@pytest.mark.parametrize("ppm", [0.0, 1000.0, -1000.0])
def test_waveform_is_the_sum_of_pulses(binary, tmp_path, ppm):
    pulse = known_pulse()
    params = parameters(tmp_path / "params.txt", pulse)
    done = run(binary, f"+params={params}", f"+waveform={tmp_path / 'wave.txt'}", f"+ppm={ppm:g}", "+words=1",
               folder=tmp_path)
    assert done.returncode == 0, done.stdout
    table = read_table(str(tmp_path / "wave.txt"), ["time", "differential"])

    # bits at the transmitter's own unit interval
    symbols = fit.symbols_of(fit.SENT)
    unit = UNIT_INTERVAL * (1 - ppm * 1e-6)
    expected = np.full(table["time"].shape, pulse.offset)
    for index, symbol in enumerate(symbols[:100]):
        expected += symbol * pulse.at(table["time"] - FIRST_BIT - index * unit)
    assert table["time"][-1] == pytest.approx(6e-9)
    assert np.max(np.abs(table["differential"] - expected)) < 1e-6


def test_waveform_of_a_known_pulse_has_its_eye(binary, tmp_path):
    pulse = known_pulse()
    params = parameters(tmp_path / "params.txt", pulse, waveform_stop_ps=16000.0)
    done = run(binary, f"+params={params}", f"+waveform={tmp_path / 'wave.txt'}", "+words=1", folder=tmp_path)
    assert done.returncode == 0, done.stdout
    table = read_table(str(tmp_path / "wave.txt"), ["time", "differential"])
    eye = fit.measures.eye_centre(table["time"], table["differential"], fit.SENT, longest=3e-9)

    # inner height 2 (120 - 10 - 15) mV at the pulse's peak
    assert eye.height == pytest.approx(0.190, abs=2e-3)
    assert abs(eye.centre - DELAY) < 3e-12


@pytest.mark.parametrize("code, errors", [(0, False), (16, True), (32, False), (48, True)])
def test_data_at_fixed_codes(binary, tmp_path, code, errors):
    # The clock edge of code c is c * 125/64 ps into the cycle and the eye centres sit at
    # 1250 + 250 ps and every 62.5 ps on, so codes 0 and 32 sample at the centre and codes 16
    # and 48 at the crossing.
    params = parameters(tmp_path / "params.txt", known_pulse())
    done = run(binary, f"+params={params}", f"+pi={code}", "+words=2000", folder=tmp_path)
    assert done.returncode == 0, done.stdout
    found = re.search(r"(\d+) bits checked, (\d+) errors", done.stdout)
    assert found and int(found.group(1)) > 30000
    assert (int(found.group(2)) > 1000) == errors


@pytest.mark.parametrize("code, aperture, errors", [(8, -15.625, False), (8, 15.625, True), (24, 15.625, False),
                                                     (24, -15.625, True)])
def test_data_slicers_sample_an_aperture_after_the_crossing(binary, tmp_path, code, aperture, errors):
    # Code 8 crosses a quarter unit interval after an eye centre and code 24 a quarter before the
    # next, so an aperture of a quarter unit interval moves the sample to a centre or a crossing.
    params = parameters(tmp_path / "params.txt", known_pulse(), aperture_data_rising_ps=aperture,
                        aperture_data_falling_ps=aperture)
    done = run(binary, f"+params={params}", f"+pi={code}", "+words=2000", folder=tmp_path)
    assert done.returncode == 0, done.stdout
    found = re.search(r"(\d+) bits checked, (\d+) errors", done.stdout)
    assert found and int(found.group(1)) > 30000
    assert (int(found.group(2)) > 1000) == errors


def test_missing_parameter_fails(binary, tmp_path):
    params = parameters(tmp_path / "params.txt", known_pulse())
    text = (tmp_path / "params.txt").read_text().replace("dac_tau_ps 900\n", "")
    (tmp_path / "params.txt").write_text(text)
    done = run(binary, f"+params={params}", "+words=1", folder=tmp_path)
    assert done.returncode != 0
    assert "has no dac_tau_ps" in done.stdout


def test_garbled_parameter_fails(binary, tmp_path):
    params = parameters(tmp_path / "params.txt", known_pulse())
    text = (tmp_path / "params.txt").read_text().replace("offset_mv 2\n", "offset_mv two\n")
    (tmp_path / "params.txt").write_text(text)
    done = run(binary, f"+params={params}", "+words=1", folder=tmp_path)
    assert done.returncode != 0
    assert "no number after offset_mv" in done.stdout


def test_short_table_fails(binary, tmp_path):
    params = parameters(tmp_path / "params.txt", known_pulse(), phase_ps=np.arange(63.0))
    done = run(binary, f"+params={params}", "+words=1", folder=tmp_path)
    assert done.returncode != 0
    assert "phase_ps has 63 values, 64 expected" in done.stdout


def test_missing_parameter_file_fails(binary, tmp_path):
    done = run(binary, f"+params={tmp_path / 'none.txt'}", "+words=1", folder=tmp_path)
    assert done.returncode != 0
    assert "cannot be opened" in done.stdout
