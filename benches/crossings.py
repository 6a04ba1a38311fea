"""Table of the crossing runs: each row's figure against its limit, from the output of signoff sim."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# signoff shortens a long line of figures, so the whole set is read from the run's own log
FIGURES = re.compile(r"^(?P<bench>[a-z_]+) (?P<corner>[a-z0-9_]+): (?P<pairs>\S+=\S+(?:, \S+=\S+)*)(?P<more> and \d+ more)?$")
RUNS = re.compile(r"; runs in (?P<folder>\S+)$")
LOGGED = re.compile(r"^(?P<name>[a-z0-9_]+) = (?P<value>\S+)$")
ROW = re.compile(r"^row (?P<row>\S+), (?P<status>met|missed) on the (?:schematic|layout|extraction|extracted)\S*: "
                 r"(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<sense>at most|at least) (?P<limit>\S+)\) "
                 r"at (?P<corner>[a-z0-9_]+)$")
COST = ("bench_cpu_s", "bench_wall_s", "bench_time_points", "bench_workers")


class CrossingError(Exception):
    pass


@dataclass
class Row:
    name: str
    value: float
    unit: str
    sense: str
    limit: float
    met: bool


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict
    rows: list
    source: Path
    folder: Path


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{where}: {text!r} is not a number") from None
    if value != value:
        raise CrossingError(f"{where}: figure is nan")
    return value


def holds(value, sense, limit):
    return value <= limit if sense == "at most" else value >= limit


def logged_figures(folder, bench, corner):
    """Every figure that the bench printed, from its command log in the run folder."""
    log = folder / bench / corner / "command.log"
    if not log.is_file():
        raise CrossingError(f"no command log {log}")
    figures = {}
    for index, line in enumerate(log.read_text().splitlines(), 1):
        found = LOGGED.match(line)
        if found:
            figures[found["name"]] = number(found["value"], f"{log}:{index}")
    return figures


def parse(path):
    """The figures and judged rows of one run of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no output {path}")
    printed, rows, bench, corner, folder = None, [], None, None, None
    for index, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{index}"
        found = FIGURES.match(line)
        if found:
            if printed is not None:
                raise CrossingError(f"{where}: a second line of figures")
            bench, corner = found["bench"], found["corner"]
            printed = {}
            for pair in found["pairs"].split(", "):
                name, _, text = pair.partition("=")
                printed[name] = number(text, where)
            continue
        found = RUNS.search(line)
        if found:
            folder = Path(found["folder"])
            folder = folder if folder.is_absolute() else ROOT / folder
        if line.startswith("row ") and ", not measured: " in line:
            raise CrossingError(f"{where}: the bench did not run: {line.partition(', not measured: ')[2]}")
        if line.startswith("row "):
            found = ROW.match(line)
            if not found:
                raise CrossingError(f"{where}: unparsed row line: {line}")
            value, limit = number(found["value"], where), number(found["limit"], where)
            met = found["status"] == "met"
            if met != holds(value, found["sense"], limit):
                raise CrossingError(f"{where}: {found['row']} is marked {found['status']} against its own limit")
            if corner is not None and found["corner"] != corner:
                raise CrossingError(f"{where}: row at {found['corner']} in a run of {corner}")
            rows.append(Row(found["row"], value, (found["unit"] or "").strip(), found["sense"], limit, met))
    if printed is None:
        raise CrossingError(f"{path}: no figures, so the bench did not run")
    if not rows:
        raise CrossingError(f"{path}: no row was judged")
    if folder is None:
        raise CrossingError(f"{path}: no run folder named")
    figures = logged_figures(folder, bench, corner)
    for name, value in printed.items():
        if name not in figures or abs(figures[name] - value) > 1e-4 * max(abs(value), 1e-12):
            raise CrossingError(f"{path}: {name} printed as {value:g} is not in the run's log as such")
    missing = [name for name in COST if name not in figures]
    if missing:
        raise CrossingError(f"{path}: no {', '.join(missing)}")
    return Run(bench, corner, figures, rows, path, folder)


def table(runs):
    lines = [f"{'crossing':<10} {'bench':<6} {'row':<22} {'figure':>10} {'limit':>16}  status"]
    for run in runs:
        for row in run.rows:
            limit = f"{'<=' if row.sense == 'at most' else '>='} {row.limit:g} {row.unit}".rstrip()
            status = "met" if row.met else "MISSED"
            lines.append(f"{run.corner:<10} {run.bench:<6} {row.name:<22} {row.value:>10.4g} {limit:>16}  {status}")
        cost = run.figures
        lines.append(f"{run.corner:<10} {run.bench:<6} {'cpu, wall, points':<22} "
                     f"{cost['bench_cpu_s']:.0f} s, {cost['bench_wall_s']:.0f} s, {cost['bench_time_points']:.0f} "
                     f"points on {cost['bench_workers']:.0f} workers, {os.path.relpath(run.folder.parent, ROOT)}")
    misses = sum(not row.met for run in runs for row in run.rows)
    lines.append(f"{len(runs)} runs, {misses} rows missed")
    return "\n".join(lines)


def main(paths):
    if not paths:
        print("usage: crossings.py OUTPUT...", file=sys.stderr)
        return 2
    runs, failures = [], []
    for path in paths:
        try:
            runs.append(parse(path))
        except CrossingError as error:
            failures.append(str(error))
    if runs:
        print(table(runs))
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
