import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import lane_measures as measures  # noqa: E402
from measure.demux_check import sent_streams  # noqa: E402
from measure.pattern import FIRST_BIT, UNIT_INTERVAL  # noqa: E402
from measure.waveform import MeasureError, crossings  # noqa: E402
from bench_setup import (BOOST_CODE, DLEV_HIGH, DLEV_LOW, LONGEST_DELAY, MLEV_CODE, MLEV_HIGH, MLEV_LOW,  # noqa: E402
                         MONITOR_LEAD, MONITOR_REFRATIO, SUPPLY_RAMP, BenchError, bias_level, bias_start, bus,
                         clock_drivers, clock_gate_cells, code_sources, dac_level, dac_start, deck_head, ramped_supply,
                         operating_level, read_run, reference_dacs, run_ngspice, signoff_inputs, slicer_loads, stepped_clock_path,
                         stepped_code_sources, transient_control, wire_loads, write_spiceinit)

# channel file and subcircuit
CHANNELS = {"nominal": ("channel/channel.sp", "channel"), "long": ("channel/channel_long.sp", "channel_long"),
            "connector": ("channel/channel_connector.sp", "channel_connector")}

# the long channel's bulk delay is 4.8 ns against 1.9 ns, and the connector channel's 1.7 ns
LONGEST_DELAY = {"nominal": LONGEST_DELAY, "long": 6.5e-9, "connector": LONGEST_DELAY}

# channels that the fit's runs and the lane may take, chosen by REUMON_CHANNEL
LANE_CHANNELS = ("nominal", "connector")

# run lengths
# The fit takes 140 bits from the pulse's start, which lies 1937.5 ps after the first bit on the
# nominal channel at ss, tt and ff. Its burst ends BURST_BITS after BURST_START, ten bits and a
# unit interval later. channel_connector's pulse starts earlier and leaves the fit more bits.
BURST_START = 2.0e-9
BURST_BITS = 151
CLOCK_SETTLE = 1.5e-9
# channel_long's pulse reaches the CTLE output 5.18 to 5.19 ns after the first bit at every corner,
# and the fit's rows start three bits before it, so a run that ends 140 bits after 5.2 ns gives
# the fit its 140 bits and 4 more
LONG_ARRIVAL = 5.2e-9
LONG_BITS_AFTER_ARRIVAL = 140
# The fit reads each code's last clk0 edge, which two and a half cycles put at least 190 ps after
# the change, and clk180's edge before it at least 125 ps after.
CODE_DWELL = 2.5 * measures.CLOCK_PERIOD

DAC_CODES = 32
DAC_SETTLE = 0.3e-9
DAC_STEPS = ((16, 17), (0, 31))
DAC_STEP_DWELL = 6e-9
DLEV_RANGE = (DLEV_LOW, DLEV_HIGH)
MLEV_RANGE = (MLEV_LOW, MLEV_HIGH)

PHASE_CODES = list(range(64))


def pad_level(folder, header, netlist, channel):
    # operating level of the pads, an operating point of the transmitter, the channel and rx_term
    path, subcircuit = CHANNELS[channel]
    lines = deck_head("* pads' operating point", header, netlist) + [
        f".include {ROOT}/benches/tx_prbs7.inc",
        f".include {ROOT}/{path}",
        "vsupply vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "xtx txp txn bench tx_prbs7",
        f"xchannel txp txn padp padn {subcircuit}",
        "xterm padp padn termp termn vdd 0 rx_term",
        *wire_loads(("termp", "termn")),
        "",
    ]
    return operating_level(folder, "pads", lines, "padp")


