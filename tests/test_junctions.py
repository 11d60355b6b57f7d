import ast
import glob
import math
import operator
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# one fin pitch (27 nm) by the 34 nm between gates, and the whole 122 nm edge of that
# rectangle (ASAP7 PDK Design Rule Manual, sections 3.3 to 3.5)
AREA_A_FIN = 918e-18
PERIMETER_A_FIN = 122e-9
RULE = {"asej": AREA_A_FIN, "adej": AREA_A_FIN, "psej": PERIMETER_A_FIN, "pdej": PERIMETER_A_FIN}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

# Subcircuit parameters take values from each of these starting points, so an expression
# that follows nfin through a parameter is checked at two unrelated points.
TRIALS = (2.0, 3.0)


class JunctionError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise JunctionError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def evaluate(text, names):
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    expression = re.sub(r"(\d)(meg|[tgkmunpfa])\b", lambda m: f"{m.group(1)}*{SUFFIXES[m.group(2)]!r}",
                        text[1:-1].lower())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise JunctionError(f"garbled expression: {text}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return names(node.id)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise JunctionError(f"unsupported expression: {text}")

    return walk(tree)


def logical_lines(path):
    lines = []
    with open(path) as deck:
        for number, raw in enumerate(deck, start=1):
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number, line))
    return lines


def check_devices(path):
    """Return the number of devices in path whose junctions follow the rule, or raise."""
    devices = 0
    for number, line in logical_lines(path):
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("n"):
            continue
        if not any(re.fullmatch(r"[np]mos_\w+", token.lower()) for token in tokens[1:]):
            continue
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line.lower()))
        where = f"{os.path.basename(path)} line {number} ({tokens[0]})"
        if "nfin" not in parameters:
            raise JunctionError(f"{where}: no nfin")
        for key in RULE:
            if key not in parameters:
                raise JunctionError(f"{where}: no {key}")
        for start in TRIALS:
            seen = {}

            def names(name):
                if name not in seen:
                    seen[name] = start + 0.37 * len(seen)
                return seen[name]

            try:
                fins = evaluate(parameters["nfin"], names)
                for key, rule in RULE.items():
                    value = evaluate(parameters[key], names)
                    if not math.isclose(value, rule * fins, rel_tol=1e-9, abs_tol=0.0):
                        raise JunctionError(f"{where}: {key}={parameters[key]} is not {rule:g} times nfin={fins:g}")
            except ZeroDivisionError as error:
                raise JunctionError(f"{where}: {error}") from error
        devices += 1
    return devices


def project_decks(pattern):
    paths = sorted(glob.glob(os.path.join(ROOT, pattern)))
    assert paths, f"no deck matches {pattern}"
    return paths


@pytest.mark.parametrize("path", project_decks("circuits/*.sp"), ids=os.path.basename)
def test_circuit_devices_follow_rule(path):
    check_devices(path)


def test_circuits_hold_devices():
    assert sum(check_devices(path) for path in project_decks("circuits/*.sp")) > 300


@pytest.mark.parametrize("path", project_decks("benches/*.sp") + project_decks("benches/*.inc"),
                         ids=os.path.basename)
def test_bench_devices_follow_rule(path):
    check_devices(path)


def test_known_deck_counts_every_device():
    # literal fins, numbers with suffixes, a parameter, and a scaled parameter on a continued line
    assert check_devices(os.path.join(CASES, "junctions_good.sp")) == 4


@pytest.mark.parametrize("name, message", [
    ("junctions_missing.sp", "no pdej"),
    ("junctions_doubled.sp", "asej"),
    ("junctions_swapped.sp", "psej"),
    ("junctions_unscaled.sp", "adej"),
    ("junctions_garbled.sp", "garbled"),
    ("junctions_no_fins.sp", "no nfin"),
])
def test_bad_deck_fails(name, message):
    with pytest.raises(JunctionError, match=message):
        check_devices(os.path.join(CASES, name))


def test_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        check_devices(os.path.join(CASES, "junctions_absent.sp"))
