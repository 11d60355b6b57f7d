import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.offset import read_search, search_control  # noqa: E402
from measure.waveform import MeasureError, report  # noqa: E402
from bench_setup import CODE_SOURCE_RESISTANCE, DLEV_HIGH, DLEV_LOW, BenchError, osdi_model, setting  # noqa: E402

SEEDS = range(1, 51)

# Under the sign-off's load one run after another took 102 minutes for 1456 CPU s, so four
# workers each take every fourth seed in a folder of their own.
WORKERS = 4

# threshold sigma of a 1-fin device, divided by the square root of the fins, so that
# a pair of 2-fin devices differs by 10 mV sigma
SIGMA_ONE_FIN = 0.010

# bisection over +-40 mV in 10 steps resolves 0.08 mV
SEARCH_LOW = -0.040
SEARCH_HIGH = 0.040
SEARCH_STEPS = 10
RESOLUTION = (SEARCH_HIGH - SEARCH_LOW) / 2**SEARCH_STEPS

# two decisions a step, the second read just before the third clock edge
STOP = 300e-12
TIMESTEP = 1e-12

# the cells that the lane clock, the companion error slicer and its reference DAC take from the netlist
CLOCK_CELLS = ("slicer", "slicer_ref", "clk_cmos", "ref_dac")

# The companion error slicer sits at a dLev code, as in the lane, where the phase detector takes
# error samples at +dLev only. At a reference of zero it decided with the slicer under test.
DLEV_CODE = 20

# The clk180 slicers sample a constant one from their own copy of the CTLE output. On the input
# under test their decisions followed the search, since they carry no mismatch, and their kickback
# at the clk0 edge pulled the threshold of every seed within about 0.5 mV onto their own.
ODD_INPUT = 0.020

# Every operating point of this deck needs gmin stepping, which drops .nodeset, and a latch
# left to it settles at its metastable point with both sides near 0.34 V. The transient then
# starts on a singular matrix. .ic holds each latch in a decided state while the point is
# solved and releases it at time 0.
HELD_LOW = ("q", "companion", "xclock.xload180.data", "xclock.xload180.error",
            "xclock.xload180.xdata.outp", "xclock.xload180.xerror.outp")
HELD_HIGH = ("qb", "companionb", "xclock.xload180.datab", "xclock.xload180.errorb",
             "xclock.xload180.xdata.outn", "xclock.xload180.xerror.outn")

# ngspice's own messages only, since the node tables print nets named error at line start
NGSPICE_ERROR = re.compile(
    r"^\s*error\s*:|^\s*error on (line|card)|simulation\(s\) aborted|timestep too small|no such vector|solution failed",
    re.IGNORECASE)


def slicer_cell(netlist):
    # the slicer under test, renamed so that the netlist's own slicer still serves the lane clock's load
    with open(netlist) as handle:
        text = handle.read()
    for cell in CLOCK_CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"{netlist} holds no .subckt {cell}, which the lane clock needs")
    match = re.search(r"^\.subckt\s+slicer\s.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist} holds no .subckt slicer")
    lines = match.group(0).splitlines()
    lines[0] = re.sub(r"^\.subckt\s+slicer\b", ".subckt slicer_under_test", lines[0], flags=re.IGNORECASE)
    lines[-1] = ".ends slicer_under_test"
    return lines


def with_mismatch(cell, generator):
    # delvtrand of +d lowers the threshold magnitude by d for both nmos and pmos
    lines = []
    devices = 0
    for line in cell:
        fields = line.split()
        if fields and fields[0][0] in "nN" and "nfin" in line.lower():
            fins = re.search(r"nfin\s*=\s*\{?([0-9.]+)", line, re.IGNORECASE)
            if not fins:
                raise BenchError(f"cannot read the fin count of: {line}")
            sigma = SIGMA_ONE_FIN / np.sqrt(float(fins.group(1)))
            line = f"{line} delvtrand={generator.normal(0.0, sigma):.6e}"
            devices += 1
        lines.append(line)
    if devices == 0:
        raise BenchError("the slicer netlist has no transistor to mismatch")
    return lines


def code_sources(name, width, code):
    # each bit from a source behind 1 kohm and its net's wire, as from a logic output
    lines = []
    for index in range(width):
        lines.append(f"v{name}{index} {name}{index}source 0 {'{vdd}' if code >> index & 1 else '0'}")
        lines.append(f"r{name}{index} {name}{index}source {name}{index} {CODE_SOURCE_RESISTANCE}")
        lines.append(f"cw{name}{index} {name}{index} 0 {{cwire}}")
    return lines