def eye_deck(header, netlist, channel, stop, vdd, nbias, pads):
    vectors = "v(eqp) v(eqn) v(padp)"
    path, subcircuit = CHANNELS[channel]
    lines = deck_head(f"* model fit, transmitter through {subcircuit} to the CTLE output", header, netlist) + [
        f".include {ROOT}/benches/tx_prbs7.inc",
        f".include {ROOT}/{path}",
        f".include {ROOT}/circuits/ctle.sp",
        "",
        "* The slice's supply ramps up as in the lane, with the pads, the termination's common node,",
        "* the bias and the DAC outputs held at their levels in the operating point. With a full",
        "* supply at the start the nominal channel's run stopped with the timestep too small within",
        "* 0.2 ns at ss and at tt with doubled wire loads.",
        *ramped_supply(),
        f".ic v(padp)={pads:.6g} v(padn)={pads:.6g} v(xterm.common)={pads:.6g}",
        *bias_start("nbias", nbias),
        *dac_start("dlev", 20, DLEV_RANGE[0], DLEV_RANGE[1], vdd),
        *dac_start("mlev", MLEV_CODE, MLEV_RANGE[0], MLEV_RANGE[1], vdd),
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xtx txp txn bench tx_prbs7",
        f"xchannel txp txn padp padn {subcircuit}",
        "xbias iref nbias vdd 0 bias",
        "xterm padp padn termp termn vdd 0 rx_term",
        f"xctle termp termn eqp eqn {bus('boost', 3)} nbias vdd 0 ctle",
        *code_sources("boost", 3, BOOST_CODE),
        "",
        "* The slicers are clocked from the bench through two inverters each, and the DACs drive their",
        "* references. With junction areas, runs with the slicers held in reset or with ideal sources on",
        "* the reference gates stopped with the timestep too small, and so did runs at ss and tt with",
        "* doubled wire loads whose pulse sources drove the clock pins through 50 ohm.",
        "vclock0 clocksource0 0 pulse(0 {vdd} 49.5p 15p 15p 47.5p 125p)",
        "vclock180 clocksource180 0 pulse(0 {vdd} 112p 15p 15p 47.5p 125p)",
        "vclockmonitor clocksourcemonitor 0 pulse(0 {vdd} 41.7p 15p 15p 47.5p 125p)",
        *clock_drivers("clocksource0", "clk0"),
        *clock_drivers("clocksource180", "clk180"),
        *clock_drivers("clocksourcemonitor", "clkm"),
        *slicer_loads(clocks=("clk0", "clk180", "clkm"), references=reference_dacs()),
        *wire_loads(("nbias", "termp", "termn", "eqp", "eqn", "de", "deb", "do", "dob", "ee", "eeb", "eo", "eob",
                     "ms", "msb", "dlevp", "dlevn", "mlevp", "mlevn")),
        "",
        *transient_control(vectors, stop, "eye.txt", "eye_run_done"),
    ]
    return lines, vectors.split()


def lane_channel():
    name = os.environ.get("REUMON_CHANNEL", "nominal")
    if name not in LANE_CHANNELS:
        raise BenchError(f"REUMON_CHANNEL is '{name}', not one of {', '.join(LANE_CHANNELS)}")
    return name


def eye_run_stop(channel):
    if channel == "long":
        return FIRST_BIT + LONG_ARRIVAL + LONG_BITS_AFTER_ARRIVAL * UNIT_INTERVAL
    return FIRST_BIT + BURST_START + BURST_BITS * UNIT_INTERVAL


def eye_run(folder, header, netlist, vdd, channel):
    stop = eye_run_stop(channel)
    lines, vectors = eye_deck(header, netlist, channel, stop, vdd, bias_level(folder, header, netlist),
                              pad_level(folder, header, netlist, channel))
    run_ngspice(folder, "eye", lines, "eye_run_done")
    read_run(folder, "eye", vectors, stop)


def write_phase_codes(folder, name, codes, starts, monitor):
    with open(os.path.join(folder, f"{name}_codes.txt"), "w") as handle:
        handle.write("start code monitor_code\n")
        for start, code, monitor_code in zip(starts, codes, monitor):
            handle.write(f"{start:.6g} {code} {monitor_code}\n")


