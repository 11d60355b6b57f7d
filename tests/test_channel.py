import os

import numpy as np
import pytest

from channel import build_channel

HERE = os.path.dirname(os.path.abspath(__file__))
CHANNEL = os.path.join(HERE, "..", "channel", "channel.sp")
CHANNEL_LONG = os.path.join(HERE, "..", "channel", "channel_long.sp")
CHANNEL_CONNECTOR = os.path.join(HERE, "..", "channel", "channel_connector.sp")
SIXTEEN_DB = {"channel": CHANNEL, "channel_connector": CHANNEL_CONNECTOR}


def channel_pulses(path, name, network):
    time, transient = build_channel.pulse_transient(path, name, stop=4.5e-9)
    fft_time, fft_pulse = build_channel.pulse_from_sparameters(network)
    return time, transient, np.interp(time, fft_time, fft_pulse)


@pytest.fixture(scope="module", params=list(SIXTEEN_DB))
def any_network(request):
    # 50 MHz steps from DC give a 20 ns window for the inverse FFT
    return request.param, build_channel.sparameters(SIXTEEN_DB[request.param], request.param, points=1001, stop=50e9)


@pytest.fixture(scope="module")
def any_pulses(any_network):
    name, network = any_network
    return channel_pulses(SIXTEEN_DB[name], name, network)


@pytest.fixture(scope="module")
def network():
    return build_channel.sparameters(CHANNEL, "channel", points=1001, stop=50e9)


@pytest.fixture(scope="module")
def pulses(network):
    return channel_pulses(CHANNEL, "channel", network)


def test_committed_files_are_current():
    with open(CHANNEL) as handle:
        assert handle.read() == build_channel.channel_netlist("channel")
    with open(CHANNEL_LONG) as handle:
        assert handle.read() == build_channel.channel_netlist("channel_long", build_channel.long_stripline())
    with open(CHANNEL_CONNECTOR) as handle:
        assert handle.read() == build_channel.connector_channel_netlist()


def test_loss_at_8_ghz(any_network):
    _, network = any_network
    assert build_channel.loss_db(network, 8e9) == pytest.approx(16.0, abs=0.5)


def test_loss_rises_with_frequency(network):
    keep = (network.f > 0) & (network.f <= 20e9)
    loss = -20 * np.log10(np.abs(build_channel.sdd21(network)[keep]))
    assert np.all(np.diff(loss) > 0)


def test_long_channel_loss():
    long = build_channel.sparameters(CHANNEL_LONG, "channel_long", points=81, stop=8e9)
    assert 33 < build_channel.loss_db(long, 8e9) < 42


def test_pulse_matches_sdd21(any_pulses):
    time, transient, expected = any_pulses
    peak = np.argmax(transient)
    assert transient[peak] > 0.1
    assert abs(time[peak] - time[np.argmax(expected)]) < 1e-12
    assert np.max(np.abs(transient - expected)) < 0.01 * transient[peak]


def test_comparison_sees_scale_and_delay(pulses):
    time, transient, expected = pulses
    peak = transient.max()
    assert np.max(np.abs(transient - 2 * expected)) > 0.5 * peak
    shifted = np.interp(time - 5e-12, time, expected)
    assert np.max(np.abs(transient - shifted)) > 0.05 * peak


def test_inverse_fft_needs_grid_from_dc(network):
    with pytest.raises(ValueError):
        build_channel.pulse_from_sparameters(network[1:])


def test_connector_channel_differs_from_nominal(network):
    # its stub's notch lies between 16 and 20 GHz, and its connector reflects more at the transmitter
    connector = build_channel.sparameters(CHANNEL_CONNECTOR, "channel_connector", points=401, stop=20e9)
    band = (connector.f >= 16e9) & (connector.f <= 20e9)
    loss = -20 * np.log10(np.abs(build_channel.sdd21(connector)[band]))
    assert 16.5e9 < connector.f[band][np.argmax(loss)] < 19e9
    assert loss.max() > 60
    within = connector.f <= 10e9
    nominal = network.f <= 10e9
    assert np.abs(connector.s[within, 0, 0]).max() > 2 * np.abs(network.s[nominal, 0, 0]).max()


@pytest.mark.parametrize("path", [CHANNEL, CHANNEL_LONG, CHANNEL_CONNECTOR])
def test_no_lossless_line_sets_breakpoints(path):
    # with rel below 2 a lossless line sets breakpoints that can force steps of 1e-22 s
    lines = [line for line in open(path) if line.startswith("t")]
    assert lines
    for line in lines:
        rel = [float(field.split("=")[1]) for field in line.split() if field.startswith("rel=")]
        assert rel and rel[0] >= 2, line
