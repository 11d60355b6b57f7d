import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from bench_setup import take_priority  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "reumon.sdc")
PLATFORM = "asap7"
DESIGN = "reumon_logic"
VARIANT = "reumon"

# The routed layout came out byte for byte the same with three threads as with four, so the flow
# takes every core that it is given.
CORES = len(os.sched_getaffinity(0))

CORNERS = (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES"))
DERATE = 0.05
PAIR_FROM = "u_word_pair.*"
PAIR_TO = "u_word_capture.*"

# OpenSTA reports a slack of 1e30 seconds when no path is constrained
UNCONSTRAINED_S = 1e-3

STA_SCRIPT = """\
foreach library {{{libraries}}} {{
    read_liberty $library
}}
read_db {{{odb}}}
set ::clock_tree_built 1
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set_propagated_clock [all_clocks]
{derate}
puts "reumon_sta period_s [sta::time_ui_sta [get_property [get_clocks clk1g] period]]"
puts "reumon_sta setup_slack_s [sta::worst_slack_cmd max]"
puts "reumon_sta hold_slack_s [sta::worst_slack_cmd min]"

# the 1:2 stage feeds the enabled capture registers and keeps one cycle
set pair_paths [find_timing_paths -from [get_cells {{{pair_from}}}] -to [get_cells {{{pair_to}}}] \\
    -path_delay max -group_path_count 10000 -endpoint_path_count 1]
foreach path $pair_paths {{
    puts "reumon_sta pair_required_s [$path data_required_time]"
}}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
puts "reumon_sta done"
"""


class FlowError(Exception):
    pass


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {what} {path}: {error}")


def count_drc(path):
    # the detailed router writes each marker as its type, its sources and its box, and nothing when clean
    text = read_text(path, "the route's DRC report")
    markers = boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            markers += 1
        elif re.match(r"^\s+srcs:", line):
            pass
        elif re.match(r"^\s+bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$", line):
            boxes += 1
        else:
            raise FlowError(f"unparsed line in {path}: {line.strip()!r}")
    if boxes != markers:
        raise FlowError(f"{path} has {markers} markers but {boxes} boxes")
    return markers


def last_count(text, pattern, path, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"{path} gives no count of {what}")
    return int(found[-1])


def route_counts(log_path):
    # the router's last count and the antenna check after routing, from the route stage's log
    text = read_text(log_path, "the route log")
    drc = last_count(text, r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_path, "route violations")
    antennas = last_count(text, r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", log_path,
                          "antenna net violations")
    return drc, antennas


def parse_sta(text, corner):
    figures = {"pair_required_s": []}
    done = False
    for line in text.splitlines():
        if not line.startswith("reumon_sta "):
            continue
        fields = line.split()
        if len(fields) == 2 and fields[1] == "done":
            done = True
            continue
        if len(fields) != 3 or fields[1] not in ("period_s", "setup_slack_s", "hold_slack_s", "pair_required_s"):
            raise FlowError(f"unparsed line from the {corner} session: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"unparsed value from the {corner} session: {line!r}")
        if value != value:
            raise FlowError(f"the {corner} session reports {fields[1]} as not a number")
        if fields[1] == "pair_required_s":
            figures["pair_required_s"].append(value)
        elif fields[1] in figures:
            raise FlowError(f"the {corner} session reports {fields[1]} twice")
        else:
            figures[fields[1]] = value
    if not done:
        raise FlowError(f"the {corner} session stopped before its end")
    for key in ("period_s", "setup_slack_s", "hold_slack_s"):
        if key not in figures:
            raise FlowError(f"the {corner} session reports no {key}")
    for key in ("setup_slack_s", "hold_slack_s"):
        if abs(figures[key]) >= UNCONSTRAINED_S:
            raise FlowError(f"the {corner} session finds no constrained path for {key}")
    if not figures["pair_required_s"]:
        raise FlowError(f"the {corner} session finds no path from {PAIR_FROM} to {PAIR_TO}")
    return figures


def latest_pair_required(sessions):
    # a two-cycle exception shows as the largest required time, so the latest of every corner is taken
    latest = None
    for corner, figures in sessions.items():
        for required in figures["pair_required_s"]:
            if latest is None or required > latest[1]:
                latest = (corner, required)
    if latest is None:
        raise FlowError("no session reports a 1:2 stage path")
    return latest


def check_pair(sessions):
    corner, required = latest_pair_required(sessions)
    period = sessions[corner]["period_s"]
    if period <= 0:
        raise FlowError(f"clock period {period} s is not positive")
    cycles = required / period
    if cycles >= 1.5:
        raise FlowError(f"a 1:2 stage path is required at {required * 1e9:.3f} ns at {corner}, {cycles:.2f} periods, "
                        f"where it must have one cycle")
    return corner, required, period


def figure_lines(violations, sessions):
    lines = [f"violations = {violations}"]
    for corner, _ in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {sessions[corner]['setup_slack_s'] * 1e9:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {sessions[corner]['hold_slack_s'] * 1e9:.4f}")
    return lines


def sdc_derates(path):
    lines = read_text(path, "the constraints").splitlines()
    return any(re.match(r"^\s*set_timing_derate\b", line) for line in lines)


def flow_variables(names):
    command = ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}"]
    command += [f"print-{name}" for name in names]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise FlowError(f"the flow does not give its variables:\n{done.stdout[-2000:]}")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}: (.*)$", done.stdout)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"the flow gives no value for {name}")
        values[name] = found[0].split()
    return values


def run_flow(work):
    log = os.path.join(work, "flow.log")
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"]
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        tail = read_text(log, "the flow's log")[-3000:]
        raise FlowError(f"the flow stopped with exit code {done.returncode}; see {log}\n{tail}")


def run_sta(work, corner, libraries, derate):
    results = os.path.join(work, "results", PLATFORM, DESIGN, VARIANT)
    odb, spef = os.path.join(results, "6_final.odb"), os.path.join(results, "6_final.spef")
    for path in (odb, spef, SDC):
        if not os.path.isfile(path):
            raise FlowError(f"{path} is missing, so the {corner} corner cannot be timed")
    derate_lines = ""
    if derate:
        derate_lines = f"set_timing_derate -early {1 - DERATE:.2f}\nset_timing_derate -late {1 + DERATE:.2f}"
    script = os.path.join(work, f"sta_{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(libraries=" ".join(libraries), odb=odb, sdc=SDC, spef=spef, derate=derate_lines,
                                       pair_from=PAIR_FROM, pair_to=PAIR_TO))
    log = os.path.join(work, f"sta_{corner}.log")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    with open(log, "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"the {corner} session ended with exit code {done.returncode}; see {log}")
    return parse_sta(done.stdout, corner)


def main():
    parser = argparse.ArgumentParser(description="the logic through the stock flow, timed at the slow and fast corner")
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR, or build/flow)")
    arguments = parser.parse_args()
    # the detailed route, some 1,600 CPU s, would otherwise be the sign-off's last run
    take_priority("flow")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    work = arguments.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    # every run starts from synthesis
    for kind in ("results", "reports", "logs", "objects"):
        shutil.rmtree(os.path.join(work, kind, PLATFORM, DESIGN, VARIANT), ignore_errors=True)

    started, wall = cpu_seconds(), time.monotonic()
    run_flow(work)
    flowed, flow_wall = cpu_seconds(), time.monotonic()

    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    drc = count_drc(os.path.join(reports, "5_route_drc.rpt"))
    logged, antennas = route_counts(os.path.join(logs, "5_2_route.log"))
    if logged != drc:
        raise FlowError(f"the route log counts {logged} violations and its report {drc}")

    libraries = flow_variables([name for _, name in CORNERS])
    derate = not sdc_derates(SDC)
    sessions = {corner: run_sta(work, corner, libraries[name], derate) for corner, name in CORNERS}
    timed = cpu_seconds()

    corner, required, period = check_pair(sessions)
    paths = sum(len(figures["pair_required_s"]) for figures in sessions.values())
    print(f"1:2 stage: {paths} paths at both corners, the latest required at {required * 1e9:.3f} ns at {corner}, "
          f"one cycle of {period * 1e9:.3f} ns")
    print(f"derate: {'5% early and late, set in the timing sessions' if derate else 'from the constraints'}")
    print(f"route: {drc} DRC markers, {antennas} antenna net violations")
    print(f"flow: {flowed - started:.0f} CPU s and {flow_wall - wall:.0f} s wall with {CORES} cores, "
          f"timing sessions {timed - flowed:.0f} CPU s")
    for line in figure_lines(drc + antennas, sessions):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