def phase_deck(header, netlist, codes, starts, stop, nbias, name):
    monitor = [(code - MONITOR_LEAD) % measures.PI_CODES for code in codes]
    vectors = "v(clk0) v(clk180) v(clkm)"
    lines = deck_head("* model fit, clock source to sampling clocks with the codes stepping", header, netlist) + [
        f".include {ROOT}/benches/clock_source.inc",
        f".include {ROOT}/benches/lane_clock.inc",
        *clock_gate_cells(netlist),
        *ramped_supply(),
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xbias iref nbias vdd 0 bias",
        *bias_start("nbias", nbias),
        *stepped_clock_path(codes, monitor, starts),
        "",
        "* the slicers' clock gates and the demux clock inverters, as the lane hangs them on each clock",
        "xdata_even clk0 vdd 0 slicer_clock_gates",
        "xerror_even clk0 vdd 0 slicer_ref_clock_gates",
        "xdata_odd clk180 vdd 0 slicer_clock_gates",
        "xerror_odd clk180 vdd 0 slicer_ref_clock_gates",
        f"xmonitor clkm vdd 0 slicer_ref_clock_gates refratio={MONITOR_REFRATIO:g}",
        "xdemux0 clk0 vdd 0 demux_clock_input",
        "xdemux180 clk180 vdd 0 demux_clock_input",
        *wire_loads(("nbias", "clkip", "clkin", "clkqp", "clkqn", "pidatap", "pidatan", "pimonp", "pimonn",
                     "clk0", "clk180", "clkm", "clkmb")),
        "",
        *transient_control(vectors, stop, f"{name}.txt", f"{name}_run_done"),
    ]
    return lines, vectors.split(), monitor


def phase_run(folder, header, netlist, vdd, settle=None):
    # The clock path alone, every code held for CODE_DWELL after the first settles. The clock path
    # with junction areas starts some 7 ns after the supply at tt without the bias at its level,
    # so a longer settling time before the first code can replace CLOCK_SETTLE for such a run.
    settle = CLOCK_SETTLE if settle is None else settle
    starts = [0.0] + [settle + index * CODE_DWELL for index in range(len(PHASE_CODES) - 1)]
    stop = settle + (len(PHASE_CODES) - 1) * CODE_DWELL
    lines, vectors, monitor = phase_deck(header, netlist, PHASE_CODES, starts, stop,
                                         bias_level(folder, header, netlist), "phases")
    run_ngspice(folder, "phases", lines, "phases_run_done")
    read_run(folder, "phases", vectors, stop)
    write_phase_codes(folder, "phases", PHASE_CODES, starts, monitor)


def threshold_deck(header, netlist):
    # benches/slicer_ref.sp whole, on the corner's header and netlist: its own operating point sets
    # the CTLE output's common mode, and its searches take each slicer's threshold at four codes
    lines = open(os.path.join(ROOT, "benches", "slicer_ref.sp")).read().rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise BenchError("benches/slicer_ref.sp does not end with .end")
    body = [line for line in lines[1:-1] if not line.startswith(".param cwire=")]
    body = [line.replace(".include benches/", f".include {ROOT}/benches/").replace(
        ".include circuits/", f".include {ROOT}/circuits/") for line in body]
    # The lane clock's load holds a net named error, which the log check would read as a failure in
    # the initial solution that each transient prints, so none is printed.
    return deck_head("* model fit, threshold gains of the reference slicers at the CTLE output's common mode", header,
                     netlist) + [".options noinit"] + body


def threshold_run(folder, header, netlist, vdd):
    table = os.path.join(folder, "thresholds.txt")
    if os.path.exists(table):
        os.remove(table)
    lines = threshold_deck(header, netlist)
    lines.insert(max(index for index, line in enumerate(lines) if line.strip() == ".endc"), "echo thresholds_run_done")
    run_ngspice(folder, "thresholds", lines, "thresholds_run_done")
    if not os.path.isfile(table):
        raise BenchError(f"the threshold run wrote no {table}")


# The demux run's slicer outputs move this long after their clock's crossing, a decision of a
# data slicer on a large input, and the reset is released a quarter cycle after a clk0 edge.
DEMUX_SLICER_DELAY = 35e-12
DEMUX_EDGE = 15e-12
DEMUX_RELEASE_CYCLES = 2
DEMUX_PROBE_CYCLES = 4
DEMUX_STOP = 4.7e-9
DEMUX_OUTPUTS = [f"data{index}" for index in range(16)] + [f"err{index}" for index in range(16)] + \
    [f"mon{index}" for index in range(8)]


