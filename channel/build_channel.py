import argparse
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace

import numpy as np
import skrf
from scipy.optimize import nnls

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LIGHT = 299792458.0
MU0 = 4e-7 * math.pi
COPPER_RESISTIVITY = 1.72e-8
MATCH_FREQUENCY = 8e9
LONG_FACTOR = 2.5
SOURCE_RESISTANCE = 50.0


# SI units throughout
@dataclass(frozen=True)
class Line:
    length: float
    width: float
    thickness: float
    roughness: float
    proximity: float
    permittivity: float
    loss_tangent: float
    odd_impedance: float
    even_impedance: float
    ladder_sections: int
    section_delay: float


@dataclass(frozen=True)
class Via:
    barrel_inductance: float
    pad_capacitance: float
    stub_length: float
    stub_impedance: float
    permittivity: float


# line-card stripline, mid-loss laminate, 4 mil trace in half-ounce copper
STRIPLINE = Line(
    length=0.311,
    width=100e-6,
    thickness=17.5e-6,
    roughness=1.3,
    proximity=1.35,
    permittivity=3.8,
    loss_tangent=0.016,
    odd_impedance=50.0,
    even_impedance=60.0,
    ladder_sections=12,
    section_delay=8e-12,
)

# package trace in build-up substrate
PACKAGE = Line(
    length=0.020,
    width=25e-6,
    thickness=15e-6,
    roughness=1.1,
    proximity=1.35,
    permittivity=3.3,
    loss_tangent=0.005,
    odd_impedance=48.0,
    even_impedance=58.0,
    ladder_sections=4,
    section_delay=3e-12,
)

# through via at the ball breakout, stub below the stripline layer
VIA = Via(
    barrel_inductance=0.25e-9,
    pad_capacitance=0.26e-12,
    stub_length=1.6e-3,
    stub_impedance=35.0,
    permittivity=3.8,
)


# Second channel: the line card's stripline split by a backplane connector, a via with a longer
# stub, and a package of lower impedance. The stripline lengths are set for 16 dB at 8 GHz.
CARD = replace(STRIPLINE, length=0.080, ladder_sections=4)
BACKPLANE = replace(STRIPLINE, length=0.190, ladder_sections=8)


@dataclass(frozen=True)
class Connector:
    length: float
    impedance: float
    permittivity: float
    pad_capacitance: float


CONNECTOR = Connector(length=0.010, impedance=42.0, permittivity=3.4, pad_capacitance=0.12e-12)
LONG_STUB_VIA = replace(VIA, stub_length=2.2e-3)
LOW_PACKAGE = replace(PACKAGE, odd_impedance=42.0, even_impedance=50.0)


def delay(line):
    return line.length * math.sqrt(line.permittivity) / LIGHT


def skin_coefficient(line):
    # AC resistance a side per metre per root hertz. It is that of a smooth
    # strip carrying current on both faces, scaled by roughness and by proximity
    # (crowding at the edges and the return in the planes).
    surface = math.sqrt(math.pi * MU0 * COPPER_RESISTIVITY)
    return surface / (2 * line.width) * line.roughness * line.proximity


def fit_skin(line):
    # Fit R0 + s L0 + sum of R_k parallel L_k to Rdc * sqrt(1 + j f / fc), which
    # is Rdc at low frequency and (1 + j) K sqrt(f) well above fc.
    resistance_dc = COPPER_RESISTIVITY / (line.width * line.thickness) * line.length
    coefficient = skin_coefficient(line) * line.length
    corner = resistance_dc ** 2 / (2 * coefficient ** 2)
    frequencies = np.logspace(6, 11, 300)
    target = resistance_dc * np.sqrt(1 + 1j * frequencies / corner)
    poles = np.logspace(7, 11, 9)
    omega = 2j * np.pi * frequencies
    columns = [np.ones_like(omega), omega] + [omega / (2 * np.pi * pole + omega) for pole in poles]
    matrix = np.array(columns).T / np.abs(target)[:, None]
    rows = np.vstack([matrix.real, matrix.imag])
    unit = target / np.abs(target)
    values, _ = nnls(rows, np.r_[unit.real, unit.imag])
    branches = [(value, value / (2 * np.pi * pole)) for value, pole in zip(values[2:], poles) if value > 0]
    return values[0], values[1], branches


def skin_impedance(fit, frequency):
    resistance, inductance, branches = fit
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = resistance + omega * inductance
    for branch_resistance, branch_inductance in branches:
        total = total + branch_resistance * omega * branch_inductance / (branch_resistance + omega * branch_inductance)
    return total


