import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from measure import lane_measures as measures  # noqa: E402
from measure import prbs_check  # noqa: E402
from measure.demux_check import crossings, sample_bus, words_to_stream  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL, prbs7  # noqa: E402
from measure.waveform import MeasureError, read_table, report  # noqa: E402

SENT = prbs7(prbs_check.SENT_BITS)

# codes held in every run
BOOST_CODE = 4
MLEV_CODE = 16
MONITOR_LEAD = 4

# DAC ranges as rx_slice sets them, and the threshold gains that the slicer_ref bench measures
DLEV_LOW, DLEV_HIGH = 0.0, 0.150
MLEV_LOW, MLEV_HIGH = -0.080, 0.080
MONITOR_REFRATIO = 1.625
ERROR_GAIN = 1.02
MONITOR_GAIN = {"tt": 1.80, "ss": 1.78, "ff": 1.84}

# demux clock input, the pin charge of its clock inverter at tt
DEMUX_CLOCK_LOAD = "1.0f"

# run lengths
EYE_BITS = 190
LONGEST_DELAY = 3.0e-9
SUPPLY_RAMP = 100e-12
CLOCK_SETTLE = 1.5e-9
CODE_DWELL = 3 * measures.CLOCK_PERIOD
ANCHOR_CODES = (0, 16, 32, 48)
NEAR_CODES = 2
RESET_RELEASE = 1.6e-9
DEMUX_ALLOWANCE = 2.0e-9
COMPARED_WORDS = 16
GUARD = 0.015


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def bus(name, width):
    return " ".join(f"{name}{index}" for index in range(width - 1, -1, -1))


def code_sources(name, width, code):
    return [f"v{name}{index} {name}{index} 0 {'{vdd}' if code >> index & 1 else '0'}" for index in range(width)]


def stepped_code_sources(name, width, codes, starts):
    # every bit moves with a 15 ps edge at each start, all bits together
    lines = []
    for index in range(width):
        levels = [code >> index & 1 for code in codes]
        points = [f"0 {'{vdd}' if levels[0] else '0'}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            points.append(f"{start:.6g} {'{vdd}' if before else '0'}")
            points.append(f"{start + 15e-12:.6g} {'{vdd}' if after else '0'}")
        lines.append(f"v{name}{index} {name}{index} 0 pwl({' '.join(points)})")
    return lines


def deck_head(title, header, netlist):
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        ".param cwire={0.15f*wire}",
    ]


def wire_loads(nets):
    # the wire loads that rx_slice puts on the same nets
    return [f"cw{net} {net} 0 {{cwire}}" for net in nets]


def ramped_supply():
    # The slice's supply ramps up from 0 V. With a full supply in the operating point, clk_cmos
    # self-biases every sampling clock at mid-rail, and the half-open slicers and demux latches
    # leave the operating point without a solution.
    return [f"vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})"]


def slicer_loads(clocks=("clk0", "clk180", "clkm")):
    # the five slicers as the lane hangs them on the CTLE output and the clocks, with references
    # from sources, since a reference input loads neither
    even, odd, monitor = clocks
    return [
        f"xdata_even eqp eqn {even} de deb vdd 0 slicer",
        f"xdata_odd eqp eqn {odd} do dob vdd 0 slicer",
        f"xerror_even eqp eqn dlevp dlevn {even} ee eeb vdd 0 slicer_ref",
        f"xerror_odd eqp eqn dlevp dlevn {odd} eo eob vdd 0 slicer_ref",
        f"xmonitor eqp eqn mlevp mlevn {monitor} ms msb vdd 0 slicer_ref refratio={MONITOR_REFRATIO:g}",
        f"vdlevp dlevp 0 {{vdd - 0.2 + {DLEV_HIGH / 4:g}}}",
        f"vdlevn dlevn 0 {{vdd - 0.2 - {DLEV_HIGH / 4:g}}}",
        "vmlevp mlevp 0 {vdd - 0.2}",
        "vmlevn mlevn 0 {vdd - 0.2}",
        *[f"cload{net} {net} 0 {{0.5f*cscale}}" for net in ("de", "deb", "do", "dob", "ee", "eeb", "eo", "eob",
                                                             "ms", "msb")],
        "* Without a held bit in the operating point the set-reset latches start halfway and flip",
        "* some 0.4 ns into the run at the slow corner, where the step then collapses.",
        ".nodeset v(de)=0 v(deb)={vdd} v(do)=0 v(dob)={vdd} v(ee)=0 v(eeb)={vdd} v(eo)=0 v(eob)={vdd} "
        "v(ms)=0 v(msb)={vdd}",
    ]


def osdi_model():
    path = os.path.join(setting("PDK_ROOT"), "asap7", "models", "osdi", "bsimcmg.osdi")
    if not os.path.isfile(path):
        raise BenchError(f"the kit's BSIM-CMG model {path} does not exist")
    return path


