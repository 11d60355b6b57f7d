import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402
import model_runs  # noqa: E402
from bench_setup import BOOST_CODE, BenchError, setting  # noqa: E402
from measure.waveform import MeasureError, report  # noqa: E402

# noise at the CTLE output and random jitter of every sampling instant, assumed for every run
NOISE_MV = 1.0
JITTER_PS = 0.3
SEED = 1

OFFSETS_PPM = (300.0, -300.0, 0.0)
TRACKING_WORDS = 8192
LONGEST_CYCLES = 3000000


class RunError(Exception):
    pass


def build_lane(build):
    done = subprocess.run(["make", "-s", "-C", os.path.join(ROOT, "model"), "lane_tb", f"BUILD={build}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise RunError(f"the lane model does not build:\n{done.stdout[-3000:]}")
    return os.path.join(build, "lane_tb", "lane_tb")


def read_keyed(text, prefix):
    return {name: value for name, value in re.findall(rf"(?m)^{prefix}: (\w+) = (\S+)\s*$", text)}


def run_lane(binary, params, folder, ppm, mode, traced=False):
    os.makedirs(folder, exist_ok=True)
    command = [binary, f"+params={params}", f"+ppm={ppm:g}", f"+mode={mode}", f"+tracking_words={TRACKING_WORDS}",
               f"+noise_mv={NOISE_MV:g}", f"+jitter_ps={JITTER_PS:g}", f"+seed={SEED}",
               f"+longest_cycles={LONGEST_CYCLES}"]
    if traced:
        command += ["+trace=trace.txt", "+scan=scan.txt"]
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "lane_tb.log"), "w") as handle:
        handle.write(done.stdout)
    training = read_keyed(done.stdout, "training")
    loop = read_keyed(done.stdout, "loop_monitor")
    if done.returncode != 0:
        raise RunError(f"the model run at {ppm:+g} ppm failed (exit code {done.returncode}); see {folder}/lane_tb.log")
    if training.get("status") != "done":
        reason = training.get("refused", "the training program printed no status")
        raise RunError(f"training at {ppm:+g} ppm did not finish: {reason}; see {folder}/lane_tb.log")
    sampled = re.search(r"(?m)^lane_tb: .* (\d+) words sampled$", done.stdout)
    if not sampled:
        raise RunError(f"the model run at {ppm:+g} ppm printed no word count; see {folder}/lane_tb.log")
    loop["bits_simulated"] = str(16 * int(sampled.group(1)))
    if "dither_codes" not in loop:
        raise RunError(f"the loop monitor measured nothing at {ppm:+g} ppm; see {folder}/lane_tb.log")
    if int(loop["violations"]) != 0:
        raise RunError(f"the loop monitor found {loop['violations']} violations at {ppm:+g} ppm; see {folder}/lane_tb.log")
    return training, loop


def parameter_values(params, names, what):
    found = {}
    with open(params) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0] in names:
                found[fields[0]] = float(fields[1])
    if any(name not in found for name in names):
        raise RunError(f"{params} holds no {what}; rerun model/fit.py")
    return found


def direct_eye(params):
    # the model's direct eye as the fit wrote it into the parameter file
    found = parameter_values(params, ("direct_eye_height_mv", "direct_eye_width_ps"), "direct eye")
    return found["direct_eye_height_mv"], found["direct_eye_width_ps"]


def used_parameters(params):
    # the measured threshold gains and demux latency that the model runs take
    found = parameter_values(params, ("error_gain", "monitor_gain", "demux_latency_ps"),
                             "threshold gains and demux latency")
    print(f"model runs on {params}: error gain {found['error_gain']:.4f}, monitor gain "
          f"{found['monitor_gain']:.4f}, demux latency {found['demux_latency_ps']:.0f} ps", file=sys.stderr)
    return found


