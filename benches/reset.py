import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waveform import MeasureError, report  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "reset_tb.sv")
STAGES = ("held", "released")
TOP = "reumon_logic.sv"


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
    sources = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not sources:
        raise MeasureError(f"{rtl} holds no SystemVerilog source")
    image = os.path.join(folder, "reset.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", image, *sources, BENCH],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed:\n{run.stderr}")
    return run.stdout


def count_unknown(log, outputs):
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
    return len(unknown)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    rtl = os.path.abspath(parser.parse_args().rtl)
    outputs = top_outputs(rtl)
    with tempfile.TemporaryDirectory() as folder:
        log = simulate(rtl, folder)
    report({"unknown_outputs": count_unknown(log, outputs)})


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