def demux_clocks():
    # clk0 and clk180 through clk_cmos from the interpolator's output, with the slicers' clock gates
    return [
        "xclocksource clocksourcep clocksourcen vdd interpolator_source delay=0",
        "xcmos clocksourcep clocksourcen clk0 clk180 vdd 0 clk_cmos",
        "xdata_even clk0 vdd 0 slicer_clock_gates",
        "xerror_even clk0 vdd 0 slicer_ref_clock_gates",
        "xdata_odd clk180 vdd 0 slicer_clock_gates",
        "xerror_odd clk180 vdd 0 slicer_ref_clock_gates",
    ]


def demux_probe(folder, header, netlist, vdd):
    # the clocks' crossings with the demux clock inverters in place of the demux
    stop = DEMUX_PROBE_CYCLES * measures.CLOCK_PERIOD
    vectors = "v(clk0) v(clk180)"
    lines = deck_head("* model fit, demux clocks alone", header, netlist) + [
        f".include {ROOT}/benches/lane_clock.inc",
        *clock_gate_cells(netlist),
        "vsupply vdd 0 {vdd}",
        *demux_clocks(),
        "xdemux0 clk0 vdd 0 demux_clock_input",
        "xdemux180 clk180 vdd 0 demux_clock_input",
        *wire_loads(("clocksourcep", "clocksourcen", "clk0", "clk180")),
        "",
        *transient_control(vectors, stop, "demux_probe.txt", "demux_probe_run_done"),
    ]
    run_ngspice(folder, "demux_probe", lines, "demux_probe_run_done")
    table = read_run(folder, "demux_probe", vectors.split(), stop)
    phases = []
    for name in ("v(clk0)", "v(clk180)"):
        edges = crossings(table["time"], table[name], vdd / 2)
        if len(edges) < 2:
            raise BenchError(f"{name[2:-1]} rose fewer than twice in the demux probe; see demux_probe.log")
        phases.append(float(measures.edge_phase(edges[-2:])))
    return phases


def stream_source(name, bits, changes):
    # the complement of each bit, since a 4-fin inverter stands for the slicer's output stage
    def level(bit):
        return "0" if bit else "{vdd}"
    points = [f"0 {level(bits[0])}"]
    for before, after, change in zip(bits, bits[1:], changes[1:]):
        if before != after:
            points.append(f"{change - DEMUX_EDGE / 2:.6g} {level(before)} {change + DEMUX_EDGE / 2:.6g} {level(after)}")
    junctions = "asej={4*918e-18} adej={4*918e-18} psej={4*122e-9} pdej={4*122e-9}"
    return [
        f"v{name}source {name}source 0 pwl({' '.join(points)})",
        f"n{name}up {name} {name}source bench bench pmos_lvt l=21n nfin=4 {junctions}",
        f"n{name}down {name} {name}source 0 0 nmos_lvt l=21n nfin=4 {junctions}",
    ]


