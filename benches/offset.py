import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from measure.offset import read_search, search_control  # noqa: E402
from measure.waveform import MeasureError, report  # noqa: E402

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
SEEDS = range(1, 51)

# threshold sigma of a 1-fin device, divided by the square root of the fins, so that
# a pair of 2-fin devices differs by 10 mV sigma
SIGMA_ONE_FIN = 0.010

# bisection over +-40 mV in 10 steps resolves 0.08 mV
SEARCH_LOW = -0.040
SEARCH_HIGH = 0.040
SEARCH_STEPS = 10
RESOLUTION = (SEARCH_HIGH - SEARCH_LOW) / 2**SEARCH_STEPS

# two decisions a step, the second read just before the third clock edge
STOP = 270e-12
TIMESTEP = 1e-12


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def slicer_cell(netlist):
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+slicer\s.*?^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist} holds no .subckt slicer")
    return match.group(0).splitlines()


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


def deck(seed, header, cell, records):
    generator = np.random.default_rng(seed)
    lines = [
        f"data slicer offset, seed {seed}",
        f".include {header}",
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
        "* 8 GHz clock from 50 ohm through two inverters",
        "vclock clocksource 0 pulse(0 {vdd} 20p 15p 15p 47.5p 125p)",
        "rclock clocksource clockin 50",
        "nclockbup clockb clockin vdd vdd pmos_lvt l=21n nfin=8",
        "nclockbdown clockb clockin 0 0 nmos_lvt l=21n nfin=6",
        "nclockup clk clockb vdd vdd pmos_lvt l=21n nfin=16",
        "nclockdown clk clockb 0 0 nmos_lvt l=21n nfin=12",
        "",
        "xslicer inp inn clk q qb vdd 0 slicer",
        ".nodeset v(q)=0 v(qb)={vdd}",
        "",
        "* demux latch input on q",
        "nloadup load q vdd vdd pmos_lvt l=21n nfin=2",
        "nloaddown load q 0 0 nmos_lvt l=21n nfin=2",
        "",
        "cwinp inp 0 {cwire}",
        "cwinn inn 0 {cwire}",
        "cwclk clk 0 {cwire}",
        "cwclockb clockb 0 {cwire}",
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
    with open(log, errors="replace") as handle:
        errors = [line.strip() for line in handle if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"seed {seed}: ngspice failed ({detail}); see {log}")
    return read_search(records, STOP, RESOLUTION)


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    folder = setting("SIGNOFF_DIR")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"osdi {OSDI}\nset num_threads=1\n")

    cell = slicer_cell(netlist)
    offsets = []
    for seed in SEEDS:
        offset = simulate(folder, seed, deck(seed, header, cell, f"offset_seed{seed}.txt"))
        print(f"seed {seed}: offset {offset * 1e3:+.3f} mV", file=sys.stderr)
        offsets.append(offset)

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
