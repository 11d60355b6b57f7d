import argparse
import glob
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.rtl import sources  # noqa: E402
from measure.waveform import MeasureError, report  # noqa: E402

MODEL = os.path.join(ROOT, "model")
BENCH = os.path.join(MODEL, "bench", "logic_tb.sv")
BUS_MASTER = os.path.join(MODEL, "bench", "bus_master.sv")
NOMINAL = os.path.join(MODEL, "params", "tt.txt")
LOSSY = os.path.join(MODEL, "params", "tt_long.txt")

# noise at the CTLE output and jitter of every sampling instant, as the model bench assumes them
NOISE_MV = 1.0
JITTER_PS = 0.3
SEED = 1

# a bang-bang loop dithers about 2(D + 1)Kp + 1 codes, 2.75 at the largest allowed latency (D = 6 enabled
# cycles, Kp = 1/8). The bound rounds that to 3 codes and adds one for noise, jitter and rounding.
DITHER_LIMIT_CODES = 4.0
TRACKING_WORDS = 4096
MINIMUM_BITS = 100000
INJECTED_WORDS = 8192

FLAGS = ["--binary", "--timing", "-O2", "--x-assign", "fast", "--x-initial", "fast", "-Wno-fatal", "-Wno-lint",
         "-Wno-style", "--timescale", "1ps/1fs", "--no-sched-zero-delay", "--threads", "1", "--build-jobs", "1",
         "-CFLAGS", "-O2"]

CASES = (
    ("lock_0ppm", {"case": "lock", "params": NOMINAL, "mode": "track", "ppm": 0}),
    ("lock_+300ppm", {"case": "lock", "params": NOMINAL, "mode": "track", "ppm": 300}),
    ("lock_-300ppm", {"case": "lock", "params": NOMINAL, "mode": "track", "ppm": -300}),
    ("too_lossy", {"case": "lossy", "params": LOSSY, "mode": "train"}),
    ("constant_zeros", {"case": "held", "params": NOMINAL, "mode": "train", "stuck": 1}),
    ("constant_ones", {"case": "held", "params": NOMINAL, "mode": "train", "hold_words": 1}),
    ("open_eye_check", {"case": "check", "params": NOMINAL, "mode": "train"}),
    ("dlev_floor_above", {"case": "floor", "params": NOMINAL}),
    ("registers", {"case": "registers", "params": NOMINAL}),
    ("prbs7_release_early", {"case": "prbs", "params": NOMINAL, "pattern": 7, "late_release": 0}),
    ("prbs7_release_late", {"case": "prbs", "params": NOMINAL, "pattern": 7, "late_release": 1}),
    ("prbs31_release_early", {"case": "prbs", "params": NOMINAL, "pattern": 31, "late_release": 0}),
    ("prbs31_release_late", {"case": "prbs", "params": NOMINAL, "pattern": 31, "late_release": 1}),
    ("prbs31_injected", {"case": "inject", "params": NOMINAL, "pattern": 31, "injected_words": INJECTED_WORDS}),
)

SHOWN = {
    "lock": ("train_us", "errors", "bits", "dither_codes", "dither_limit_codes", "lock_to_centre_ps", "trained",
             "lock_timeout", "dlev_timeout", "checks_run"),
    "lossy": ("train_us", "trained", "trained_ever", "lock_timeout", "dlev_timeout", "check_failed", "checks_run"),
    "held": ("train_us", "trained", "trained_ever", "lock_timeout", "dlev_timeout", "check_failed"),
    "check": ("train_us", "trained", "check_failed", "checks_run", "check_low", "check_low_limit", "check_ones",
              "check_zeros", "dlev_code"),
    "floor": ("dlev_code_passed", "dlev_code_highest", "dlev_floor", "train_us", "trained", "trained_ever", "check_failed",
              "dlev_timeout", "checks_judged", "checks_otherwise_failed", "checks_at_floor"),
    "registers": ("register_reads", "value_errors", "cycles_errors", "scan_points_read", "scan_point_errors",
                  "unenabled_completions"),
    "prbs": ("enable_parity", "train_us", "trained", "bits", "errors", "checker_synced"),
    "inject": ("train_us", "injected", "errors", "errors_before", "bits", "checker_synced"),
}


class RunError(Exception):
    pass


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def model_sources():
    # the model's own list, so its package order stays as the model's Makefile gives it
    with open(os.path.join(MODEL, "Makefile")) as handle:
        text = handle.read().replace("\\\n", " ")
    found = re.search(r"^MODEL_SOURCES\s*:=\s*(.+)$", text, re.MULTILINE)
    if not found:
        raise RunError("model/Makefile names no MODEL_SOURCES")
    sources = [os.path.join(MODEL, name) for name in found.group(1).split()]
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        raise RunError(f"model sources missing: {', '.join(missing)}")
    return sources