def write_spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        handle.write("set norefvalue\n")
        handle.write(f"osdi {osdi_model()}\n")
        handle.write(f"setcs sourcepath = ( $sourcepath {ROOT} )\n")


def run_ngspice(folder, name, lines, marker):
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
        raise BenchError(f"ngspice run {name} failed: {reason}; see {log}")
    print(f"ngspice run {name}: {cpu:.0f} CPU seconds", file=sys.stderr)
    return cpu


def read_run(folder, name, columns, stop):
    table = read_table(os.path.join(folder, f"{name}.txt"), ["time"] + columns)
    if table["time"][-1] < stop - 1e-12:
        raise BenchError(f"{name}.txt ends at {table['time'][-1] * 1e9:.3f} ns, before the run's end at {stop * 1e9:.3f} ns")
    return table


def eye_run(folder, header, netlist):
    stop = FIRST_BIT + EYE_BITS * UNIT_INTERVAL + LONGEST_DELAY
    vectors = "v(eqp) v(eqn) v(padp)"
    lines = deck_head("* lane code search, transmitter to CTLE output", header, netlist) + [
        f".include {ROOT}/benches/tx_prbs7.inc",
        f".include {ROOT}/channel/channel.sp",
        f".include {ROOT}/circuits/ctle.sp",
        "",
        "vsupply vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xtx txp txn bench tx_prbs7",
        "xchannel txp txn padp padn channel",
        "xbias iref nbias vdd 0 bias",
        "xterm padp padn termp termn vdd 0 rx_term",
        f"xctle termp termn eqp eqn {bus('boost', 3)} nbias vdd 0 ctle",
        *code_sources("boost", 3, BOOST_CODE),
        "",
        "* slicers in reset with their clocks low",
        "vclk clkoff 0 0",
        *slicer_loads(clocks=("clkoff", "clkoff", "clkoff")),
        *wire_loads(("nbias", "termp", "termn", "eqp", "eqn", "de", "deb", "do", "dob", "ee", "eeb", "eo", "eob",
                     "ms", "msb", "dlevp", "dlevn", "mlevp", "mlevn")),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1p {stop:.4g} 0 1p",
        f"wrdata eye.txt {vectors}",
        "echo eye_run_done",
        ".endc",
    ]
    run_ngspice(folder, "eye", lines, "eye_run_done")
    table = read_run(folder, "eye", vectors.split(), stop)
    return table["time"], table["v(eqp)"] - table["v(eqn)"], float(table["v(padp)"][0])