def fit_dielectric(line):
    # Shunt series R-C branches whose conductance follows omega * C * tan(delta)
    # of the odd mode from 0.3 to 20 GHz. Below that band G falls faster than f,
    # where dielectric loss is negligible anyway.
    capacitance = delay(line) / line.odd_impedance
    frequencies = np.logspace(8.5, 10.3, 200)
    target = 2 * np.pi * frequencies * capacitance * line.loss_tangent
    poles = np.logspace(8, 10.5, 6)
    omega = 2 * np.pi * frequencies
    columns = []
    for pole in poles:
        ratio = omega / (2 * np.pi * pole)
        columns.append(2 * np.pi * pole * ratio ** 2 / (1 + ratio ** 2))
    matrix = np.array(columns).T / target[:, None]
    values, _ = nnls(matrix, np.ones_like(target))
    return [(1 / (2 * np.pi * pole * value), value) for value, pole in zip(values, poles) if value > 0]


def dielectric_admittance(branches, frequency):
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    total = 0
    for resistance, capacitance in branches:
        total = total + omega * capacitance / (1 + omega * resistance * capacitance)
    return total


def line_elements(line):
    # Only line.ladder_sections * line.section_delay of the delay stays in the
    # ladder, which carries all of the loss. The internal inductance of the skin
    # branches and the capacitance of the dielectric branches at 8 GHz are taken
    # from the ladder's own L and C, so the ladder matches the line there.
    skin = fit_skin(line)
    dielectric = fit_dielectric(line)
    ladder_delay = line.ladder_sections * line.section_delay
    omega = 2 * math.pi * MATCH_FREQUENCY
    internal = skin_impedance(skin, MATCH_FREQUENCY).imag / omega
    branch = dielectric_admittance(dielectric, MATCH_FREQUENCY).imag / omega
    odd_inductance = line.odd_impedance * ladder_delay - internal
    even_inductance = line.even_impedance * ladder_delay - internal
    odd_capacitance = ladder_delay / line.odd_impedance
    even_capacitance = ladder_delay / line.even_impedance
    ground = even_capacitance - branch
    if odd_inductance <= 0 or ground <= 0:
        raise ValueError("the ladder delay is too short to hold the line's internal inductance or dielectric branches")
    return {
        "skin": skin,
        "dielectric": dielectric,
        "self_inductance": (odd_inductance + even_inductance) / 2,
        "coupling": (even_inductance - odd_inductance) / (even_inductance + odd_inductance),
        "ground_capacitance": ground,
        "mutual_capacitance": (odd_capacitance - even_capacitance) / 2,
        "bulk_delay": delay(line) - ladder_delay,
    }


def number(value):
    return f"{value:.6g}"


def line_netlist(name, line, inputs, outputs, ladder_first=False):
    elements = line_elements(line)
    count = line.ladder_sections
    skin_resistance, skin_inductance, skin_branches = elements["skin"]
    lines = [f"* {name} of {line.length * 1e3:.1f} mm and {delay(line) * 1e12:.1f} ps in "
             f"{count} ladder sections and a lossless line"]

    lines.append("* bulk delay")
    bulk = {}
    # rel=10 keeps the line from setting breakpoints, as in via_netlist
    for side, start, end in zip("pn", inputs, outputs):
        bulk[side] = f"{name}_bulk{side}"
        ends = (bulk[side], end) if ladder_first else (start, bulk[side])
        lines.append(f"t{name}{side} {ends[0]} 0 {ends[1]} 0 z0={number(line.odd_impedance)} "
                     f"td={number(elements['bulk_delay'])} rel=10")

    # pi sections, so the ladder looks like the line from both ends
    lines.append("* lossy ladder")
    nodes = {}
    for side, start, end in zip("pn", inputs, outputs):
        first, last = (start, bulk[side]) if ladder_first else (bulk[side], end)
        nodes[side] = [first] + [f"{name}_{side}{section}" for section in range(1, count)] + [last]
    for section in range(1, count + 1):
        for side in "pn":
            node = f"{name}_{side}{section}r"
            lines.append(f"r{name}{side}{section} {nodes[side][section - 1]} {node} {number(skin_resistance / count)}")
            for index, (resistance, inductance) in enumerate(skin_branches):
                after = f"{name}_{side}{section}s{index}"
                lines.append(f"r{name}{side}{section}s{index} {node} {after} {number(resistance / count)}")
                lines.append(f"l{name}{side}{section}s{index} {node} {after} {number(inductance / count)}")
                node = after
            inductance = elements["self_inductance"] + skin_inductance
            lines.append(f"l{name}{side}{section} {node} {nodes[side][section]} {number(inductance / count)}")
        lines.append(f"k{name}{section} l{name}p{section} l{name}n{section} {number(elements['coupling'])}")
    for position in range(count + 1):
        fraction = 1 / (2 * count) if position in (0, count) else 1 / count
        for side in "pn":
            node = nodes[side][position]
            lines.append(f"c{name}{side}{position} {node} 0 {number(elements['ground_capacitance'] * fraction)}")
            for index, (resistance, capacitance) in enumerate(elements["dielectric"]):
                middle = f"{name}_{side}{position}d{index}"
                lines.append(f"r{name}{side}{position}d{index} {node} {middle} {number(resistance / fraction)}")
                lines.append(f"c{name}{side}{position}d{index} {middle} 0 {number(capacitance * fraction)}")
        lines.append(f"c{name}m{position} {nodes['p'][position]} {nodes['n'][position]} "
                     f"{number(elements['mutual_capacitance'] * fraction)}")
    return lines


