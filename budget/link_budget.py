import argparse
import csv
import math
import os
import re
import sys
from dataclasses import dataclass

TYPICAL = "tt_0v70_25c"
SLOW = "ss_0v665_125c"

UNIT_INTERVAL_PS = 62.5
CLOCK_PERIOD_PS = 2 * UNIT_INTERVAL_PS
PI_CODES = 64
CODE_PS = CLOCK_PERIOD_PS / PI_CODES
NYQUIST_HZ = 8e9

# channel at 8 GHz and CTLE boost (dB)
STRIPLINE_DB = 13.0
PACKAGE_DB = 1.5
VIA_STUB_DB = 1.5
CHANNEL_DB = 16.0
BOOST_TYPICAL_DB = 12.0
BOOST_SLOW_DB = 10.0

# front end at slow, every passive 15% high
REFERENCE_OHM = 50.0
TERMINATION_SLOW_OHM = 57.5
PAD_SLOW_F = 230e-15
RETURN_LOSS_DB = 10.0

# slicer offset (mV), the pair's sigma falling with the square root of its fins
SIGMA_TWO_FIN_PAIR_MV = 10.0
INPUT_FINS = 24
LATCH_SIGMA_MV = 3.0
DESIGN_SIGMA_MV = 4.2
SENSITIVITY_MV = 10.0
DECISION_LEVEL_MV = 23.0
EYE_DESIGN_MVPPD = 90.0

# timing at slow, one side (ps)
TIMING_PS = {
    "quantisation": 1.0,
    "clock spacing": 1.0,
    "aperture": 2.0,
    "model to transistor": 3.0,
    "dither": 3.0,
}

# the review's case M2 at slow: lock offset, half the spacing error, half the dither, aperture, model to lane
REVIEW_M2_PS = (9.3, 9.25, 3.4, 1.0, 0.7)
REVIEW_M2_HALF_WIDTH_PS = 20.6

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class BudgetError(Exception):
    pass


def return_loss_db(resistance, capacitance, frequency=NYQUIST_HZ, reference=REFERENCE_OHM):
    impedance = 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)
    reflection = (impedance - reference) / (impedance + reference)
    return -20 * math.log10(abs(reflection))


def capacitance_for(loss_db, resistance, frequency=NYQUIST_HZ, reference=REFERENCE_OHM):
    # R parallel C a side, solved for |reflection| = 10^(-loss/20)
    squared = 10 ** (-loss_db / 10)
    numerator = squared * (resistance + reference) ** 2 - (resistance - reference) ** 2
    if numerator < 0:
        raise BudgetError(f"{resistance:g} ohm alone gives less than {loss_db:g} dB of return loss")
    ratio = math.sqrt(numerator / (reference ** 2 * (1 - squared)))
    return ratio / (2 * math.pi * frequency * resistance)


def pair_sigma_mv(fins):
    return SIGMA_TWO_FIN_PAIR_MV / math.sqrt(fins / 2)


def design_sigma_mv(pair_mv, latch_mv):
    return math.hypot(pair_mv, latch_mv)


def decision_level_mv(sigma_mv, sensitivity_mv=SENSITIVITY_MV):
    return 3 * sigma_mv + sensitivity_mv


def timing_sum_ps(items):
    return sum(items.values())


@dataclass
class Figure:
    value: float
    source: str


