import ast
import operator
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from measure import clock_spacing as measures  # noqa: E402
from measure.waveform import MeasureError, read_table, report  # noqa: E402
from bench_setup import BenchError, osdi_model, setting  # noqa: E402

SEEDS = range(1, 31)

# threshold sigma of a 1-fin device, divided by the square root of the fins, so that
# a pair of 2-fin devices differs by 10 mV sigma
SIGMA_ONE_FIN = 0.010

# The step of the largest carry, where every binary cell changes sides, with each code held
# for 2.5 clock cycles after the clock path has settled at the first. The spacing is taken
# at code 8, where the interpolated swing is smallest.
CODES = (7, 8)
SPACING_CODE = 8
SETTLE = 500e-12
DWELL = 312.5e-12
CODE_EDGE = 15e-12
STOP = SETTLE + DWELL * (len(CODES) - 1)

# the clock path under mismatch, and the cells that only load it
MISMATCHED = ("clk_rx", "pi", "clk_cmos")
CELLS = ("bias", "clk_rx", "pi", "clk_cmos", "slicer", "slicer_ref")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    # every .subckt, nested ones included, by name: ports, parameter defaults and body
    definitions = {}
    stack = []
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            # parameters may follow a params: keyword or stand straight after the ports
            text = re.sub(r"\s*=\s*", "=", line.replace("params:", " "))
            names = [field for field in text.split()[1:] if "=" not in field]
            defaults = dict(re.findall(r"(\w+)=(\{[^}]*\}|\S+)", text))
            stack.append({"name": names[0].lower(), "ports": names[1:], "defaults": defaults, "body": []})
        elif keyword == ".ends":
            if not stack:
                raise BenchError("an .ends has no .subckt")
            definition = stack.pop()
            if definition["name"] in definitions:
                raise BenchError(f"subcircuit {definition['name']} is defined twice")
            definitions[definition["name"]] = definition
        elif stack:
            stack[-1]["body"].append(line)
    if stack:
        raise BenchError(f"subcircuit {stack[-1]['name']} has no .ends")
    return definitions


