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


# lines that the bench reads, every other line from the training program or the monitor fails
KEYED_LINE = re.compile(r"^(training|loop_monitor): (\w+) = (\S+)$")
REFUSAL_LINE = re.compile(r"^training: refused = (\S.*)$")
ENDING_LINE = re.compile(r"^lane_tb: training program (done|refused) after (\d+) clk1g cycles, (\d+) words sampled$")
MONITOR_IDLE_LINE = "loop_monitor: training never finished, so no loop figure was measured"


def read_log(text, ppm, log):
    # the training program's and the loop monitor's figures, the refusal, and the bench's last line
    training, loop, reason, ending = {}, {}, None, None
    for index, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        refusal = REFUSAL_LINE.match(line)
        keyed = KEYED_LINE.match(line)
        if refusal:
            reason = refusal.group(1)
        elif keyed:
            (training if keyed.group(1) == "training" else loop)[keyed.group(2)] = keyed.group(3)
        elif ENDING_LINE.match(line):
            ending = ENDING_LINE.match(line)
        elif line != MONITOR_IDLE_LINE and line.startswith(("training:", "loop_monitor:", "lane_tb:")):
            raise RunError(f"line {index} of the model run at {ppm:+g} ppm reads '{line}', which the bench does not "
                           f"parse; see {log}")
    return training, loop, reason, ending


def number(value, kind, what, ppm):
    try:
        found = kind(value)
    except (TypeError, ValueError):
        raise RunError(f"the model run at {ppm:+g} ppm gave {what} = '{value}', not a number") from None
    if not math.isfinite(found):
        raise RunError(f"the model run at {ppm:+g} ppm gave {what} = {value}")
    return found


def outcome_of(text, exit_code, ppm, log):
    # A refusal of the training program is a result of the run. A crash, a run that neither
    # finished nor refused, and a loop monitor violation are failures.
    if exit_code != 0:
        raise RunError(f"the model run at {ppm:+g} ppm failed (exit code {exit_code}); see {log}")
    training, loop, reason, ending = read_log(text, ppm, log)
    status = training.get("status")
    if status not in ("done", "refused"):
        raise RunError(f"the training program at {ppm:+g} ppm printed no status of done or refused; see {log}")
    if ending is None:
        raise RunError(f"the model run at {ppm:+g} ppm printed no word count; see {log}")
    if ending.group(1) != status:
        raise RunError(f"the training program at {ppm:+g} ppm printed status {status}, but the bench saw it "
                       f"{ending.group(1)}; see {log}")
    if (status == "refused") != (reason is not None):
        raise RunError(f"the training program at {ppm:+g} ppm printed status {status} "
                       f"{'without' if reason is None else 'with'} a refusal reason; see {log}")
    loop["bits_simulated"] = str(16 * int(ending.group(3)))
    if "violations" in loop and number(loop["violations"], int, "violations", ppm) != 0:
        raise RunError(f"the loop monitor found {loop['violations']} violations at {ppm:+g} ppm; see {log}")
    if status == "refused":
        training["refused"] = reason
        training["refused_cycles"] = ending.group(2)
    elif "dither_codes" not in loop or "violations" not in loop:
        raise RunError(f"the loop monitor measured nothing at {ppm:+g} ppm; see {log}")
    return training, loop


def run_lane(binary, params, folder, ppm, mode, traced=False):
    os.makedirs(folder, exist_ok=True)
    command = [binary, f"+params={params}", f"+ppm={ppm:g}", f"+mode={mode}", f"+tracking_words={TRACKING_WORDS}",
               f"+noise_mv={NOISE_MV:g}", f"+jitter_ps={JITTER_PS:g}", f"+seed={SEED}",
               f"+longest_cycles={LONGEST_CYCLES}"]
    if traced:
        command += ["+trace=trace.txt", "+scan=scan.txt"]
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = os.path.join(folder, "lane_tb.log")
    with open(log, "w") as handle:
        handle.write(done.stdout)
    return outcome_of(done.stdout, done.returncode, ppm, log)


def refused(run):
    return run[0]["status"] == "refused"


