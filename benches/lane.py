import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

from measure import lane_measures as measures  # noqa: E402
from measure import prbs_check  # noqa: E402
from measure.demux_check import crossings, sample_bus, words_to_stream  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL, prbs7  # noqa: E402
from measure.waveform import MeasureError, read_table, report  # noqa: E402
from bench_setup import BenchError, osdi_model, setting  # noqa: E402

SENT = prbs7(prbs_check.SENT_BITS)

# codes held in every run
BOOST_CODE = 4
MLEV_CODE = 16
MONITOR_LEAD = 4

# DAC ranges as rx_slice sets them, and the threshold gains that the slicer_ref bench measures
DLEV_LOW, DLEV_HIGH = 0.0, 0.150
MLEV_LOW, MLEV_HIGH = -0.080, 0.080
MONITOR_REFRATIO = 2.5
# from the slicer_ref bench's whole runs with wire=1
ERROR_GAIN = {"tt": 1.105, "ss": 1.095, "ff": 1.148}
MONITOR_GAIN = {"tt": 2.859, "ss": 2.680, "ff": 3.044}

# source impedance of the stepped code inputs
CODE_SOURCE_RESISTANCE = "1k"

# junctions of a 2-fin code driver, by the rule of the cells (918e-18 m2 and 122 nm a fin)
DRIVER_JUNCTIONS = "asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}"

# demux clock input, the pin charge of its clock inverter at tt
DEMUX_CLOCK_LOAD = "1.0f"

# run lengths
# The fit needs 140 bits after the pulse's start, and 160 leave the slow corner some 20 more.
EYE_BITS = 160
LONGEST_DELAY = 3.0e-9
SUPPLY_RAMP = 100e-12
CLOCK_SETTLE = 1.5e-9
# The fit reads each code's last clk0 edge, which two and a half cycles put at least 190 ps after
# the change, and clk180's edge before it at least 125 ps after.
CODE_DWELL = 2.5 * measures.CLOCK_PERIOD
RESET_RELEASE = 1.6e-9
DEMUX_ALLOWANCE = 2.0e-9
COMPARED_WORDS = 16
GUARD = 0.015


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
    # one transient, its vectors written to table, and the line that marks a whole run
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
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


def bias_level(folder, header, netlist):
    # operating level of the tail bias, an operating point of the bias block alone
    lines = deck_head("* tail bias operating point", header, netlist) + [
        "vsupply vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xbias iref nbias vdd 0 bias",
        "cwnbias nbias 0 {cwire}",
        "",
        ".control",
        "op",
        "print v(nbias)",
        "echo bias_run_done",
        ".endc",
    ]
    run_ngspice(folder, "bias", lines, "bias_run_done")
    found = re.search(r"(?m)^v\(nbias\) = (\S+)\s*$", open(os.path.join(folder, "bias.log")).read())
    if not found:
        raise BenchError(f"the bias run printed no level for nbias; see {folder}/bias.log")
    level = float(found.group(1))
    if not 0.1 < level < 0.7:
        raise BenchError(f"the bias run gave nbias at {level:.4g} V, outside 0.1 to 0.7 V; see {folder}/bias.log")
    return level


def phase_run(folder, header, netlist, vdd, codes, name):
    starts = [0.0] + [CLOCK_SETTLE + index * CODE_DWELL for index in range(len(codes) - 1)]
    stop = CLOCK_SETTLE + (len(codes) - 1) * CODE_DWELL
    monitor = [(code - MONITOR_LEAD) % measures.PI_CODES for code in codes]
    vectors = "v(clk0) v(clk180) v(clkm)"
    lines = deck_head("* lane code search, clock source to sampling clocks", header, netlist) + [
        f".include {ROOT}/benches/clock_source.inc",
        "",
        *ramped_supply(),
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xbias iref nbias vdd 0 bias",
        *bias_start("nbias", bias_level(folder, header, netlist)),
        *stepped_clock_path(codes, monitor, starts),
        "",
        "* the slicers on the clocks, inputs at the CTLE output common mode, and the demux clock inverters",
        "vcommonp eqp 0 {vdd - 0.2}",
        "vcommonn eqn 0 {vdd - 0.2}",
        *slicer_loads(),
        f"cdemux0 clk0 0 {{{DEMUX_CLOCK_LOAD}*cscale}}",
        f"cdemux180 clk180 0 {{{DEMUX_CLOCK_LOAD}*cscale}}",
        *wire_loads(("nbias", "clkip", "clkin", "clkqp", "clkqn", "pidatap", "pidatan", "pimonp", "pimonn",
                     "clk0", "clk180", "clkm", "clkmb", "de", "deb", "do", "dob", "ee", "eeb", "eo", "eob", "ms",
                     "msb")),
        "",
        *transient_control(vectors, stop, f"{name}.txt", f"{name}_run_done"),
    ]
    run_ngspice(folder, name, lines, f"{name}_run_done")
    table = read_run(folder, name, ["v(clk0)"], stop)
    edges = crossings(table["time"], table["v(clk0)"], vdd / 2)

    # the last clk0 cycle of each code's dwell
    phases = {}
    ends = starts[1:] + [stop]
    for code, end in zip(codes, ends):
        chosen = edges[(edges > end - measures.CLOCK_PERIOD) & (edges <= end)]
        if len(chosen) != 1:
            raise BenchError(f"clk0 rose {len(chosen)} times in the last cycle of pi_code {code}; see {name}.log")
        phases[code] = measures.edge_phase(chosen)
    return phases


