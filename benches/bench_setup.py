import os
import re
import subprocess
import sys

from measure.waveform import read_table

ROOT = os.getcwd()

# codes held in every run
BOOST_CODE = 4
MLEV_CODE = 16
MONITOR_LEAD = 4

# DAC ranges and the monitor slicer's reference pair as rx_slice sets them
DLEV_LOW, DLEV_HIGH = 0.0, 0.150
MLEV_LOW, MLEV_HIGH = -0.080, 0.080
MONITOR_REFRATIO = 2.5

# source impedance of the stepped code inputs
CODE_SOURCE_RESISTANCE = "1k"

# junctions of a 2-fin code driver, by the rule of the cells (918e-18 m2 and 122 nm a fin)
DRIVER_JUNCTIONS = "asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}"


# longest bulk delay of the nominal channel's runs, and the supply's ramp
LONGEST_DELAY = 3.0e-9
SUPPLY_RAMP = 100e-12


class BenchError(Exception):
    pass


def take_priority(bench):
    # CI lowers the priority of the whole sign-off, and only a privileged process may raise its own
    try:
        os.setpriority(os.PRIO_PROCESS, 0, 0)
    except PermissionError:
        print(f"note: the {bench} runs at the priority it was given ({os.getpriority(os.PRIO_PROCESS, 0)})",
              file=sys.stderr)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def signoff_inputs():
    # the corner's deck header, netlist, run folder and supply that signoff hands a command bench
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    return header, netlist, setting("SIGNOFF_DIR"), float(setting("SIGNOFF_VDD"))


def osdi_model():
    path = os.path.join(setting("PDK_ROOT"), "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(path):
        raise BenchError(f"the kit's BSIM-CMG model {path} does not exist")
    return path


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width - 1, -1, -1))


def code_sources(name, width, code):
    # Each bit comes from a 2-fin inverter on the bench supply, as from a register's output. An
    # ideal source on the gates, or one behind 1 kohm, stopped runs at one corner or another with
    # the timestep too small at its branch.
    lines = []
    for index in range(width):
        gate = "0" if code >> index & 1 else "bench"
        lines.append(f"n{name}{index}up {name}{index} {gate} bench bench pmos_lvt l=21n nfin=2 {DRIVER_JUNCTIONS}")
        lines.append(f"n{name}{index}down {name}{index} {gate} 0 0 nmos_lvt l=21n nfin=2 {DRIVER_JUNCTIONS}")
        lines.append(f"cw{name}{index} {name}{index} 0 {{cwire}}")
    return lines


def clock_drivers(source, net):
    # two inverters on the bench supply, 4 and 8 fins, as a clock buffer would drive the slicers
    lines = []
    for stage, (gate, output, fins) in enumerate(((source, f"{net}middle", 4), (f"{net}middle", net, 8))):
        junctions = f"asej={{{fins}*918e-18}} adej={{{fins}*918e-18}} psej={{{fins}*122e-9}} pdej={{{fins}*122e-9}}"
        lines.append(f"n{net}driver{stage}up {output} {gate} bench bench pmos_lvt l=21n nfin={fins} {junctions}")
        lines.append(f"n{net}driver{stage}down {output} {gate} 0 0 nmos_lvt l=21n nfin={fins} {junctions}")
        lines.append(f"cw{net}driver{stage} {output} 0 {{cwire}}")
    return lines


def stepped_code_sources(name, width, codes, starts):
    # every bit moves with a 15 ps edge at each start, all bits together, behind 1 kohm
    lines = []
    for index in range(width):
        levels = [code >> index & 1 for code in codes]
        points = [f"0 {'{vdd}' if levels[0] else '0'}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            points.append(f"{start:.6g} {'{vdd}' if before else '0'}")
            points.append(f"{start + 15e-12:.6g} {'{vdd}' if after else '0'}")
        lines.append(f"v{name}{index} {name}{index}source 0 pwl({' '.join(points)})")
        lines.append(f"r{name}{index} {name}{index}source {name}{index} {CODE_SOURCE_RESISTANCE}")
        lines.append(f"cw{name}{index} {name}{index} 0 {{cwire}}")
    return lines


def stepped_clock_path(codes, monitor, starts):
    # the lane's clock source, clk_rx and both interpolators with their clk_cmos
    return [
        "xclock ckip ckin ckqp ckqn bench clock_source delay=0",
        "xclk_rx ckip ckin ckqp ckqn clkip clkin clkqp clkqn nbias vdd 0 clk_rx",
        f"xpi_data clkip clkin clkqp clkqn {bus('pi_code', 6)} pidatap pidatan nbias vdd 0 pi",
        "xcmos_data pidatap pidatan clk0 clk180 vdd 0 clk_cmos",
        f"xpi_monitor clkip clkin clkqp clkqn {bus('mon_code', 6)} pimonp pimonn nbias vdd 0 pi",
        "xcmos_monitor pimonp pimonn clkm clkmb vdd 0 clk_cmos",
        "",
        "* codes stepped together, each held two and a half clock cycles after the first settles",
        *stepped_code_sources("pi_code", 6, codes, starts),
        *stepped_code_sources("mon_code", 6, monitor, starts),
    ]


def deck_head(title, header, netlist):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        ".param cwire={0.15f*wire}",
    ]