def run_offsets(binary, params, folder, traced=False):
    # every offset runs, a refused one too, since its refusal is the result
    runs = {}
    for ppm in OFFSETS_PPM:
        mode = "all" if ppm == 0 else "track"
        runs[ppm] = run_lane(binary, params, os.path.join(folder, f"ppm{ppm:+g}"), ppm, mode, traced and ppm == 0)
        training, loop = runs[ppm]
        if refused(runs[ppm]):
            stopped = ""
            if training.get("trained") == "0" and "train_us" in training:
                stopped = f" (train_busy cleared {training['train_us']} us after train_start)"
            print(f"model run at {ppm:+g} ppm: refused after {training['refused_cycles']} clk1g cycles, "
                  f"{training['refused']}{stopped}", file=sys.stderr)
        else:
            print(f"model run at {ppm:+g} ppm: trained in {training['train_us']} us, "
                  f"{training['tracking_errors']} errors in {training['tracking_bits']} bits, "
                  f"dither {loop['dither_codes']} codes", file=sys.stderr)
    return runs


def codes_found(runs):
    # the transistor lane takes its codes from the 0 ppm run, so a refusal there ends the lane bench
    still = runs[0.0][0]
    if refused(runs[0.0]):
        raise RunError(f"training at 0 ppm refused after {still['refused_cycles']} clk1g cycles "
                       f"({still['refused']}), so the transistor lane has no codes")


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
    # A refused run tracked no bit after a completed training and has no training time, and the
    # figures that the 0 ppm run alone gives stand only when it trained.
    trained = {ppm: run for ppm, run in runs.items() if not refused(run)}
    figures = {}
    if len(trained) == len(runs):
        figures["train_us"] = max(number(run[0].get("train_us"), float, "train_us", ppm) for ppm, run in runs.items())
    figures["tracking_errors"] = sum(number(run[0].get("tracking_errors"), int, "tracking_errors", ppm)
                                     for ppm, run in trained.items())
    figures["tracking_bits"] = min(number(run[0].get("tracking_bits"), int, "tracking_bits", ppm)
                                   if ppm in trained else 0 for ppm, run in runs.items())

    if 0.0 in trained:
        still, loop = trained[0.0]
        if "eye_height_mv" not in still:
            raise RunError("the 0 ppm run printed no scanned eye height")
        if direct_height <= 0:
            raise RunError("the model's direct eye is closed, so the scan has nothing to compare with")
        scanned = number(still["eye_height_mv"], float, "eye_height_mv", 0.0)
        figures.update({
            "scan_error_pct": abs(scanned - direct_height) / direct_height * 100,
            "scan_height_mv": scanned,
            "direct_height_mv": direct_height,
            "scan_width_ui": number(still.get("eye_width_ui"), float, "eye_width_ui", 0.0),
            "lock_to_centre_ps": number(loop.get("lock_to_centre_ps"), float, "lock_to_centre_ps", 0.0),
            "lock_to_centre_worst_ps": max(abs(number(run[1].get("lock_to_centre_ps"), float, "lock_to_centre_ps", ppm))
                                           for ppm, run in trained.items()),
            "dither_codes": max(number(run[1].get("dither_codes"), float, "dither_codes", ppm)
                                for ppm, run in trained.items()),
            "mean_pi_code": number(loop.get("mean_pi_code"), float, "mean_pi_code", 0.0),
        })
        figures["pi_code"] = int(round(figures["mean_pi_code"])) % 64
        figures["mean_dlev"] = number(loop.get("mean_dlev"), float, "mean_dlev", 0.0)
        figures["dlev_code"] = int(round(figures["mean_dlev"]))
    figures["bits_simulated"] = sum(number(run[1].get("bits_simulated"), int, "bits_simulated", ppm)
                                    for ppm, run in runs.items())
    figures["noise_mv"] = NOISE_MV
    figures["jitter_ps"] = JITTER_PS
    figures["refused_runs"] = len(runs) - len(trained)
    return figures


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
    runs = run_offsets(binary, params, folder, traced == "1")
    figures = {**figures_of(runs, height), **used}
    if not all(math.isfinite(value) for value in figures.values()):
        raise RunError("a figure of the model runs is not finite")
    report(figures)
    if figures["refused_runs"]:
        print("no train_us, since training refused at "
              + ", ".join(f"{ppm:+g} ppm" for ppm, run in runs.items() if refused(run)), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError, fit.FitError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