def evaluate(text):
    # a number with a spice suffix, or a braced expression of numbers
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    expression = re.sub(r"(\d\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpfa])\b",
                        lambda match: f"({match.group(1)}*{SUFFIXES[match.group(2)]!r})", text.lower())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise BenchError(f"cannot evaluate {text}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise BenchError(f"cannot evaluate {text}")

    return walk(tree)


def substitute(text, values):
    # local parameters into a braced expression; global ones stay for ngspice
    def local(match):
        inner = match.group(1)
        for name, value in values.items():
            inner = re.sub(rf"\b{name}\b", f"({value!r})", inner)
        return "{" + inner + "}"

    return re.sub(r"\{([^}]*)\}", local, text)


def flatten(definitions, name, path, nodes, values, generator, sink):
    # devices of one instance with hierarchical names, each n device with its own delvtrand
    definition = definitions[name]
    for line in definition["body"]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        letter = fields[0][0].lower()
        if fields[0].startswith("."):
            raise BenchError(f"{name}: cannot flatten the control line {fields[0]}")
        device = f"{letter}{path}_{fields[0][1:]}"
        if letter == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            child = positional[-1].lower()
            if child not in definitions:
                raise BenchError(f"{name}: subcircuit {child} is not in the netlist")
            given = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", substitute(line, values)))
            child_values = {key: evaluate(substitute(text, values)) for key, text in definitions[child]["defaults"].items()}
            child_values.update({key: evaluate(text) for key, text in given.items()})
            connections = [nodes.get(node, f"{path}_{node}") for node in positional[:-1]]
            if len(connections) != len(definitions[child]["ports"]):
                raise BenchError(f"{name}: instance {fields[0]} has {len(connections)} nodes for {child}")
            child_nodes = dict(zip(definitions[child]["ports"], connections))
            flatten(definitions, child, f"{path}_{fields[0][1:]}", child_nodes, child_values, generator, sink)
            continue
        if letter not in "nrc":
            raise BenchError(f"{name}: cannot flatten the element {fields[0]}")
        count = 5 if letter == "n" else 3
        connections = [node if node == "0" else nodes.get(node, f"{path}_{node}") for node in fields[1:count]]
        rest = substitute(" ".join(fields[count:]), values)
        if letter == "n":
            fins = re.search(r"nfin\s*=\s*(\{[^}]*\}|\S+)", rest, re.IGNORECASE)
            if not fins:
                raise BenchError(f"{name}: cannot read the fin count of {fields[0]}")
            sigma = SIGMA_ONE_FIN / np.sqrt(evaluate(fins.group(1)))
            rest += f" delvtrand={generator.normal(0.0, sigma):.6e}"
        sink.append(" ".join([device, *connections, rest]))


def instance(definitions, cell, path, connections, generator):
    definition = definitions[cell]
    if len(connections) != len(definition["ports"]):
        raise BenchError(f"{cell} has {len(definition['ports'])} ports, not {len(connections)}")
    values = {key: evaluate(text) for key, text in definition["defaults"].items()}
    lines = []
    flatten(definitions, cell, path, dict(zip(definition["ports"], connections)), values, generator, lines)
    if not any(line.startswith("n") for line in lines):
        raise BenchError(f"{cell} has no transistor to mismatch")
    return lines


def code_sources(vdd):
    lines = []
    for bit in range(6):
        levels = [code >> bit & 1 for code in CODES]
        points = [f"0 {levels[0] * vdd:g}"]
        for index in range(1, len(CODES)):
            start = SETTLE + (index - 1) * DWELL
            points += [f"{start:.6g} {levels[index - 1] * vdd:g}", f"{start + CODE_EDGE:.6g} {levels[index] * vdd:g}"]
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return lines


def deck(seed, header, netlist, definitions, vdd, records):
    generator = np.random.default_rng(seed)
    data_path = []
    data_path += instance(definitions, "clk_rx", "xclk_rx",
                          ["ckip", "ckin", "ckqp", "ckqn", "ip", "in", "qp", "qn", "nbias", "vdd", "0"], generator)
    data_path += instance(definitions, "pi", "xpi_data",
                          ["ip", "in", "qp", "qn", "code5", "code4", "code3", "code2", "code1", "code0",
                           "datap", "datan", "nbias", "vdd", "0"], generator)
    data_path += instance(definitions, "clk_cmos", "xcmos_data", ["datap", "datan", "clk0", "clk180", "vdd", "0"],
                          generator)
    lines = [
        f"clock path spacing, seed {seed}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/clock_source.inc",
        f".include {ROOT}/benches/lane_clock.inc",
        ".param cwire={0.15f*wire}",
        "",
        "vsupply vdd 0 {vdd}",
        "ireference vdd iref 20u",
        "xbias iref nbias vdd 0 bias",
        "xsource ckip ckin ckqp ckqn vdd clock_source delay=0",
        "",
        "* clk_rx, the data interpolator and clk_cmos, flattened so that every device has its own offset",
        *data_path,
        "",
        "* the monitor interpolator loads clk_rx as in the lane",
        "xpi_monitor ip in qp qn 0 vdd 0 vdd 0 vdd monitorp monitorn nbias vdd 0 pi",
        "xcmos_monitor monitorp monitorn clkm clkmb vdd 0 clk_cmos",
        "xmonitor common common common common clkm ms msb vdd 0 slicer_ref refratio=2.5",
        "",
        "* the slicers and demux clock inputs of the lane on clk0 and clk180",
        "vcommon common 0 {vdd-0.2}",
        "xload0 common common common clk0 vdd 0 clock_load",
        "xload180 common common common clk180 vdd 0 clock_load",
        "",
        "* Every slicer sees equal inputs, and one of the clocks is high at the operating point, which",
        "* does not converge at ff with the strongarms and held bits halfway, so each is given a side.",
        "* The interpolator starts with clk0 low, and clk_cmos is given that side too, because seeds",
        "* whose offsets leave its comparators near balance at the operating point failed there at ff.",
        ".nodeset " + " ".join(f"v({load}.{cell}.outp)=0 v({load}.{cell}.outn)={{vdd}} v({load}.{bit})=0 "
                               f"v({load}.{bit}b)={{vdd}}"
                               for load in ("xload0", "xload180") for cell, bit in (("xdata", "data"), ("xerror", "error"))),
        "+ v(xmonitor.outp)=0 v(xmonitor.outn)={vdd} v(ms)=0 v(msb)={vdd}",
        "+ v(clk0)=0 v(clk180)={vdd} v(xcmos_data_inverta)={vdd} v(xcmos_data_invertb)=0",
        "",
        *code_sources(vdd),
        "",
        *[f"cw{net} {net} 0 {{cwire}}" for net in ("iref", "nbias", "ckip", "ckin", "ckqp", "ckqn", "ip", "in", "qp",
                                                   "qn", "datap", "datan", "monitorp", "monitorn", "clk0", "clk180",
                                                   "clkm", "clkmb", "ms", "msb")],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ckip) v(ckin) v(clk0) v(clk180)",
        f"tran 1p {STOP:.6g} 0 1p",
        f"wrdata {records} v(ckip) v(ckin) v(clk0) v(clk180)",
        "echo clock_spacing_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def windows():
    # a clk0 edge late in each code's dwell whose clk180 edge also comes a quarter period
    # before the code moves on or the run ends
    ends = [SETTLE + index * DWELL for index in range(len(CODES))]
    return [(code, end - 1.75 * measures.PERIOD, end - 0.75 * measures.PERIOD) for code, end in zip(CODES, ends)]


def simulate(folder, seed, text, vdd):
    name = f"clock_spacing_seed{seed}"
    path = os.path.join(folder, name + ".sp")
    records = os.path.join(folder, name + ".txt")
    log = os.path.join(folder, name + ".log")
    for stale in (records, log):
        if os.path.exists(stale):
            os.remove(stale)
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, errors="replace") as handle:
        text = handle.read()
    errors = re.findall(r"(?im)^\s*(?:error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$", text)
    if result.returncode != 0 or errors or "clock_spacing_done" not in text:
        detail = errors[0].strip() if errors else f"exit code {result.returncode}, no end marker"
        raise BenchError(f"seed {seed}: ngspice failed ({detail}); see {log}")
    table = read_table(records, ["time"] + measures.COLUMNS)
    if table["time"][-1] < STOP * 0.999:
        raise BenchError(f"seed {seed}: the run ends at {table['time'][-1] * 1e12:.1f} ps of {STOP * 1e12:.1f} ps")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    spacings, steps = measures.analyse_seed(table, windows(), vdd)
    return spacings, steps, cpu


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"osdi {osdi_model()}\nset num_threads=1\nset norefvalue\n")

    with open(netlist) as handle:
        definitions = read_subcircuits(handle.read())
    missing = [cell for cell in CELLS if cell not in definitions]
    if missing:
        raise BenchError(f"{netlist} holds no .subckt {', '.join(missing)}")

    # A seed whose clock loses an edge has no spacing. The others are still run and summed up
    # for the log, and the bench then fails.
    errors = []
    steps = []
    lost = []
    total = 0.0
    for seed in SEEDS:
        try:
            spacings, seed_steps, cpu = simulate(folder, seed, deck(seed, header, netlist, definitions, vdd,
                                                                    f"clock_spacing_seed{seed}.txt"), vdd)
        except MeasureError as error:
            print(f"seed {seed}: {error}", file=sys.stderr)
            lost.append(seed)
            continue
        total += cpu
        errors.append(spacings[SPACING_CODE])
        steps += seed_steps
        listed = ", ".join(f"code {code} {error * 1e12:+.2f} ps" for code, error in spacings.items())
        print(f"seed {seed}: spacing error {listed}; steps {', '.join(f'{step:.2f}' for step in seed_steps)} deg; "
              f"{cpu:.0f} CPU s", file=sys.stderr)

    figures = measures.summarise(errors, steps)
    figures["cpu_s"] = total
    if lost:
        listed = ", ".join(f"{name} = {value:.6g}" for name, value in figures.items())
        raise BenchError(f"the clock lost edges at seeds {', '.join(map(str, lost))}; the other seeds gave {listed}")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
