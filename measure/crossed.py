import argparse
import re
import sys
from pathlib import Path

from measure.waveform import MeasureError

# figures of benches that no row reads, kept beside the rows' results
EXTRA_FIGURES = {
    "slicer_ref": ["gain_error", "gain_monitor", "dlev_step_mv", "mlev_step_mv"],
    "demux": ["errors", "mon_errors", "words"],
    "pi": ["lost_edges", "extra_edges"],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.{NUMBER}(?:\(sigma [^)]*\))?)?")
ROW = re.compile(rf"row (\w+), ([a-z ]+): ({NUMBER}) ?(\S*) \((.*?)\) at (.+)")


def read_number_file(path, count):
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the run did not finish")
    words = path.read_text().split()
    if len(words) != count:
        raise MeasureError(f"{path} holds {len(words)} fields, not {count}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number: {' '.join(words)}") from None


def summary_figures(text):
    # "a=1, b=2" as signoff sim prints a completed run, and nothing else
    figures = {}
    for part in text.split(", "):
        part = re.sub(r" and \d+ more$", "", part)
        match = FIGURE.fullmatch(part)
        if not match:
            return None
        figures[match[1]] = float(match[2])
    return figures


def read_run(folder):
    folder = Path(folder)
    bench, crossing = folder.parent.name, folder.name
    exit_code = int(read_number_file(folder / "exit.txt", 1)[0])
    user, system = read_number_file(folder / "cpu.txt", 2)
    log = folder / "sim.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    lines = log.read_text().splitlines()

    label = re.compile(rf"{re.escape(bench)} {re.escape(crossing)}(?: \S+=\S+)*: (.*)")
    summaries = [match[1] for match in map(label.fullmatch, lines) if match]
    if not summaries:
        raise MeasureError(f"{log} has no summary of a {bench} run at {crossing}")
    figures = {}
    for text in summaries:
        found = summary_figures(text)
        if found is None:
            raise MeasureError(f"the {bench} run at {crossing} failed: {text}")
        figures.update(found)

    rows = []
    for line in lines:
        if not line.startswith("row "):
            continue
        if ", not measured: " in line:
            raise MeasureError(f"the {bench} run at {crossing} measured nothing: {line}")
        match = ROW.fullmatch(line)
        if not match:
            raise MeasureError(f"{log} has a row line that is not understood: {line}")
        name, status, value, unit, limit, where = match.groups()
        if not where.startswith(crossing):
            raise MeasureError(f"row {name} in {log} was judged at {where}, not at {crossing}")
        rows.append({"name": name, "status": status, "value": float(value), "unit": unit, "limit": limit,
                     "where": where})
    if len({row["where"] for row in rows}) > 1:
        raise MeasureError(f"the rows in {log} were judged at more than one point: "
                           + ", ".join(sorted({row["where"] for row in rows})))
    if exit_code not in (0, 1) or exit_code == 1 and all(row["status"].startswith("met") for row in rows):
        raise MeasureError(f"signoff sim of {bench} at {crossing} exited with {exit_code} and no missed row")

    extra = {}
    for name in EXTRA_FIGURES.get(bench, []):
        if name not in figures:
            raise MeasureError(f"the {bench} run at {crossing} printed no {name}")
        extra[name] = figures[name]
    return {"bench": bench, "crossing": crossing, "rows": rows, "extra": extra, "cpu": user + system}


def row_text(names, row):
    value = f"{row['value']:.4g} {row['unit']}".strip()
    return f"{' and '.join(names)} {value} ({row['limit']}, {row['status']})"


def table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing", "     - Figures",
             "     - CPU s"]
    for run in runs:
        if "failure" in run:
            figures = f"failed to run: {run['failure']}"
            cpu = ""
        else:
            # rows that read one figure against one limit, such as a row and its _wire2 twin under
            # --at wire=1, are listed once under all their names
            seen = {}
            for row in run["rows"]:
                key = (row["value"], row["unit"], row["limit"], row["status"])
                seen.setdefault(key, ([], row))[0].append(row["name"])
            figures = "; ".join([row_text(names, row) for names, row in seen.values()]
                                + [f"{name} {value:.4g}" for name, value in run["extra"].items()])
            cpu = f"{run['cpu']:.1f}"
        lines += [f"   * - {run['bench']}", f"     - {run['crossing']}", f"     - {figures or 'none'}",
                  f"     - {cpu}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="collect the crossed-corner runs of signoff sim into a table")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    runs, failed = [], 0
    for folder in args.folders:
        try:
            runs.append(read_run(folder))
        except MeasureError as error:
            runs.append({"bench": Path(folder).parent.name, "crossing": Path(folder).name, "failure": str(error)})
            failed += 1
    text = table(runs)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text)
    total = sum(run.get("cpu", 0) for run in runs)
    print(f"{len(runs)} runs, {failed} failed to run, {total:.0f} CPU s")
    missed = [f"{run['bench']} {run['crossing']} {row['name']}" for run in runs for row in run.get("rows", [])
              if row["status"].startswith("missed")]
    if missed:
        print("rows missed: " + ", ".join(missed))
    if failed:
        print(f"error: {failed} runs failed to run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
