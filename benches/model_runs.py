import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lane  # noqa: E402
from lane import (BOOST_CODE, BenchError, bias_level, bias_start, bus, clock_drivers, code_sources,  # noqa: E402
                  dac_start, deck_head, read_run, reference_dacs, run_ngspice, setting, slicer_loads,
                  stepped_clock_path, stepped_code_sources, wire_loads, write_spiceinit)
from measure.pattern import FIRST_BIT, UNIT_INTERVAL  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

# channel file and subcircuit
CHANNELS = {"nominal": ("channel/channel.sp", "channel"), "long": ("channel/channel_long.sp", "channel_long")}

# the long channel's bulk delay is 4.8 ns against 1.9 ns
LONGEST_DELAY = {"nominal": lane.LONGEST_DELAY, "long": 6.5e-9}

DAC_CODES = 32
DAC_SETTLE = 0.3e-9
DAC_STEPS = ((16, 17), (0, 31))
DAC_STEP_DWELL = 6e-9
DLEV_RANGE = (lane.DLEV_LOW, lane.DLEV_HIGH)
MLEV_RANGE = (lane.MLEV_LOW, lane.MLEV_HIGH)

PHASE_CODES = list(range(64))


def eye_deck(header, netlist, channel, stop):
    vectors = "v(eqp) v(eqn) v(padp)"
    path, subcircuit = CHANNELS[channel]
    lines = deck_head(f"* model fit, transmitter through {subcircuit} to the CTLE output", header, netlist) + [
        f".include {ROOT}/benches/tx_prbs7.inc",
        f".include {ROOT}/{path}",
        f".include {ROOT}/circuits/ctle.sp",
        "",
        "vsupply vdd 0 {vdd}",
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
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1p {stop:.4g} 0 1p",
        f"wrdata eye.txt {vectors}",
        "echo eye_run_done",
        ".endc",
    ]
    return lines, vectors.split()


def eye_run(folder, header, netlist, channel):
    stop = FIRST_BIT + lane.EYE_BITS * UNIT_INTERVAL + LONGEST_DELAY[channel]
    lines, vectors = eye_deck(header, netlist, channel, stop)
    run_ngspice(folder, "eye", lines, "eye_run_done")
    read_run(folder, "eye", vectors, stop)


def clocked_eye_run(folder, header, netlist, vdd):
    # The nominal channel's eye and the phase table come from one run, in which the slicers take
    # the CTLE output and the DACs' levels and are clocked by the lane's own clock path while its
    # codes step. Its length is the phase sweep's, which holds more bits than the fit needs.
    eye_stop = FIRST_BIT + lane.EYE_BITS * UNIT_INTERVAL + LONGEST_DELAY["nominal"]
    starts = [0.0] + [lane.CLOCK_SETTLE + index * lane.CODE_DWELL for index in range(len(PHASE_CODES) - 1)]
    stop = max(eye_stop, lane.CLOCK_SETTLE + (len(PHASE_CODES) - 1) * lane.CODE_DWELL)
    monitor = [(code - lane.MONITOR_LEAD) % 64 for code in PHASE_CODES]
    eye_vectors = "v(eqp) v(eqn) v(padp)"
    phase_vectors = "v(clk0) v(clk180) v(clkm)"
    path, subcircuit = CHANNELS["nominal"]
    lines = deck_head(f"* model fit, transmitter through {subcircuit} to the CTLE output and the sampling clocks",
                      header, netlist) + [
        f".include {ROOT}/benches/tx_prbs7.inc",
        f".include {ROOT}/{path}",
        f".include {ROOT}/circuits/ctle.sp",
        f".include {ROOT}/benches/clock_source.inc",
        "",
        "vsupply vdd 0 {vdd}",
        "vbench bench 0 {vdd}",
        "ireference bench iref 20u",
        "xbias iref nbias vdd 0 bias",
        *bias_start("nbias", bias_level(folder, header, netlist)),
        "",
        "* front end",
        "xtx txp txn bench tx_prbs7",
        f"xchannel txp txn padp padn {subcircuit}",
        "xterm padp padn termp termn vdd 0 rx_term",
        f"xctle termp termn eqp eqn {bus('boost', 3)} nbias vdd 0 ctle",
        *code_sources("boost", 3, BOOST_CODE),
        "",
        "* clock path",
        *stepped_clock_path(PHASE_CODES, monitor, starts),
        "",
        "* the slicers on the CTLE output, the DACs and the clocks, and the demux clock inverters",
        *slicer_loads(references=reference_dacs()),
        *dac_start("dlev", 20, DLEV_RANGE[0], DLEV_RANGE[1], vdd),
        *dac_start("mlev", lane.MLEV_CODE, MLEV_RANGE[0], MLEV_RANGE[1], vdd),
        f"cdemux0 clk0 0 {{{lane.DEMUX_CLOCK_LOAD}*cscale}}",
        f"cdemux180 clk180 0 {{{lane.DEMUX_CLOCK_LOAD}*cscale}}",
        *wire_loads(("nbias", "termp", "termn", "eqp", "eqn", "clkip", "clkin", "clkqp", "clkqn", "pidatap",
                     "pidatan", "pimonp", "pimonn", "clk0", "clk180", "clkm", "clkmb", "de", "deb", "do", "dob",
                     "ee", "eeb", "eo", "eob", "ms", "msb", "dlevp", "dlevn", "mlevp", "mlevn")),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {eye_vectors} {phase_vectors}",
        f"tran 1p {stop:.4g} 0 1p",
        f"wrdata eye.txt {eye_vectors}",
        f"wrdata phases.txt {phase_vectors}",
        "echo eye_run_done",
        ".endc",
    ]
    run_ngspice(folder, "eye", lines, "eye_run_done")
    read_run(folder, "eye", eye_vectors.split(), stop)
    read_run(folder, "phases", phase_vectors.split(), stop)
    write_phase_codes(folder, starts, monitor)