def demux_plan(phases, stop):
    # each stream's bits and the instants at which they are placed on the slicer outputs
    period = measures.CLOCK_PERIOD
    even_phase = phases[0]
    odd_phase = even_phase + np.mod(phases[1] - even_phase, period)
    cycles = int((stop - odd_phase - DEMUX_SLICER_DELAY) // period) + 1
    streams = sent_streams(cycles)
    even = even_phase + np.arange(cycles) * period + DEMUX_SLICER_DELAY
    odd = odd_phase + np.arange(cycles) * period + DEMUX_SLICER_DELAY
    monitor = even - MONITOR_LEAD * period / measures.PI_CODES
    release = even_phase + (DEMUX_RELEASE_CYCLES + 0.25) * period
    placed = np.empty(2 * cycles)
    placed[0::2], placed[1::2] = even, odd
    return streams, {"de": (streams["data"][0::2], even), "do": (streams["data"][1::2], odd),
                     "ee": (streams["error"][0::2], even), "eo": (streams["error"][1::2], odd),
                     "ms": (streams["monitor"], monitor)}, placed, release


def demux_run(folder, header, netlist, vdd):
    phases = demux_probe(folder, header, netlist, vdd)
    _, inputs, placed, release = demux_plan(phases, DEMUX_STOP)
    vectors = " ".join(["v(clk0)", "v(clk180)", "v(clk1g)", "v(rst)"] + [f"v({net})" for net in DEMUX_OUTPUTS])
    outputs = f"{bus('data', 16)} {bus('err', 16)} {bus('mon', 8)} clk1g"
    lines = deck_head("* model fit, demux latency from the sampling clocks to clk1g", header, netlist) + [
        f".include {ROOT}/circuits/demux.sp",
        f".include {ROOT}/benches/lane_clock.inc",
        *clock_gate_cells(netlist),
        "",
        "* both supplies ramp up from zero, as the dividers' operating point fails to converge at ff",
        *ramped_supply(),
        f"vbench bench 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})",
        *demux_clocks(),
        f"vrstsource rstsource 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + DEMUX_EDGE:.6g} 0)",
        "rrst rstsource rst 50",
        "",
        "* the slicer outputs, each bit placed a slicer's decision after its clock's crossing",
        *[line for net, (bits, changes) in inputs.items() for line in stream_source(net, bits, changes)],
        "",
        "* The demux takes clkm but uses none of it.",
        f"xdemux de do ee eo ms clk0 clk180 0 rst {outputs} vdd 0 demux",
        *[f"cload{net} {net} 0 {{0.6f*cscale}}" for net in outputs.split()],
        *wire_loads(("clocksourcep", "clocksourcen", "clk0", "clk180", "rst", "de", "do", "ee", "eo", "ms")),
        "",
        *transient_control(vectors, DEMUX_STOP, "demux.txt", "demux_run_done"),
    ]
    run_ngspice(folder, "demux", lines, "demux_run_done")
    read_run(folder, "demux", vectors.split(), DEMUX_STOP)
    with open(os.path.join(folder, "demux_plan.txt"), "w") as handle:
        handle.write("bit placed release\n")
        for index, time in enumerate(placed):
            handle.write(f"{index} {time:.9g} {release:.9g}\n")


def dac_deck(header, netlist, vdd):
    lines = deck_head("* model fit, both reference DACs with their slicer loads", header, netlist) + [
        "vsupply vdd 0 {vdd}",
        f"xdlev {bus('dlev', 5)} dlevp dlevn vdd 0 ref_dac low={DLEV_RANGE[0]:g} high={DLEV_RANGE[1]:g}",
        f"xmlev {bus('mlev', 5)} mlevp mlevn vdd 0 ref_dac low={MLEV_RANGE[0]:g} high={MLEV_RANGE[1]:g}",
        "",
        "* the CTLE output at its common mode and the slicers' clocks held low",
        "vcommonp eqp 0 {vdd - 0.2}",
        "vcommonn eqn 0 {vdd - 0.2}",
        "vclk clkoff 0 0",
        "xerror_even eqp eqn dlevp dlevn clkoff ee eeb vdd 0 slicer_ref",
        "xerror_odd eqp eqn dlevp dlevn clkoff eo eob vdd 0 slicer_ref",
        f"xmonitor eqp eqn mlevp mlevn clkoff ms msb vdd 0 slicer_ref refratio={MONITOR_REFRATIO:g}",
        *[f"cload{net} {net} 0 {{0.5f*cscale}}" for net in ("ee", "eeb", "eo", "eob", "ms", "msb")],
        *wire_loads(("dlevp", "dlevn", "mlevp", "mlevn", "ee", "eeb", "eo", "eob", "ms", "msb")),
        "",
    ]
    return lines


def dac_levels_run(folder, header, netlist, vdd):
    # one operating point a code, both DACs on the same code
    lines = dac_deck(header, netlist, vdd) + [
        *[f"vdlev{index} dlev{index} 0 0" for index in range(5)],
        *[f"vmlev{index} mlev{index} 0 0" for index in range(5)],
        ".control",
    ]
    # Each code's levels are appended to their own file, since ngspice's notes on stderr can cut
    # into a line printed to the log.
    raw = os.path.join(folder, "dac_levels_raw.txt")
    if os.path.exists(raw):
        os.remove(raw)
    for code in range(DAC_CODES):
        for index in range(5):
            level = vdd if code >> index & 1 else 0.0
            lines.append(f"alter vdlev{index} dc = {level:g}")
            lines.append(f"alter vmlev{index} dc = {level:g}")
        lines += ["op", "let dlev_level = v(dlevp) - v(dlevn)", "let mlev_level = v(mlevp) - v(mlevn)",
                  f'echo "dac_code {code} $&dlev_level $&mlev_level" >> dac_levels_raw.txt']
    lines += ["echo dac_levels_done", ".endc"]
    run_ngspice(folder, "dac_levels", lines, "dac_levels_done")

    if not os.path.isfile(raw):
        raise BenchError(f"the DAC run wrote no {raw}")
    rows = dac_levels_of(open(raw).read())
    with open(os.path.join(folder, "dac_levels.txt"), "w") as handle:
        handle.write("code dlev mlev\n")
        for code, dlev, mlev in rows:
            handle.write(f"{code} {dlev:.9g} {mlev:.9g}\n")


def dac_levels_of(text):
    # one line a code: dac_code, the code, then the dLev and mLev differences
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 4 or fields[0] != "dac_code":
            raise BenchError(f"line {number} of the DAC levels reads '{line}', not a code and two levels")
        try:
            rows.append((int(fields[1]), float(fields[2]), float(fields[3])))
        except ValueError:
            raise BenchError(f"line {number} of the DAC levels holds a field that is not a number") from None
    if [row[0] for row in rows] != list(range(DAC_CODES)):
        raise BenchError(f"the DAC run gave codes {[row[0] for row in rows]}, not 0 to {DAC_CODES - 1}")
    return rows


def dac_step_run(folder, header, netlist, vdd):
    # both DACs start at the first code of each step pair and move at the dwell's start
    codes = [code for pair in DAC_STEPS for code in pair]
    starts = [0.0] + [DAC_SETTLE + (index - 1) * DAC_STEP_DWELL for index in range(1, len(codes))]
    stop = starts[-1] + DAC_STEP_DWELL
    vectors = "v(dlevp) v(dlevn) v(mlevp) v(mlevn)"
    lines = dac_deck(header, netlist, vdd) + [
        "* codes move with 15 ps edges",
        *stepped_code_sources("dlev", 5, codes, starts),
        *stepped_code_sources("mlev", 5, codes, starts),
        *transient_control(vectors, stop, "dac_step.txt", "dac_step_done"),
    ]
    run_ngspice(folder, "dac_step", lines, "dac_step_done")
    read_run(folder, "dac_step", vectors.split(), stop)
    with open(os.path.join(folder, "dac_step_codes.txt"), "w") as handle:
        handle.write("start code\n")
        for start, code in zip(starts, codes):
            handle.write(f"{start:.6g} {code}\n")


# Data transitions at the CTLE output cross 0 at 5.3 mV/ps and 100 mV, near the level of ones
# where the error slicers decide, at 1.8 mV/ps (medians of the lane at tt). The bench edge is
# fast within 80 mV of 0 and slow from there to 130 mV, and the three slicers share it as they
# share the CTLE output, so that each one's kickback reaches the others.
APERTURE_FAST_SLOPE = 5.3e9
APERTURE_SLOW_SLOPE = 1.8e9
APERTURE_KNEE = 0.080
APERTURE_SWING = 0.130

# The error threshold is crossed some 26 ps after 0 on rising edges and as much before 0 on
# falling ones, so the falling edges sweep 26 ps later than the rising ones, and each range
# holds every slicer's instant with some 10 ps to spare.
APERTURE_FIRST = -36e-12
APERTURE_FALLING_LAG = 26e-12
APERTURE_STEP = 1e-12
APERTURE_STEPS = 55
APERTURE_SETTLE_CYCLES = 2
APERTURE_PROBE_CYCLES = 4
APERTURE_DLEV_CODE = 19

# slicer, its clock and its output
APERTURE_SLICERS = {"data": ("clk0", "de"), "error": ("clk0", "ee"), "monitor": ("clkm", "ms")}


def aperture_thresholds(error_gain, monitor_gain, dlev, mlev):
    return {"data": 0.0, "error": error_gain * dlev, "monitor": monitor_gain * mlev}


def aperture_edge(crossing, rising):
    # the edge's corners, each a time and a differential level, about its zero crossing
    fast = APERTURE_KNEE / APERTURE_FAST_SLOPE
    slow = (APERTURE_SWING - APERTURE_KNEE) / APERTURE_SLOW_SLOPE
    sign = 1 if rising else -1
    return [(crossing - fast - slow, -sign * APERTURE_SWING), (crossing - fast, -sign * APERTURE_KNEE),
            (crossing + fast, sign * APERTURE_KNEE), (crossing + fast + slow, sign * APERTURE_SWING)]


def aperture_edges(phase, period=measures.CLOCK_PERIOD):
    # rising edges on even cycles and falling ones on odd cycles, each pair a step later
    points = [(0.0, -APERTURE_SWING)]
    for index in range(2 * APERTURE_STEPS):
        rising = index % 2 == 0
        crossing = ((APERTURE_SETTLE_CYCLES + index) * period + phase + APERTURE_FIRST + (index // 2) * APERTURE_STEP
                    + (0 if rising else APERTURE_FALLING_LAG))
        points += aperture_edge(crossing, rising)
    return points


def aperture_sources(points, vdd):
    # the differential edge about the CTLE output's common mode, both sides behind 390 ohm
    common = vdd - 0.2
    positive = " ".join(f"{time:.6g} {common + level / 2:.6g}" for time, level in points)
    negative = " ".join(f"{time:.6g} {common - level / 2:.6g}" for time, level in points)
    return [
        f"vinputp inputsourcep 0 pwl({positive})",
        f"vinputn inputsourcen 0 pwl({negative})",
        "rinputp inputsourcep eqp {390*rscale}",
        "rinputn inputsourcen eqn {390*rscale}",
    ]


def aperture_deck(header, netlist, vdd, points, stop, name="aperture"):
    dlevp, dlevn = dac_level(APERTURE_DLEV_CODE, DLEV_RANGE[0], DLEV_RANGE[1], vdd)
    mlevp, mlevn = dac_level(MLEV_CODE, MLEV_RANGE[0], MLEV_RANGE[1], vdd)
    # clkm leads clk0 by the monitor's codes, as in the lane
    period = measures.CLOCK_PERIOD
    monitor_delay = period - MONITOR_LEAD * period / measures.PI_CODES
    vectors = "v(clk0) v(clkm) v(eqp) v(eqn) v(dlevp) v(dlevn) v(mlevp) v(mlevn) v(de) v(ee) v(ms)"
    lines = deck_head("* model fit, slicer sampling instants against their clock crossings", header, netlist) + [
        f".include {ROOT}/benches/lane_clock.inc",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* the CTLE output",
        *aperture_sources(points, vdd),
        "",
        "* the DACs' levels at their codes behind their 4 kohm outputs and 100 fF",
        f"vdlevp dlevsourcep 0 {dlevp:.6g}",
        f"vdlevn dlevsourcen 0 {dlevn:.6g}",
        f"vmlevp mlevsourcep 0 {mlevp:.6g}",
        f"vmlevn mlevsourcen 0 {mlevn:.6g}",
        "rdlevp dlevsourcep dlevp {4k*rscale}",
        "rdlevn dlevsourcen dlevn {4k*rscale}",
        "rmlevp mlevsourcep mlevp {4k*rscale}",
        "rmlevn mlevsourcen mlevn {4k*rscale}",
        *[f"c{net} {net} 0 {{100f*cscale}}" for net in ("dlevp", "dlevn", "mlevp", "mlevn")],
        "",
        "* clk0 and clk180 through clk_cmos with the lane's loads, and clkm through its own clk_cmos. Net",
        "* names here avoid the word error, which the log check takes for a failure in the printed",
        "* initial solution.",
        "xclocksource clocksourcep clocksourcen vdd interpolator_source delay=0",
        "xcmos clocksourcep clocksourcen clk0 clk180 vdd 0 clk_cmos",
        "xdemux0 clk0 vdd 0 demux_clock_input",
        "xdemux180 clk180 vdd 0 demux_clock_input",
        "xdata_odd eqp eqn clk180 do dob vdd 0 slicer",
        "xthreshold_odd eqp eqn dlevp dlevn clk180 eo eob vdd 0 slicer_ref",
        f"xmonitor_source monitorclockp monitorclockn vdd interpolator_source delay={monitor_delay:.6g}",
        "xmonitor_clock monitorclockp monitorclockn clkm clkmb vdd 0 clk_cmos",
        "",
        "* the slicers under test",
        "xdata eqp eqn clk0 de deb vdd 0 slicer",
        "xthreshold eqp eqn dlevp dlevn clk0 ee eeb vdd 0 slicer_ref",
        f"xmonitor eqp eqn mlevp mlevn clkm ms msb vdd 0 slicer_ref refratio={MONITOR_REFRATIO:g}",
        *[f"cload{net} {net} 0 {{0.5f*cscale}}" for net in ("de", "deb", "do", "dob", "ee", "eeb", "eo", "eob",
                                                             "ms", "msb")],
        *wire_loads(("eqp", "eqn", "dlevp", "dlevn", "mlevp", "mlevn", "clocksourcep", "clocksourcen", "clk0",
                     "clk180", "monitorclockp", "monitorclockn", "clkm", "clkmb", "de", "deb", "do", "dob", "ee",
                     "eeb", "eo", "eob", "ms", "msb")),
        "* clk180 is high at the operating point, so its slicers are given a side as well",
        ".nodeset v(de)=0 v(deb)={vdd} v(do)=0 v(dob)={vdd} v(ee)=0 v(eeb)={vdd} v(eo)=0 v(eob)={vdd} v(ms)=0",
        "+ v(msb)={vdd} v(xdata_odd.outp)=0 v(xdata_odd.outn)={vdd} v(xthreshold_odd.outp)=0",
        "+ v(xthreshold_odd.outn)={vdd}",
        "",
        *transient_control(vectors, stop, f"{name}.txt", f"{name}_run_done"),
    ]
    return lines, vectors.split()


def aperture_run(folder, header, netlist, vdd):
    period = measures.CLOCK_PERIOD

    # a short probe with a held input places the clock's crossings
    stop = APERTURE_PROBE_CYCLES * period
    lines, vectors = aperture_deck(header, netlist, vdd, [(0.0, -APERTURE_SWING), (stop, -APERTURE_SWING)], stop,
                                   "aperture_probe")
    run_ngspice(folder, "aperture_probe", lines, "aperture_probe_run_done")
    probe = read_run(folder, "aperture_probe", vectors, stop)
    edges = crossings(probe["time"], probe["v(clk0)"], vdd / 2)
    if len(edges) < 2:
        raise BenchError("clk0 rose fewer than twice in the aperture run's probe; see aperture_probe.log")
    phase = float(measures.edge_phase(edges[-2:]))

    # the sweep
    stop = (APERTURE_SETTLE_CYCLES + 2 * APERTURE_STEPS + 1) * period
    lines, vectors = aperture_deck(header, netlist, vdd, aperture_edges(phase), stop)
    run_ngspice(folder, "aperture", lines, "aperture_run_done")
    read_run(folder, "aperture", vectors, stop)

RUNS = {
    "eye": lambda folder, header, netlist, vdd: eye_run(folder, header, netlist, vdd, lane_channel()),
    "eye_long": lambda folder, header, netlist, vdd: eye_run(folder, header, netlist, vdd, "long"),
    "phases": phase_run,
    "thresholds": threshold_run,
    "demux": demux_run,
    "dac_levels": dac_levels_run,
    "dac_step": dac_step_run,
    "aperture": aperture_run,
}


def run_blocks(top, header, netlist, vdd, names, jobs, settle=None):
    # each run in its own folder, at most jobs ngspice runs at once
    def one(name):
        folder = os.path.join(top, name)
        os.makedirs(folder, exist_ok=True)
        write_spiceinit(folder)
        if name == "phases":
            phase_run(folder, header, netlist, vdd, settle)
        else:
            RUNS[name](folder, header, netlist, vdd)
        return name

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name in pool.map(one, names):
            print(f"block run {name} done", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="block runs for the model fit")
    parser.add_argument("--runs", nargs="+", default=list(RUNS), choices=list(RUNS))
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    parser.add_argument("--clock-settle-ns", type=float,
                        help="time before the phase run's first code is measured, in place of the lane's")
    arguments = parser.parse_args()
    settle = None if arguments.clock_settle_ns is None else arguments.clock_settle_ns * 1e-9
    header, netlist, folder, vdd = signoff_inputs()
    run_blocks(folder, header, netlist, vdd, arguments.runs, arguments.jobs, settle)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