def via_netlist(via, inputs, outputs):
    stub_delay = via.stub_length * math.sqrt(via.permittivity) / LIGHT
    lines = [f"* via with a stub of {via.stub_length * 1e3:.2f} mm and {stub_delay * 1e12:.2f} ps"]
    # With its default rel of 1 a lossless line sets a breakpoint one delay after every turn of the
    # wave at either end. Such a breakpoint lands anywhere, and one that fell 2e-22 s after a time
    # point forced a step of that size, after which a run stopped with the timestep too small at
    # an unrelated branch. The step is held to 1 ps anyway, so no line sets breakpoints.
    for side, start, end in zip("pn", inputs, outputs):
        lines.append(f"lvia{side} {start} {end} {number(via.barrel_inductance)}")
        lines.append(f"cvia{side} {end} 0 {number(via.pad_capacitance)}")
        lines.append(f"tstub{side} {end} 0 stub{side} 0 z0={number(via.stub_impedance)} td={number(stub_delay)} "
                     "rel=10")
    return lines


def connector_netlist(connector, inputs, outputs):
    connector_delay = connector.length * math.sqrt(connector.permittivity) / LIGHT
    lines = [f"* connector of {connector.length * 1e3:.1f} mm and {connector.impedance:g} ohm with its two footprints"]
    for side, start, end in zip("pn", inputs, outputs):
        lines.append(f"cconnector{side}in {start} 0 {number(connector.pad_capacitance)}")
        lines.append(f"tconnector{side} {start} 0 {end} 0 z0={number(connector.impedance)} "
                     f"td={number(connector_delay)} rel=10")
        lines.append(f"cconnector{side}out {end} 0 {number(connector.pad_capacitance)}")
    return lines


def subcircuit(name, body):
    lines = [
        "* generated by channel/build_channel.py, do not edit by hand",
        f".subckt {name} inp inn outp outn",
        "",
        *body,
        "",
        f".ends {name}",
        "",
    ]
    return "\n".join(lines)


def channel_netlist(name, stripline=STRIPLINE, package=PACKAGE, via=VIA):
    # Both ladders sit beside the via, so the echo between their residual
    # mismatch and the via's reflection stays short.
    lines = line_netlist("stripline", stripline, ("inp", "inn"), ("ballp", "balln"))
    lines.append("")
    lines += via_netlist(via, ("ballp", "balln"), ("viap", "vian"))
    lines.append("")
    lines += line_netlist("package", package, ("viap", "vian"), ("outp", "outn"), ladder_first=True)
    return subcircuit(name, lines)


def connector_channel_netlist(name="channel_connector"):
    lines = line_netlist("card", CARD, ("inp", "inn"), ("plugp", "plugn"))
    lines.append("")
    lines += connector_netlist(CONNECTOR, ("plugp", "plugn"), ("socketp", "socketn"))
    lines.append("")
    lines += line_netlist("backplane", BACKPLANE, ("socketp", "socketn"), ("ballp", "balln"))
    lines.append("")
    lines += via_netlist(LONG_STUB_VIA, ("ballp", "balln"), ("viap", "vian"))
    lines.append("")
    lines += line_netlist("package", LOW_PACKAGE, ("viap", "vian"), ("outp", "outn"), ladder_first=True)
    return subcircuit(name, lines)


def long_stripline():
    return replace(STRIPLINE, length=STRIPLINE.length * LONG_FACTOR,
                   ladder_sections=math.ceil(STRIPLINE.ladder_sections * LONG_FACTOR))