class Run:
    def __init__(self, path, wire=1):
        self.path = path
        self.wire = wire
        self.rows = read_values(path)
        self.spec = os.path.dirname(os.path.abspath(path))
        self.logs = {}

    def row(self, name, corner, worst):
        found = []
        for row in self.rows:
            # a row with settings of its own, such as a crossing's temperature, is not the corner's figure
            tag_corner, tag_wire, settings = split_where(row["where"])
            if tag_corner == corner and tag_wire == self.wire and not settings and row["row"] in (name, f"{name}_wire2"):
                found.append(row["value"])
        if not found:
            return None
        return Figure(worst(found), f"row {name}, {corner} wire={self.wire:g}")

    def printed(self, benches, name, corner):
        for bench in benches:
            figures = self.bench_figures(bench, corner)
            if figures is None or name not in figures:
                continue
            values = set(figures[name])
            if len(values) > 1:
                raise BudgetError(f"{bench} at {corner} prints {name} {len(values)} times with different values")
            return Figure(values.pop(), f"{bench} bench, {corner} wire={self.wire:g}")
        return None

    def bench_figures(self, bench, corner):
        key = (bench, corner)
        if key not in self.logs:
            self.logs[key] = None
            folder = bench_folder(os.path.join(self.spec, bench), corner, self.wire)
            if folder:
                for log in ("command.log", "post.log"):
                    if os.path.isfile(os.path.join(folder, log)):
                        self.logs[key] = read_printed(os.path.join(folder, log))
                        break
        return self.logs[key]