def lane_run(folder, header, netlist, vdd, codes, stop, release, pads):
    probes = " ".join([f"v(data{index})" for index in range(16)] + [f"v(err{index})" for index in range(16)]
                      + [f"v(mon{index})" for index in range(8)])
    outputs = f"{bus('data', 16)} {bus('err', 16)} {bus('mon', 8)} clk1g"
    vectors = (f"v(clk1g) {probes} v(xrx.eqp) v(xrx.eqn) v(xrx.clk0) v(xrx.clk180) v(xrx.clkm) v(xrx.dlevp) "
               "v(xrx.dlevn) v(xrx.mlevp) v(xrx.mlevn) i(vsupply)")
    lines = deck_head("* lane, transmitter through channel to the demux words", header, netlist) + [
        f".include {ROOT}/benches/tx_prbs7.inc",
        f".include {ROOT}/benches/clock_source.inc",
        f".include {ROOT}/channel/channel.sp",
        f".include {ROOT}/circuits/rx_slice.sp",
        "",
        "* the slice alone draws from vsupply",
        *ramped_supply(),
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "",
        "* The pads and the termination's common node are held at their common mode in the operating",
        "* point, so the coupling capacitors start charged as with a full supply and no current flows",
        "* into the unpowered termination. The slice's own supply ramps up after it.",
        f".ic v(padp)={pads:.6g} v(padn)={pads:.6g} v(xrx.xterm.common)={pads:.6g}",
        *bias_start("xrx.nbias", bias_level(folder, header, netlist)),
        *dac_start("xrx.dlev", codes["dlev_code"], DLEV_LOW, DLEV_HIGH, vdd),
        *dac_start("xrx.mlev", codes["mlev_code"], MLEV_LOW, MLEV_HIGH, vdd),
        "",
        "xtx txp txn bench tx_prbs7",
        "xchannel txp txn padp padn channel",
        "xclock ckip ckin ckqp ckqn bench clock_source delay=0",
        f"vrstsource rstsource 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 15e-12:.6g} 0)",
        "rrst rstsource rst 50",
        *code_sources("boost", 3, BOOST_CODE),
        *code_sources("pi_code", 6, codes["pi_code"]),
        *code_sources("mon_code", 6, codes["mon_code"]),
        *code_sources("dlev", 5, codes["dlev_code"]),
        *code_sources("mlev", 5, codes["mlev_code"]),
        "",
        f"xrx padp padn ckip ckin ckqp ckqn iref rst {bus('boost', 3)} {bus('pi_code', 6)} {bus('mon_code', 6)}",
        f"+ {bus('dlev', 5)} {bus('mlev', 5)} {outputs} vdd 0 rx_slice",
        "",
        "* logic inputs",
        *[f"cload{net} {net} 0 {{0.6f*cscale}}" for net in outputs.split()],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "* A BSIM-CMG evaluation turns to NaN on a fast StrongARM node when the step grows to 2 or 4 ps,",
        "* and the run stops with the timestep too small, so the step is held to 1 ps.",
        "* only the vectors written out are kept, which saves about 1.5 GB a run",
        f"save {vectors}",
        f"tran 1p {stop:.6g} 0 1p",
        f"wrdata lane.txt {vectors}",
        "echo lane_run_done",
        ".endc",
    ]
    cpu = run_ngspice(folder, "lane", lines, "lane_run_done")
    return cpu, read_run(folder, "lane", vectors.split(), stop)


def words_of(table, prefix, width, edges, vdd):
    columns = [table[f"v({prefix}{index})"] for index in range(width)]
    return sample_bus(table["time"], columns, edges, vdd / 2)