def figures_of(runs, direct_height):
    training = {ppm: run[0] for ppm, run in runs.items()}
    loop = {ppm: run[1] for ppm, run in runs.items()}
    still = training[0.0]
    if "eye_height_mv" not in still:
        raise RunError("the 0 ppm run printed no scanned eye height")
    if direct_height <= 0:
        raise RunError("the model's direct eye is closed, so the scan has nothing to compare with")
    scanned = float(still["eye_height_mv"])
    return {
        "train_us": max(float(run["train_us"]) for run in training.values()),
        "tracking_errors": sum(int(run["tracking_errors"]) for run in training.values()),
        "tracking_bits": min(int(run["tracking_bits"]) for run in training.values()),
        "scan_error_pct": abs(scanned - direct_height) / direct_height * 100,
        "scan_height_mv": scanned,
        "direct_height_mv": direct_height,
        "scan_width_ui": float(still["eye_width_ui"]),
        "lock_to_centre_ps": float(loop[0.0]["lock_to_centre_ps"]),
        "lock_to_centre_worst_ps": max(abs(float(run["lock_to_centre_ps"])) for run in loop.values()),
        "dither_codes": max(float(run["dither_codes"]) for run in loop.values()),
        "mean_pi_code": float(loop[0.0]["mean_pi_code"]),
        "pi_code": int(round(float(loop[0.0]["mean_pi_code"]))) % 64,
        "mean_dlev": float(loop[0.0]["mean_dlev"]),
        "dlev_code": int(round(float(loop[0.0]["mean_dlev"]))),
        "bits_simulated": sum(int(run["bits_simulated"]) for run in loop.values()),
        "noise_mv": NOISE_MV,
        "jitter_ps": JITTER_PS,
    }


def fit_here(folder, extra_runs=(), jobs=3):
    # block runs and fit of the corner that signoff names, the longest runs first
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    runs = ["phases", "demux", "eye", *extra_runs, "thresholds", "aperture", "dac_step", "dac_levels"]
    model_runs.run_blocks(folder, header, netlist, vdd, runs, jobs)
    params = os.path.join(folder, "params.txt")
    results = fit.fit(folder, "eye", "nominal", corner, params, os.path.join(folder, "build"), BOOST_CODE)
    report(results)
    return params


def main():
    parser = argparse.ArgumentParser(description="training, tracking and the eye scan on the real-number model")
    parser.add_argument("--params", help="parameter file from model/fit.py; without it the corner is fitted first")
    parser.add_argument("--folder", help="run folder (default $SIGNOFF_DIR, or build/model/runs)")
    arguments = parser.parse_args()

    # REUMON_TRACE=1 adds the loop trace and the scan counts of the 0 ppm run for the plots
    traced = os.environ.get("REUMON_TRACE", "0")
    if traced not in ("0", "1"):
        raise RunError(f"REUMON_TRACE is '{traced}', not 0 or 1")

    folder = arguments.folder or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model", "runs")
    os.makedirs(folder, exist_ok=True)
    params = os.path.abspath(arguments.params) if arguments.params else fit_here(folder)
    if not os.path.isfile(params):
        raise RunError(f"{params} does not exist")

    binary = build_lane(os.path.join(folder, "build"))
    height, _ = direct_eye(params)
    used = used_parameters(params)
    runs = {}
    for ppm in OFFSETS_PPM:
        mode = "all" if ppm == 0 else "track"
        runs[ppm] = run_lane(binary, params, os.path.join(folder, f"ppm{ppm:+g}"), ppm, mode,
                             traced == "1" and ppm == 0)
        print(f"model run at {ppm:+g} ppm: trained in {runs[ppm][0]['train_us']} us, "
              f"{runs[ppm][0]['tracking_errors']} errors in {runs[ppm][0]['tracking_bits']} bits, "
              f"dither {runs[ppm][1]['dither_codes']} codes", file=sys.stderr)
    figures = {**figures_of(runs, height), **used}
    if not all(math.isfinite(value) for value in figures.values()):
        raise RunError("a figure of the model runs is not finite")
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError, fit.FitError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