def write_channels():
    paths = {}
    for name, stripline in (("channel", STRIPLINE), ("channel_long", long_stripline())):
        path = os.path.join(HERE, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(channel_netlist(name, stripline))
        paths[name] = path
    path = os.path.join(HERE, "channel_connector.sp")
    with open(path, "w") as handle:
        handle.write(connector_channel_netlist())
    paths["channel_connector"] = path
    return paths


def run_ngspice(deck, folder):
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "simulation(s) aborted" in log.lower() or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {path}:\n{log[-3000:]}")
    return log


def read_complex(path, count):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 1 + 2 * count:
        raise RuntimeError(f"{path} has {data.shape[1]} columns, expected {1 + 2 * count}")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def sparameters(include, name, points=801, stop=40e9):
    # One channel instance for each driven port, 50 ohm at every port, so one
    # AC run gives the whole single-ended 4-port matrix.
    ports = ("inp", "inn", "outp", "outn")
    deck = [f"{name} s-parameters", f".include {include}"]
    probes = []
    for driven in range(4):
        nodes = [f"x{driven}_{port}" for port in ports]
        deck.append(f"x{driven} {' '.join(nodes)} {name}")
        for index, node in enumerate(nodes):
            if index == driven:
                deck.append(f"vdrive{driven} source{driven} 0 dc 0 ac 1")
                deck.append(f"rport{driven}_{index} source{driven} {node} {SOURCE_RESISTANCE}")
            else:
                deck.append(f"rport{driven}_{index} {node} 0 {SOURCE_RESISTANCE}")
            probes.append(f"v({node})")
    deck += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} 0 {stop}",
        f"wrdata sparameters.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice("\n".join(deck) + "\n", folder)
        frequencies, voltages = read_complex(os.path.join(folder, "sparameters.txt"), 16)
    matrix = np.zeros((len(frequencies), 4, 4), dtype=complex)
    for driven in range(4):
        for index in range(4):
            matrix[:, index, driven] = 2 * voltages[:, 4 * driven + index] - (index == driven)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=matrix, z0=SOURCE_RESISTANCE)
    network.se2gmm(p=2)
    return network


def sdd21(network):
    return network.s[:, 1, 0]


def loss_db(network, frequency):
    index = np.argmin(np.abs(network.f - frequency))
    return -20 * np.log10(np.abs(sdd21(network)[index]))


def pulse_transient(include, name, amplitude=1.0, width=62.5e-12, edge=15e-12, start=100e-12, stop=4e-9, step=1e-12):
    # differential pulse, amplitude open circuit, 50 ohm source and load a side
    half = amplitude / 2
    top = width - edge
    deck = [
        f"{name} pulse",
        f".include {include}",
        f"vplus sourcep 0 pulse(0 {half} {start} {edge} {edge} {top} 1)",
        f"vminus sourcen 0 pulse(0 {-half} {start} {edge} {edge} {top} 1)",
        f"rsourcep sourcep inp {SOURCE_RESISTANCE}",
        f"rsourcen sourcen inn {SOURCE_RESISTANCE}",
        f"xchannel inp inn outp outn {name}",
        f"rloadp outp 0 {SOURCE_RESISTANCE}",
        f"rloadn outn 0 {SOURCE_RESISTANCE}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step} {stop} 0 {step}",
        "wrdata pulse.txt v(outp)-v(outn)",
        ".endc",
        ".end",
    ]
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice("\n".join(deck) + "\n", folder)
        data = np.loadtxt(os.path.join(folder, "pulse.txt"), skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1]


def pulse_from_sparameters(network, amplitude=1.0, width=62.5e-12, edge=15e-12, start=100e-12, oversample=8):
    # Output of the same source and loads through SDD21: the differential
    # source sees 100 ohm, so the voltage transfer is SDD21 / 2.
    frequencies = network.f
    step = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or not np.allclose(np.diff(frequencies), step):
        raise ValueError("the inverse FFT needs a linear grid from DC")
    centre = start + (width + edge) / 2
    spectrum = (amplitude * width * np.sinc(frequencies * width) * np.sinc(frequencies * edge)
                * np.exp(-2j * np.pi * frequencies * centre))
    response = spectrum * sdd21(network) / 2
    count = oversample * 2 * (len(frequencies) - 1)
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:len(frequencies)] = response
    sample = 1 / (count * step)
    waveform = np.fft.irfft(padded, n=count) / sample
    return np.arange(count) * sample, waveform


def plot(networks, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for label, network in networks.items():
        keep = network.f <= 20e9
        axes.plot(network.f[keep] / 1e9, 20 * np.log10(np.abs(sdd21(network)[keep])), label=label)
    axes.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(0, 20)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="build the channel subcircuits from line, via and package parameters")
    parser.add_argument("--check", action="store_true", help="simulate both channels and print their loss at 8 GHz")
    parser.add_argument("--plot", action="store_true", help="also write doc/channel_loss.png")
    arguments = parser.parse_args()

    paths = write_channels()
    if not (arguments.check or arguments.plot):
        return
    networks = {}
    for name, path in paths.items():
        networks[name] = sparameters(path, name)
        print(f"{name}: SDD21 at 8 GHz {-loss_db(networks[name], 8e9):.2f} dB", file=sys.stderr)
    if arguments.plot:
        plot(networks, os.path.join(ROOT, "doc", "channel_loss.png"))


if __name__ == "__main__":
    main()