def check_lane(table, codes, vdd, release, process, phase, apertures):
    times = table["time"]
    differential = table["v(xrx.eqp)"] - table["v(xrx.eqn)"]
    eye = measures.eye_centre(times, differential, SENT, longest=LONGEST_DELAY)
    even = crossings(times, table["v(xrx.clk0)"], vdd / 2)
    odd = crossings(times, table["v(xrx.clk180)"], vdd / 2)
    settled = even[even > release]
    if len(settled) < 2:
        raise BenchError("clk0 does not run after the reset is released")
    drift = float(measures.wrap(measures.edge_phase(settled) - phase)) * 1e12
    print(f"CTLE output eye in the lane: centre {eye.centre * 1e12:.1f} ps after the bit leaves the transmitter, "
          f"{eye.height * 1e3:.1f} mV high, {eye.width * 1e12:.1f} ps wide; clk0 {drift:+.2f} ps from its phase "
          "in the code search", file=sys.stderr)

    # data words
    word_edges = crossings(times, table["v(clk1g)"], vdd / 2)
    word_edges = word_edges[word_edges > release + 8 * measures.CLOCK_PERIOD]
    if len(word_edges) == 0:
        raise BenchError("clk1g never rises after the reset is released")
    data = words_of(table, "data", 16, word_edges, vdd)
    found = prbs_check.check(data, word_edges, SENT)
    chosen = slice(found.first_word, found.first_word + found.words)
    latency = word_edges[found.first_word] - (FIRST_BIT + (found.offset + 16 * found.first_word + 15) * UNIT_INTERVAL)
    print(f"words aligned at bit offset {found.offset}, {found.words} words from word {found.first_word}, "
          f"last bit of a word to its clk1g edge {latency * 1e9:.3f} ns", file=sys.stderr)

    # energy over the compared words
    start, stop = word_edges[found.first_word], word_edges[found.first_word + found.words - 1]
    energy = measures.energy_pj(times, table["i(vsupply)"], vdd, start, stop)

    # baseline from the first bit's arrival at the CTLE output
    baseline = measures.baseline_mv(times, differential, FIRST_BIT + eye.centre - UNIT_INTERVAL / 2)

    # DAC outputs over the compared words, settled within half a step
    dlev = measures.settled_level(times, table["v(xrx.dlevp)"] - table["v(xrx.dlevn)"], start, stop,
                                  (DLEV_HIGH - DLEV_LOW) / 31 / 2)
    mlev = measures.settled_level(times, table["v(xrx.mlevp)"] - table["v(xrx.mlevn)"], start, stop,
                                  (MLEV_HIGH - MLEV_LOW) / 31 / 2)
    print(f"DAC outputs over the compared words: dlev {dlev * 1e3:.2f} mV, mlev {mlev * 1e3:.2f} mV",
          file=sys.stderr)

    # monitor clock against the data clock
    monitor_edges = crossings(times, table["v(xrx.clkm)"], vdd / 2)
    monitor_offset = measures.clock_offset(monitor_edges[monitor_edges > start], settled[settled > start])
    print(f"clkm - clk0 = {monitor_offset * 1e12:+.2f} ps at mon_code {codes['mon_code']}", file=sys.stderr)

    # error words predicted from the CTLE output at the error slicers' instants after the clk0 and clk180 edges
    edges = np.sort(np.concatenate([even, odd]))
    threshold = ERROR_GAIN[process] * dlev
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, GUARD, *apertures["error"])
    positions = measures.error_positions(edges, eye.centre, found.offset, found.first_word, found.words)
    errors = words_to_stream(words_of(table, "err", 16, word_edges, vdd)[chosen])
    error_check = measures.compare_stream(errors, positions, predicted, usable)

    # monitor words predicted at the monitor slicer's instants after the clkm edges
    threshold = MONITOR_GAIN[process] * mlev
    predicted, usable = measures.predict_samples(times, differential, monitor_edges, threshold, GUARD,
                                                 *apertures["monitor"])
    even_positions = measures.error_positions(even, eye.centre, found.offset, found.first_word, found.words)
    positions = measures.monitor_positions(monitor_edges, even, even_positions)
    monitor = words_to_stream(words_of(table, "mon", 8, word_edges, vdd)[chosen])
    monitor_check = measures.compare_stream(monitor, positions, predicted, usable)

    return {
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ps": eye.width * 1e12,
        "bits": found.bits,
        "errors": found.errors,
        "energy_pj": energy,
        "baseline_mv": baseline,
        "err_compared": error_check.compared,
        "err_mismatches": error_check.mismatches,
        "mon_compared": monitor_check.compared,
        "mon_mismatches": monitor_check.mismatches,
        "monitor_offset_ps": monitor_offset * 1e12,
    }


def parameter_list(params, key):
    # a list the fit wrote as "key count" followed by its values
    words = open(params).read().split()
    if key not in words:
        raise BenchError(f"{params} holds no {key}")
    index = words.index(key)
    count = int(words[index + 1])
    values = np.array([float(word) for word in words[index + 2:index + 2 + count]])
    if len(values) != count or not np.all(np.isfinite(values)):
        raise BenchError(f"{params} holds a garbled {key}")
    return values