def transient_control(vectors, stop, table, done):
    # One transient, its vectors written to table, and the line that marks a whole run. Times are
    # written with 16 digits, since with the default nine a run at ff printed steps below 1 fs at
    # 17.7 ns as equal times.
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=16",
        f"save {vectors}",
        f"tran 1p {stop:.4g} 0 1p",
        f"wrdata {table} {vectors}",
        f"echo {done}",
        ".endc",
    ]


def wire_loads(nets):
    # the wire loads that rx_slice puts on the same nets
    return [f"cw{net} {net} 0 {{cwire}}" for net in nets]


def ramped_supply():
    # The slice's supply ramps up from 0 V. With a full supply in the operating point, clk_cmos
    # self-biases every sampling clock at mid-rail, and the half-open slicers and demux latches
    # leave the operating point without a solution.
    return [f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})"]


def bias_start(node, level):
    # The bias filter (2 kohm and 2 pF) delays the clocks' start by some 6 ns after the supply
    # ramp, so its capacitor starts at its operating level.
    return [f".ic v({node})={level:.6g}"]


def dac_level(code, low, high, vdd):
    # a ref_dac's outputs at a code, from its ladders and dividers, which divide vdd
    scale = vdd / 0.7
    step = (high - low) / 62
    return scale * (0.5 + low / 2 + code * step), vdd - scale * (0.2 + low / 2 + code * step)


def dac_start(instance, code, low, high, vdd):
    # A DAC output holds 100 fF behind 4 kohm and would settle from 0 V within the first 3 ns. Both
    # outputs start at their levels, so none of that settling reaches the fit's own start-up.
    positive, negative = dac_level(code, low, high, vdd)
    return [f".ic v({instance}p)={positive:.6g} v({instance}n)={negative:.6g}"]


def reference_sources():
    # a reference input loads neither the CTLE nor the clocks
    return [
        f"vdlevp dlevp 0 {{vdd - 0.2 + {DLEV_HIGH / 4:g}}}",
        f"vdlevn dlevn 0 {{vdd - 0.2 - {DLEV_HIGH / 4:g}}}",
        "vmlevp mlevp 0 {vdd - 0.2}",
        "vmlevn mlevn 0 {vdd - 0.2}",
    ]


def reference_dacs(dlev_code=20, mlev_code=MLEV_CODE):
    # The eye runs with junction areas stopped with the timestep too small at the reference
    # sources' branches when ideal sources drove the reference gates, so the DACs drive them
    # as in the lane.
    return [
        *code_sources("dlev", 5, dlev_code),
        *code_sources("mlev", 5, mlev_code),
        f"xdlevdac {bus('dlev', 5)} dlevp dlevn vdd 0 ref_dac low={DLEV_LOW:g} high={DLEV_HIGH:g}",
        f"xmlevdac {bus('mlev', 5)} mlevp mlevn vdd 0 ref_dac low={MLEV_LOW:g} high={MLEV_HIGH:g}",
    ]


def slicer_loads(clocks=("clk0", "clk180", "clkm"), references=None):
    # the five slicers as the lane hangs them on the CTLE output and the clocks
    even, odd, monitor = clocks
    return [
        f"xdata_even eqp eqn {even} de deb vdd 0 slicer",
        f"xdata_odd eqp eqn {odd} do dob vdd 0 slicer",
        f"xerror_even eqp eqn dlevp dlevn {even} ee eeb vdd 0 slicer_ref",
        f"xerror_odd eqp eqn dlevp dlevn {odd} eo eob vdd 0 slicer_ref",
        f"xmonitor eqp eqn mlevp mlevn {monitor} ms msb vdd 0 slicer_ref refratio={MONITOR_REFRATIO:g}",
        *(references if references is not None else reference_sources()),
        *[f"cload{net} {net} 0 {{0.5f*cscale}}" for net in ("de", "deb", "do", "dob", "ee", "eeb", "eo", "eob",
                                                             "ms", "msb")],
        "* Without a held bit in the operating point the set-reset latches start halfway and flip",
        "* some 0.4 ns into the run at the slow corner, where the step then collapses.",
        ".nodeset v(de)=0 v(deb)={vdd} v(do)=0 v(dob)={vdd} v(ee)=0 v(eeb)={vdd} v(eo)=0 v(eob)={vdd} "
        "v(ms)=0 v(msb)={vdd}",
    ]


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write("set norefvalue\n")
        handle.write(f"osdi {osdi_model()}\n")
        handle.write(f"setcs sourcepath = ( $sourcepath {ROOT} )\n")


