import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.register_map import read_package  # noqa: E402
from measure.rtl import sources  # noqa: E402
from measure.waveform import MeasureError, report  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "reset_tb.sv")
STAGES = ("held", "released")
TOP = "reumon_logic.sv"
PACKAGE = "reumon_registers_pkg.sv"


def top_outputs(rtl):
    path = os.path.join(rtl, TOP)
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    names = re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\]\s*)?(\w+)", text, re.MULTILINE)
    if not names:
        raise MeasureError(f"{path} declares no output")
    return names


def simulate(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    image = os.path.join(folder, "reset.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, *sources(rtl), BENCH],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed:\n{run.stderr}")
    return run.stdout


def register_map(rtl):
    found = read_package(os.path.join(rtl, PACKAGE))
    if "REUMON_ID" not in found.identifiers:
        raise MeasureError(f"{PACKAGE} defines no REUMON_ID")
    names = {address: name[len("REGISTER_"):] for name, address in found.addresses.items()}
    return names, found.identifiers["REUMON_ID"]


def unknown_registers(log, names, identifier):
    reads = {}
    for line in log.splitlines():
        if not line.startswith("register "):
            continue
        found = re.fullmatch(r"register 0x([0-9a-f]{2}) pready (high|low|unknown) prdata ([0-9a-fA-FxXzZ]{8})", line)
        if not found:
            raise MeasureError(f"unreadable line in the reset log: {line}")
        address = int(found.group(1), 16)
        if address not in names:
            raise MeasureError(f"the testbench read 0x{address:02x}, which is no register of the map")
        if address in reads:
            raise MeasureError(f"the testbench read {names[address]} more than once")
        reads[address] = (found.group(2), found.group(3))
    missing = [names[address] for address in sorted(names) if address not in reads]
    if missing:
        raise MeasureError(f"the testbench did not read {', '.join(missing)}")

    # a read that never completed shows nothing, and a wrong ID means the reads are out of step with paddr
    unknown = []
    for address, (ready, value) in sorted(reads.items()):
        name = names[address]
        if ready == "low":
            raise MeasureError(f"the read of {name} got no pready")
        data_unknown = any(letter in value for letter in "xXzZ")
        if ready == "unknown" or data_unknown:
            unknown.append(name)
            print(f"unknown register {name} (pready {ready}, prdata {value})", file=sys.stderr)
        elif name == "ID" and int(value, 16) != identifier:
            raise MeasureError(f"ID reads 0x{value}, not 0x{identifier:08x}")
    return len(unknown)


def count_unknown(log, outputs, names, identifier):
    if "reset test complete" not in log:
        raise MeasureError("the reset testbench did not finish")
    seen = {}
    for stage, name, state in re.findall(r"^output (\w+) (\w+) (known|unknown)$", log, re.MULTILINE):
        seen[(stage, name)] = state
    missing = [f"{name} ({stage})" for stage in STAGES for name in outputs if (stage, name) not in seen]
    if missing:
        raise MeasureError(f"the testbench did not check {', '.join(missing)}")
    unknown = sorted({name for (stage, name), state in seen.items() if state == "unknown"})
    for name in unknown:
        stages = [stage for stage in STAGES if seen.get((stage, name)) == "unknown"]
        print(f"unknown output {name} ({', '.join(stages)})", file=sys.stderr)
    return len(unknown) + unknown_registers(log, names, identifier)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    rtl = os.path.abspath(parser.parse_args().rtl)
    outputs = top_outputs(rtl)
    names, identifier = register_map(rtl)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryDirectory() as folder:
        log = simulate(rtl, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"reset bench: {cpu:.2f} CPU s", file=sys.stderr)
    report({"unknown_outputs": count_unknown(log, outputs, names, identifier)})


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