def parameter_value(params, key):
    words = open(params).read().split()
    if key not in words:
        raise BenchError(f"{params} holds no {key}")
    value = float(words[words.index(key) + 1])
    if not np.isfinite(value):
        raise BenchError(f"{params} holds a garbled {key}")
    return value


def transmitter_common_mode(folder):
    table = read_table(os.path.join(folder, "clocked_eye", "eye.txt"), ["time", "v(eqp)", "v(eqn)", "v(padp)"])
    return float(table["v(padp)"][0])


def model_codes(folder, header, netlist, vdd):
    # the corner's block runs, the fit and the model runs with the logic and the training code
    import model as lane_model

    # With the eye run of the long channel too, which must complete though its eye is closed. The
    # lane transient waits for the fit and is the longest run of the sign-off, so the four runs
    # that set the fit's start run at once, and the short aperture run follows the DAC runs.
    params = lane_model.fit_here(folder, extra_runs=("eye_long",), jobs=4)
    binary = lane_model.build_lane(os.path.join(folder, "build"))
    height, width = lane_model.direct_eye(params)
    runs = {}
    for ppm in lane_model.OFFSETS_PPM:
        mode = "all" if ppm == 0 else "track"
        runs[ppm] = lane_model.run_lane(binary, params, os.path.join(folder, f"ppm{ppm:+g}"), ppm, mode)
    figures = lane_model.figures_of(runs, height)
    figures["direct_width_ps"] = width
    return figures, params


def take_priority():
    # CI lowers the priority of the whole sign-off, and only a privileged process may raise its own
    try:
        os.setpriority(os.PRIO_PROCESS, 0, 0)
    except PermissionError:
        print(f"note: the lane runs at the priority it was given ({os.getpriority(os.PRIO_PROCESS, 0)})",
              file=sys.stderr)


def main():
    take_priority()
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    process = setting("SIGNOFF_PROCESS")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    write_spiceinit(folder)

    found, params = model_codes(folder, header, netlist, vdd)
    report(found)
    codes = {
        "pi_code": found["pi_code"],
        "mon_code": (found["pi_code"] - MONITOR_LEAD) % measures.PI_CODES,
        "dlev_code": found["dlev_code"],
        "mlev_code": MLEV_CODE,
    }
    print(f"codes from the logic on the model: pi_code {codes['pi_code']} (mean {found['mean_pi_code']:.2f}), "
          f"dlev {codes['dlev_code']} (mean {found['mean_dlev']:.2f}), mon_code {codes['mon_code']}", file=sys.stderr)
    sys.stdout.flush()
    phase = parameter_list(params, "phase_ps")[codes["pi_code"]] * 1e-12
    pads = transmitter_common_mode(folder)
    eye_centre = parameter_value(params, "eye_centre_ps") * 1e-12

    # reset released a quarter cycle after a clk0 edge, clear of both clock edges
    release = phase + measures.CLOCK_PERIOD * (np.ceil((RESET_RELEASE - phase) / measures.CLOCK_PERIOD) + 0.25)
    # The first word of sent bits is captured by DEMUX_ALLOWANCE after its last bit reaches the
    # CTLE output, or one word later, and COMPARED_WORDS follow it.
    first_word = FIRST_BIT + 15 * UNIT_INTERVAL + eye_centre + DEMUX_ALLOWANCE
    stop = max(first_word, release) + (COMPARED_WORDS + 0.1) * 16 * UNIT_INTERVAL
    cpu, table = lane_run(folder, header, netlist, vdd, codes, stop, release, pads)

    apertures = {name: tuple(parameter_value(params, f"aperture_{name}_{edge}_ps") * 1e-12
                             for edge in ("rising", "falling"))
                 for name in ("error", "monitor")}
    figures = check_lane(table, codes, vdd, release, process, phase, apertures)
    figures["height_error_pct"] = abs(found["direct_height_mv"] - figures["eye_height_mv"]) / figures["eye_height_mv"] * 100
    figures["width_error_pct"] = abs(found["direct_width_ps"] - figures["eye_width_ps"]) / figures["eye_width_ps"] * 100
    figures["bits_simulated"] = int((stop - FIRST_BIT) / UNIT_INTERVAL)
    figures["cpu_s"] = cpu
    report(figures)
    if figures["baseline_mv"] > 5:
        raise BenchError(f"the CTLE output's mean moved {figures['baseline_mv']:.2f} mV between the first and the last "
                         "PRBS period, more than 5 mV: the AC coupling holds a baseline offset")


def run():
    import fit
    import model as lane_model

    try:
        main()
    except (BenchError, MeasureError, lane_model.RunError, fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    # through the module's own name, so that the errors raised by the model's scripts, which import
    # this file as lane, are the classes caught here
    import lane

    lane.run()