def build(rtl, folder):
    if shutil.which("verilator") is None:
        raise RunError("verilator is not on PATH")
    rtl_sources = sources(rtl)
    training_sources = sorted(glob.glob(os.path.join(ROOT, "sw", "*.c")))
    if not training_sources:
        raise RunError("sw/ holds no C source")
    objects = os.path.join(folder, "verilated")
    if os.path.isdir(objects):
        shutil.rmtree(objects)
    os.makedirs(objects)
    command = ["verilator", *FLAGS, "-CFLAGS", f"-I{os.path.join(ROOT, 'sw')}", "--top-module", "logic_tb",
               "--Mdir", objects, "-o", "logic_tb", *model_sources(), *rtl_sources, BUS_MASTER, BENCH,
               *training_sources]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "build.log"), "w") as handle:
        handle.write(done.stdout)
    binary = os.path.join(objects, "logic_tb")
    if done.returncode != 0 or not os.path.isfile(binary):
        raise RunError(f"the logic bench does not build:\n{done.stdout[-3000:]}")
    return binary


def run_case(binary, folder, name, settings):
    command = [binary, f"+noise_mv={NOISE_MV:g}", f"+jitter_ps={JITTER_PS:g}", f"+seed={SEED}",
               f"+tracking_words={TRACKING_WORDS}", f"+minimum_bits={MINIMUM_BITS}",
               f"+dither_limit_codes={DITHER_LIMIT_CODES:g}"]
    command += [f"+{key}={value}" for key, value in settings.items()]
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout)
    figures = dict(re.findall(r"(?m)^logic_tb: (\w+) = (\S+)\s*$", done.stdout))
    reasons = re.findall(r"(?m)^logic_tb: failed: (.+)$", done.stdout)

    # a case that ran to its verdict is a figure, anything else could not be run
    verdict = figures.get("result")
    if verdict == "PASS" and done.returncode == 0 and not reasons:
        return True, figures, reasons
    if verdict == "FAIL" and done.returncode != 0 and reasons:
        return False, figures, reasons
    raise RunError(f"case {name} ended without a verdict (exit code {done.returncode}); see {folder}/{name}.log")


def line(name, passed, figures, reasons, kind):
    shown = " ".join(f"{key} {figures[key]}" for key in SHOWN[kind] if key in figures)
    text = f"{name:<22} {'PASS' if passed else 'FAIL'}  {shown}"
    if not passed:
        text += f"  ({'; '.join(reasons)})"
    return text


def main():
    parser = argparse.ArgumentParser(description="the logic's self-checking bench on the real-number model")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    parser.add_argument("--build", help="build folder (default $SIGNOFF_DIR/build, or build/logic)")
    arguments = parser.parse_args()
    folder = arguments.build
    if not folder:
        folder = os.path.join(os.environ["SIGNOFF_DIR"], "build") if os.environ.get("SIGNOFF_DIR") \
            else os.path.join(ROOT, "build", "logic")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    started = cpu_seconds()
    binary = build(os.path.abspath(arguments.rtl), folder)
    built = cpu_seconds()
    runs = os.path.join(folder, "runs")
    os.makedirs(runs, exist_ok=True)

    results = {}
    for name, settings in CASES:
        results[name] = run_case(binary, runs, name, settings)

    # the two releases must put the toggle on different phases, or the pair proves nothing
    for pattern in (7, 31):
        early, late = f"prbs{pattern}_release_early", f"prbs{pattern}_release_late"
        parities = {results[name][1].get("enable_parity") for name in (early, late)}
        if len(parities) != 2 or None in parities:
            for name in (early, late):
                results[name] = (False, results[name][1],
                                 results[name][2] + ["both releases gave the same phase of the toggle"])

    failures = 0
    for name, settings in CASES:
        passed, figures, reasons = results[name]
        failures += 0 if passed else 1
        print(line(name, passed, figures, reasons, settings["case"]))
    print(f"error counts are model estimates with {NOISE_MV:g} mV rms noise at the CTLE output and "
          f"{JITTER_PS:g} ps rms jitter on every sampling instant, seed {SEED}")
    finished = cpu_seconds()
    print(f"logic bench: built in {built - started:.1f} CPU s, {len(CASES)} cases run in {finished - built:.1f} CPU s",
          file=sys.stderr)
    report({"failures": failures})


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