def phase_run(folder, header, netlist, vdd, codes, name):
    starts = [0.0] + [CLOCK_SETTLE + index * CODE_DWELL for index in range(len(codes) - 1)]
    stop = CLOCK_SETTLE + (len(codes) - 1) * CODE_DWELL
    monitor = [(code + MONITOR_LEAD) % measures.PI_CODES for code in codes]
    vectors = "v(clk0) v(clk180) v(clkm)"
    lines = deck_head("* lane code search, clock source to sampling clocks", header, netlist) + [
        f".include {ROOT}/benches/clock_source.inc",
        "",
        *ramped_supply(),
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xbias iref nbias vdd 0 bias",
        "xclock ckip ckin ckqp ckqn bench clock_source delay=0",
        "xclk_rx ckip ckin ckqp ckqn clkip clkin clkqp clkqn nbias vdd 0 clk_rx",
        f"xpi_data clkip clkin clkqp clkqn {bus('pi_code', 6)} pidatap pidatan nbias vdd 0 pi",
        "xcmos_data pidatap pidatan clk0 clk180 vdd 0 clk_cmos",
        f"xpi_monitor clkip clkin clkqp clkqn {bus('mon_code', 6)} pimonp pimonn nbias vdd 0 pi",
        "xcmos_monitor pimonp pimonn clkm clkmb vdd 0 clk_cmos",
        "",
        "* codes stepped together, each held three clock cycles after the first settles",
        *stepped_code_sources("pi_code", 6, codes, starts),
        *stepped_code_sources("mon_code", 6, monitor, starts),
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
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1p {stop:.4g} 0 1p",
        f"wrdata {name}.txt {vectors}",
        f"echo {name}_run_done",
        ".endc",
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


def choose_codes(folder, header, netlist, vdd):
    times, differential, pads = eye_run(folder, header, netlist)
    eye = measures.eye_centre(times, differential, SENT, longest=LONGEST_DELAY)
    target = np.mod(FIRST_BIT + eye.centre, measures.CLOCK_PERIOD)

    # four codes a quadrant apart, then the codes around the nearest one's guess
    phases = phase_run(folder, header, netlist, vdd, list(ANCHOR_CODES), "anchors")
    anchor, _ = measures.nearest_code(phases, target)
    guess = measures.estimate_code(anchor, phases[anchor], target)
    near = [(guess + step) % measures.PI_CODES for step in range(-NEAR_CODES, NEAR_CODES + 1)]
    phases.update(phase_run(folder, header, netlist, vdd, near, "phases"))
    pi_code, miss = measures.nearest_code(phases, target)

    for code in sorted(phases):
        print(f"phase of pi_code {code}: clk0 rises {phases[code] * 1e12:.2f} ps into the clock cycle", file=sys.stderr)
    instant = eye.centre + miss
    level = measures.level_of_ones(times, differential, SENT, instant)
    dlev_code = measures.dac_code(level, DLEV_LOW, (DLEV_HIGH - DLEV_LOW) / 31, ERROR_GAIN)
    print(f"CTLE output eye from the block run: {eye.height * 1e3:.1f} mV high, {eye.width * 1e12:.1f} ps wide, "
          f"ones at {level * 1e3:.1f} mV at the sampling instant, clk0 {miss * 1e12:+.2f} ps from the centre",
          file=sys.stderr)
    return {
        "eye_centre_ps": eye.centre * 1e12,
        "clock_delay_ps": phases[pi_code] * 1e12,
        "pi_code": pi_code,
        "mon_code": (pi_code + MONITOR_LEAD) % measures.PI_CODES,
        "dlev_code": dlev_code,
        "mlev_code": MLEV_CODE,
    }, phases[pi_code], pads


def lane_run(folder, header, netlist, codes, stop, release, pads):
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


def check_lane(table, codes, vdd, release, process, phase):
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

    # error words predicted from the CTLE output at the clk0 and clk180 edges
    dlev = np.median(table["v(xrx.dlevp)"] - table["v(xrx.dlevn)"])
    mlev = np.median(table["v(xrx.mlevp)"] - table["v(xrx.mlevn)"])
    print(f"DAC outputs in the lane: dlev {dlev * 1e3:.1f} mV, mlev {mlev * 1e3:.1f} mV", file=sys.stderr)
    edges = np.sort(np.concatenate([even, odd]))
    threshold = ERROR_GAIN * (DLEV_LOW + codes["dlev_code"] * (DLEV_HIGH - DLEV_LOW) / 31)
    predicted, usable = measures.predict_samples(times, differential, edges, threshold, GUARD)
    positions = measures.error_positions(edges, eye.centre, found.offset, found.first_word, found.words)
    errors = words_to_stream(words_of(table, "err", 16, word_edges, vdd)[chosen])
    error_check = measures.compare_stream(errors, positions, predicted, usable)

    # monitor words predicted at the clkm edges
    monitor_edges = crossings(times, table["v(xrx.clkm)"], vdd / 2)
    threshold = MONITOR_GAIN[process] * (MLEV_LOW + codes["mlev_code"] * (MLEV_HIGH - MLEV_LOW) / 31)
    predicted, usable = measures.predict_samples(times, differential, monitor_edges, threshold, GUARD)
    even_positions = measures.error_positions(even, eye.centre, found.offset, found.first_word, found.words)
    positions = measures.monitor_positions(monitor_edges, even, even_positions)
    monitor = words_to_stream(words_of(table, "mon", 8, word_edges, vdd)[chosen])
    monitor_check = measures.compare_stream(monitor, positions, predicted, usable)

    return {
        "bits": found.bits,
        "errors": found.errors,
        "energy_pj": energy,
        "baseline_mv": baseline,
        "err_compared": error_check.compared,
        "err_mismatches": error_check.mismatches,
        "mon_compared": monitor_check.compared,
        "mon_mismatches": monitor_check.mismatches,
    }


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    process = setting("SIGNOFF_PROCESS")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    write_spiceinit(folder)

    codes, phase, pads = choose_codes(folder, header, netlist, vdd)
    report(codes)
    sys.stdout.flush()

    # reset released a quarter cycle after a clk0 edge, clear of both clock edges
    release = phase + measures.CLOCK_PERIOD * (np.ceil((RESET_RELEASE - phase) / measures.CLOCK_PERIOD) + 0.25)
    # The first word of sent bits is captured by DEMUX_ALLOWANCE after its last bit reaches the
    # CTLE output, or one word later, and COMPARED_WORDS follow it.
    first_word = FIRST_BIT + 15 * UNIT_INTERVAL + codes["eye_centre_ps"] * 1e-12 + DEMUX_ALLOWANCE
    stop = max(first_word, release) + (COMPARED_WORDS + 0.1) * 16 * UNIT_INTERVAL
    cpu, table = lane_run(folder, header, netlist, codes, stop, release, pads)

    figures = check_lane(table, codes, vdd, release, process, phase)
    figures["bits_simulated"] = int((stop - FIRST_BIT) / UNIT_INTERVAL)
    figures["cpu_s"] = cpu
    report(figures)
    if figures["baseline_mv"] > 5:
        raise BenchError(f"the CTLE output's mean moved {figures['baseline_mv']:.2f} mV between the first and the last "
                         "PRBS period, more than 5 mV: the AC coupling holds a baseline offset")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