def read_values(path):
    if not os.path.isfile(path):
        raise BudgetError(f"{path} does not exist")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or [field.strip() for field in lines[0]] != VALUES_HEADER:
        raise BudgetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise BudgetError(f"{path} line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, fields))
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise BudgetError(f"{path} line {number}: value '{row['value']}' is not a number") from None
        if not math.isfinite(row["value"]):
            raise BudgetError(f"{path} line {number}: value {row['value']} is not finite")
        split_where(row["where"], f"{path} line {number}")
        rows.append(row)
    if not rows:
        raise BudgetError(f"{path} holds no rows")
    return rows


def split_where(where, context="where"):
    # a corner, then any settings of the row's own at, such as wire=2 or temp=-40
    corner, *settings = where.split() or [""]
    values = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        try:
            values[name] = float(value)
        except ValueError:
            raise BudgetError(f"{context}: cannot read '{where}' as a corner and its settings") from None
        if not (equals and name.isidentifier()):
            raise BudgetError(f"{context}: cannot read '{where}' as a corner and its settings")
    if not corner:
        raise BudgetError(f"{context}: names no corner")
    wire = values.pop("wire", 1.0)
    return corner, wire, values


def bench_folder(bench, corner, wire):
    if not os.path.isdir(bench):
        return None
    for name in sorted(os.listdir(bench)):
        if name == corner and wire == 1:
            return os.path.join(bench, name)
        match = re.fullmatch(rf"{re.escape(corner)}_wire_([0-9.]+)", name)
        if match and float(match.group(1)) == wire:
            return os.path.join(bench, name)
    return None


def read_printed(path):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = re.fullmatch(r"(\w+) = (.*)", line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise BudgetError(f"{path} line {number}: {match.group(1)} = '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise BudgetError(f"{path} line {number}: {match.group(1)} is not finite")
            figures.setdefault(match.group(1), []).append(value)
    return figures


@dataclass
class Line:
    item: str
    unit: str
    plan: float
    bound: float = None
    sense: str = "max"
    measured: Figure = None
    missing: str = None

    def status(self):
        if self.missing:
            return f"no figure ({self.missing})"
        if self.measured is None or self.bound is None:
            return ""
        if self.sense == "max":
            inside = self.measured.value <= self.bound
        else:
            inside = self.measured.value >= self.bound
        return "within" if inside else "outside"


def scaled(figure, factor, source=None):
    if figure is None:
        return None
    return Figure(figure.value * factor, source or figure.source)


def loss_lines(run):
    channel = STRIPLINE_DB + PACKAGE_DB + VIA_STUB_DB
    lines = [
        Line("channel loss at 8 GHz, stripline 13, package 1.5, via stub 1.5", "dB", channel, CHANNEL_DB,
             missing="no row measures the channel" if run else None),
        Line("CTLE boost at typical", "dB", BOOST_TYPICAL_DB, BOOST_TYPICAL_DB, "min"),
        Line("CTLE boost at slow", "dB", BOOST_SLOW_DB, BOOST_SLOW_DB, "min"),
        Line("loss left after the boost at slow", "dB", channel - BOOST_SLOW_DB),
    ]
    if run:
        for line, corner in ((lines[1], TYPICAL), (lines[2], SLOW)):
            line.measured = run.row("ctle_boost", corner, min)
            if line.measured is None:
                line.missing = f"no ctle_boost row at {corner}"
    return lines


def return_loss_lines(run):
    limit = capacitance_for(RETURN_LOSS_DB, TERMINATION_SLOW_OHM)
    lines = [
        Line("return loss at slow with the pads alone (57.5 ohm, 230 fF)", "dB",
             return_loss_db(TERMINATION_SLOW_OHM, PAD_SLOW_F), RETURN_LOSS_DB, "min"),
        Line("capacitance a side for 10 dB at 8 GHz", "fF", limit * 1e15, limit * 1e15),
        Line("allowance for the CTLE input and wiring", "fF", (limit - PAD_SLOW_F) * 1e15, (limit - PAD_SLOW_F) * 1e15),
    ]
    if run:
        measured = run.row("return_loss", SLOW, min)
        if measured is None:
            for line in lines:
                line.missing = f"no return_loss row at {SLOW}"
        else:
            lines[0].item = "return loss at slow"
            lines[0].measured = measured
            try:
                side = capacitance_for(measured.value, TERMINATION_SLOW_OHM) * 1e15
            except BudgetError as error:
                lines[1].missing = lines[2].missing = f"no R parallel C fits the measured figure, {error}"
            else:
                lines[1].measured = Figure(side, f"R parallel C fitted to {measured.source}")
                lines[2].measured = Figure(side - PAD_SLOW_F * 1e15, "the same less 230 fF")
    return lines


def offset_lines(run):
    pair = pair_sigma_mv(INPUT_FINS)
    sigma = design_sigma_mv(pair, LATCH_SIGMA_MV)
    lines = [
        Line(f"input pair of {INPUT_FINS} fins", "mV", pair),
        Line("latch", "mV", LATCH_SIGMA_MV),
        Line("slicer offset sigma", "mV", sigma, DESIGN_SIGMA_MV),
        Line("3 sigma plus 10 mV sensitivity", "mV", decision_level_mv(sigma), DECISION_LEVEL_MV),
        Line("eye half-height at slow", "mV", EYE_DESIGN_MVPPD / 2, DECISION_LEVEL_MV, "min"),
    ]
    if run:
        measured = run.row("slicer_offset", TYPICAL, max)
        if measured is None:
            lines[2].missing = lines[3].missing = f"no slicer_offset row at {TYPICAL}"
        else:
            lines[2].measured = measured
            lines[3].measured = Figure(decision_level_mv(measured.value), f"3 times {measured.source}, plus 10 mV")
        lines[4].measured = scaled(run.row("eye_height", SLOW, min), 0.5)
        if lines[4].measured is None:
            lines[4].missing = f"no eye_height row at {SLOW}"
    return lines


def timing_lines(run):
    items = dict(TIMING_PS)
    lines = [Line(name, "ps", value, value) for name, value in items.items()]
    lines.append(Line("sum of the items", "ps", timing_sum_ps(items), timing_sum_ps(items)))
    if not run:
        lines.append(Line("lock-to-centre offset", "ps", math.nan))
        return lines

    step = run.row("pi_step", SLOW, max)
    spacing = run.row("clock_spacing_3sigma", SLOW, max)
    dither = run.printed(("model", "lane"), "dither_codes", SLOW)
    transistor = run.printed(("model", "lane"), "transistor_eye_centre_ps", SLOW)
    model = run.printed(("model", "lane"), "model_eye_centre_ps", SLOW)
    lock = run.printed(("model", "lane"), "lock_to_centre_worst_ps", SLOW)
    width = run.printed(("eye",), "width_23mv_ui", SLOW)

    measured = {
        "quantisation": scaled(step, CLOCK_PERIOD_PS / 360 / 2, f"half the largest step, {step.source}" if step else None),
        "clock spacing": scaled(spacing, 0.5, f"half of {spacing.source}" if spacing else None),
        "aperture": None,
        "model to transistor": Figure(abs(model.value - transistor.value), f"eye centres of the fit, {model.source}")
        if model and transistor else None,
        "dither": scaled(dither, CODE_PS / 2, f"half the peak to peak, {dither.source}" if dither else None),
    }
    reasons = {
        "quantisation": f"no pi_step row at {SLOW}",
        "clock spacing": f"no clock_spacing_3sigma row at {SLOW}",
        "aperture": "no bench measures an aperture width",
        "model to transistor": f"no eye centres printed by the model bench at {SLOW}",
        "dither": f"no dither_codes printed by the model bench at {SLOW}",
    }
    total = 0.0
    planned = []
    for line in lines[:-1]:
        line.measured = measured[line.item]
        if line.measured is None:
            line.missing = reasons[line.item]
            planned.append(line.item)
            total += line.plan
        else:
            total += line.measured.value
    source = "measured items" + (f", with {' and '.join(planned)} at the plan's figure" if planned else "")
    lines[-1].measured = Figure(total, source)

    if lock is None:
        lines.append(Line("lock-to-centre offset", "ps", math.nan, missing=f"no lock_to_centre_worst_ps at {SLOW}"))
        return lines
    lines.append(Line("lock-to-centre offset", "ps", lock.value, measured=lock))
    plan_total = timing_sum_ps(items) + lock.value
    total_line = Line("sum with the lock-to-centre offset", "ps", plan_total,
                      measured=Figure(total + lock.value, source + ", and the offset"))
    width_line = Line("half-width where the slow eye clears 23 mV", "ps", plan_total, plan_total, "min")
    if width is None:
        total_line.missing = width_line.missing = f"no width_23mv_ui printed by the eye bench at {SLOW}"
    else:
        half = width.value * UNIT_INTERVAL_PS / 2
        width_line.measured = Figure(half, f"half of {width.source}")
        total_line.bound = half
    lines += [total_line, width_line]
    return lines


def review_line():
    return Line("the review's case M2 at slow, against its 20.6 ps", "ps", sum(REVIEW_M2_PS), REVIEW_M2_HALF_WIDTH_PS,
                measured=Figure(sum(REVIEW_M2_PS), "the review's figures"))


def budget(run=None):
    sections = {
        "Loss": loss_lines(run),
        "Return loss": return_loss_lines(run),
        "Slicer offset": offset_lines(run),
        "Timing at slow, one side": timing_lines(run),
    }
    if run:
        sections["Timing at slow, one side"].append(review_line())
    return sections


def number(value):
    if math.isnan(value):
        return "from the model"
    return f"{value:.2f}"


def print_budget(sections, run=None, stream=sys.stdout):
    if run:
        print(f"measured figures from {run.path}, wire={run.wire:g}", file=stream)
    else:
        print("no values.csv given, so the budget alone", file=stream)
    columns = f"  {'item':<62} {'plan':>14}    " + (f" {'measured':>9} {'bound':<17} status" if run else "")
    for title, lines in sections.items():
        print(f"\n{title}\n{columns.rstrip()}", file=stream)
        for line in lines:
            unit = "" if math.isnan(line.plan) else line.unit
            fields = [f"  {line.item:<62}", f"{number(line.plan):>14} {unit:<3}"]
            if run:
                bound = "" if line.bound is None else f"{'at most' if line.sense == 'max' else 'at least'} {line.bound:.2f}"
                measured = "" if line.measured is None else f"{line.measured.value:.2f}"
                fields += [f"{measured:>9}", f"{bound:<17}", line.status()]
                if line.measured is not None:
                    fields.append(f"({line.measured.source})")
            print(" ".join(fields).rstrip(), file=stream)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the link budget, and a signoff run's figures beside it")
    parser.add_argument("--values", help="spec/values.csv of a signoff run or of a signoff sim out folder")
    parser.add_argument("--wire", type=float, default=1.0, help="wire load of the figures to read (1 or 2)")
    options = parser.parse_args(arguments)
    try:
        run = Run(options.values, options.wire) if options.values else None
        print_budget(budget(run), run)
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