def deck(seed, header, netlist, cell, records):
    generator = np.random.default_rng(seed)
    lines = [
        f"data slicer offset, seed {seed}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/lane_clock.inc",
        ".param cwire={0.15f*wire}",
        *with_mismatch(cell, generator),
        "",
        ".param vin=0",
        "vdd vdd 0 {vdd}",
        "",
        "* ctle output, 390 ohm a side (its 650 ohm loads and 1.9 kohm shunt) at its common mode",
        "vcommon common 0 {vdd-0.2}",
        "vinp sourcep common {vin/2}",
        "vinn sourcen common {-vin/2}",
        "rinp sourcep inp {390*rscale}",
        "rinn sourcen inn {390*rscale}",
        "",
        "* the clk180 slicers' input, a constant one behind the same 390 ohm",
        f"voddp oddsourcep common {ODD_INPUT / 2:g}",
        f"voddn oddsourcen common {-ODD_INPUT / 2:g}",
        "roddp oddsourcep oddp {390*rscale}",
        "roddn oddsourcen oddn {390*rscale}",
        "",
        "* dLev from its DAC",
        *code_sources("dlev", 5, DLEV_CODE),
        f"xdlev dlev4 dlev3 dlev2 dlev1 dlev0 dlevp dlevn vdd 0 ref_dac low={DLEV_LOW:g} high={DLEV_HIGH:g}",
        "",
        "* clk0 of the lane through clk_cmos, with the even error slicer beside the one under test",
        "xclock oddp oddn common clk clkb vdd 0 lane_clock delay=0",
        "xslicer inp inn clk q qb vdd 0 slicer_under_test",
        "xerror inp inn dlevp dlevn clk companion companionb vdd 0 slicer_ref",
        ".ic " + " ".join([f"v({node})=0" for node in HELD_LOW] + [f"v({node})={{vdd}}" for node in HELD_HIGH]),
        "",
        "* demux latch input on q",
        "nloadup load q vdd vdd pmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}",
        "nloaddown load q 0 0 nmos_lvt l=21n nfin=2 asej={2*918e-18} adej={2*918e-18} psej={2*122e-9} pdej={2*122e-9}",
        "",
        "cwinp inp 0 {cwire}",
        "cwinn inn 0 {cwire}",
        "cwoddp oddp 0 {cwire}",
        "cwoddn oddn 0 {cwire}",
        "cwdlevp dlevp 0 {cwire}",
        "cwdlevn dlevn 0 {cwire}",
        "cwcompanion companion 0 {cwire}",
        "cwcompanionb companionb 0 {cwire}",
        "cwq q 0 {cwire}",
        "cwqb qb 0 {cwire}",
        "cwload load 0 {cwire}",
        "",
        search_control("vin", "v(q)", SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS, STOP, TIMESTEP, records),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, seed, text):
    name = f"offset_seed{seed}"
    path = os.path.join(folder, name + ".sp")
    records = os.path.join(folder, name + ".txt")
    log = os.path.join(folder, name + ".log")
    for stale in (records, log):
        if os.path.exists(stale):
            os.remove(stale)
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    check_log(log, result.returncode)
    return read_search(records, STOP, RESOLUTION)


def ngspice_errors(log):
    if not os.path.isfile(log):
        raise BenchError(f"ngspice wrote no log {log}")
    with open(log, errors="replace") as handle:
        return [line.strip() for line in handle if NGSPICE_ERROR.search(line)]


def check_log(log, returncode):
    # an aborted run can still exit with code 0
    errors = ngspice_errors(log)
    if returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {returncode}"
        raise BenchError(f"ngspice failed ({detail}); see {log}")


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    cell = slicer_cell(netlist)

    # each worker runs its seeds in turn in its own folder
    def work(worker):
        place = os.path.join(folder, f"worker{worker}")
        os.makedirs(place, exist_ok=True)
        with open(os.path.join(place, ".spiceinit"), "w") as handle:
            handle.write(f"osdi {osdi_model()}\nset num_threads=1\n")
        results = {}
        for seed in SEEDS[worker::WORKERS]:
            try:
                results[seed] = simulate(place, seed, deck(seed, header, netlist, cell, f"offset_seed{seed}.txt"))
            except (BenchError, MeasureError) as error:
                results[seed] = error
        return results

    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for found in pool.map(work, range(WORKERS)):
            results.update(found)

    offsets = []
    failures = []
    for seed in SEEDS:
        if isinstance(results[seed], Exception):
            failures.append(f"seed {seed}: {results[seed]}")
            print(failures[-1], file=sys.stderr)
            continue
        print(f"seed {seed}: offset {results[seed] * 1e3:+.3f} mV", file=sys.stderr)
        offsets.append(results[seed])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice took {usage.ru_utime + usage.ru_stime:.0f} CPU s for {len(SEEDS)} seeds", file=sys.stderr)

    # a failed seed fails the bench, since the sigma of the rest is no sample of 50
    if failures:
        raise BenchError(f"{len(failures)} of {len(SEEDS)} seeds failed:\n" + "\n".join(failures))

    offsets = np.array(offsets)
    report({
        "samples": len(offsets),
        "sigma_mv": offsets.std(ddof=1) * 1e3,
        "mean_mv": offsets.mean() * 1e3,
        "worst_mv": np.abs(offsets).max() * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