def write_phase_codes(folder, starts, monitor):
    with open(os.path.join(folder, "phases_codes.txt"), "w") as handle:
        handle.write("start code monitor_code\n")
        for start, code, monitor_code in zip(starts, PHASE_CODES, monitor):
            handle.write(f"{start:.6g} {code} {monitor_code}\n")


def phase_run(folder, header, netlist, vdd, settle=None):
    # lane.phase_run writes phases.txt with clk0, clk180 and clkm, which the fit reads whole. The
    # monitor codes follow lane.phase_run's, and the fit refuses a monitor table that does not
    # agree with the data clock's within a few codes, so a change of that rule cannot pass unseen.
    # The clock path with junction areas starts some 7 ns after the supply at tt, later than the
    # lane's settling time before the first code, so a longer one can replace it for this process.
    if settle is not None:
        lane.CLOCK_SETTLE = settle
    lane.phase_run(folder, header, netlist, vdd, PHASE_CODES, "phases")
    starts = [0.0] + [lane.CLOCK_SETTLE + index * lane.CODE_DWELL for index in range(len(PHASE_CODES) - 1)]
    write_phase_codes(folder, starts, [(code - lane.MONITOR_LEAD) % 64 for code in PHASE_CODES])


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
        f"xmonitor eqp eqn mlevp mlevn clkoff ms msb vdd 0 slicer_ref refratio={lane.MONITOR_REFRATIO:g}",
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
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1p {stop:.4g} 0 1p",
        f"wrdata dac_step.txt {vectors}",
        "echo dac_step_done",
        ".endc",
    ]
    run_ngspice(folder, "dac_step", lines, "dac_step_done")
    read_run(folder, "dac_step", vectors.split(), stop)
    with open(os.path.join(folder, "dac_step_codes.txt"), "w") as handle:
        handle.write("start code\n")
        for start, code in zip(starts, codes):
            handle.write(f"{start:.6g} {code}\n")


RUNS = {
    "clocked_eye": clocked_eye_run,
    "eye": lambda folder, header, netlist, vdd: eye_run(folder, header, netlist, "nominal"),
    "eye_long": lambda folder, header, netlist, vdd: eye_run(folder, header, netlist, "long"),
    "phases": phase_run,
    "dac_levels": dac_levels_run,
    "dac_step": dac_step_run,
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
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--clock-settle-ns", type=float,
                        help="time before the phase run's first code is measured, in place of the lane's")
    arguments = parser.parse_args()
    settle = None if arguments.clock_settle_ns is None else arguments.clock_settle_ns * 1e-9
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    run_blocks(folder, header, netlist, vdd, arguments.runs, arguments.jobs, settle)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