# Runs stopped with the timestep too small within the slicers' first decisions, at one corner
# or another as the code inputs or the offsets changed, and the same decks ran through with these
# tolerances. They cost more Newton iterations, so they are taken only for such a repeat.
TIGHT_TOLERANCES = ".options reltol=1e-4 vntol=1e-7"


class StepFailure(BenchError):
    pass


def run_once(folder, name, lines, marker):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    # This process's own usage, since runs side by side in threads share RUSAGE_CHILDREN.
    with open(log, "w") as handle:
        done = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(done.pid, 0)
        done.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = open(log, errors="replace").read()
    failures = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|simulation\(s\) aborted|"
                          r"no such vector|unable to open).*$", text)
    if done.returncode != 0 or failures or marker not in text:
        reason = failures[0].strip() if failures else f"exit code {done.returncode}, no '{marker}' in the log"
        kind = StepFailure if re.search(r"(?i)timestep too small", text) else BenchError
        raise kind(f"ngspice run {name} failed: {reason}; see {log}")
    print(f"ngspice run {name}: {cpu:.0f} CPU seconds", file=sys.stderr)
    return cpu


def run_ngspice(folder, name, lines, marker):
    # one repeat with tighter tolerances after a stopped step, keeping the first log
    try:
        return run_once(folder, name, lines, marker)
    except StepFailure as failure:
        first = os.path.join(folder, f"{name}_first.log")
        os.replace(os.path.join(folder, f"{name}.log"), first)
        print(f"{str(failure).split('; see ')[0]}; log kept as {first}; repeated with {TIGHT_TOLERANCES}",
              file=sys.stderr)
        return run_once(folder, name, lines + [TIGHT_TOLERANCES], marker)


def read_run(folder, name, columns, stop):
    table = read_table(os.path.join(folder, f"{name}.txt"), ["time"] + columns)
    if table["time"][-1] < stop - 1e-12:
        raise BenchError(f"{name}.txt ends at {table['time'][-1] * 1e9:.3f} ns, before the run's end at {stop * 1e9:.3f} ns")
    return table


def operating_level(folder, name, lines, node):
    # one node's level at an operating point of the deck, between 0.1 and 0.7 V
    lines = lines + [".control", "op", f"print v({node})", f"echo {name}_run_done", ".endc"]
    run_ngspice(folder, name, lines, f"{name}_run_done")
    log = os.path.join(folder, f"{name}.log")
    found = re.search(rf"(?m)^v\({node}\) = (\S+)\s*$", open(log).read())
    if not found:
        raise BenchError(f"the {name} run printed no level for {node}; see {log}")
    level = float(found.group(1))
    if not 0.1 < level < 0.7:
        raise BenchError(f"the {name} run gave {node} at {level:.4g} V, outside 0.1 to 0.7 V; see {log}")
    return level


def bias_level(folder, header, netlist):
    # operating level of the tail bias, an operating point of the bias block alone
    lines = deck_head("* tail bias operating point", header, netlist) + [
        "vsupply vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xbias iref nbias vdd 0 bias",
        "cwnbias nbias 0 {cwire}",
        "",
    ]
    return operating_level(folder, "bias", lines, "nbias")


def clock_gate_cells(netlist, cells=("slicer", "slicer_ref")):
    # Each slicer's devices gated by its clock, with drain and source on their bulk rail, so that a
    # run of the clock path carries the slicers' clock charge without a slicer deciding.
    text = open(netlist).read()
    lines = []
    for cell in cells:
        found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not found:
            raise BenchError(f"{netlist} holds no .subckt {cell}")
        body = found.group(0).replace("\n+", " ").splitlines()
        fields = body[0].split()
        ports = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
        parameters = [field for field in fields[2:] if "=" in field]
        if "clk" not in ports or len(ports) < 3:
            raise BenchError(f"the {cell} cell of {netlist} has no clk port, or no supply ports after it")
        power, ground = ports[-2], ports[-1]
        gates = []
        for line in body[1:-1]:
            device = line.split()
            if device and device[0][0] in "nN" and len(device) > 5 and device[2] == "clk":
                gates.append(" ".join([device[0], device[4], "clk", device[4], *device[4:]]))
        if not gates:
            raise BenchError(f"no device of the {cell} cell in {netlist} takes clk at its gate")
        lines += [f".subckt {cell}_clock_gates clk {power} {ground}" + (" params: " + " ".join(parameters) if parameters else ""),
                  *gates, f".ends {cell}_clock_gates", ""]
    return lines
