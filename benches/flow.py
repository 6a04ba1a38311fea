"""Route violations and worst slack of pilqa_ctrl through the kit's stock OpenROAD flow at its slow and fast
corners."""

import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from deck import BenchError, cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STEP_FOLDER = Path("sky130hd") / "pilqa_ctrl" / "base"

# the stock metrics keep six significant digits and the corner report four decimals
AGREEMENT_NS = 1e-3

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+\.\d+) (\S+) (\S+)$")


class FlowError(BenchError):
    pass


def work_folder():
    """The flow's own folder: under the bench's run folder in signoff, under build/ otherwise."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        if not Path(folder).is_dir():
            raise FlowError(f"SIGNOFF_DIR names no folder: {folder}")
        return Path(folder) / "flow"
    return ROOT / "build" / "flow"


def report_paths(work):
    """Route metrics, final metrics and the corner report of a flow run in work."""
    return (work / "logs" / STEP_FOLDER / "5_2_route.json",
            work / "logs" / STEP_FOLDER / "6_report.json",
            work / "reports" / STEP_FOLDER / "6_corner_slack.rpt")


def run_flow(work, script=SCRIPT):
    """Run the flow script into work."""
    # no machine slot is taken: signoff already holds a core for this bench and nproc gives the flow that one,
    # and a wait for a slot behind the other benches' runs would count against the bench's 10 minutes
    try:
        result = subprocess.run(["bash", str(script), str(work)], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise FlowError(f"cannot run {script}: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"{script.name} exited with code {result.returncode}: {result.stderr.strip()[-2000:]}")


def flow_threads():
    """Threads that the flow's tools use, which its configuration takes from nproc."""
    try:
        result = subprocess.run(["nproc"], capture_output=True, text=True, check=True)
        return int(result.stdout)
    except (OSError, subprocess.CalledProcessError, ValueError):
        raise FlowError("nproc gave no thread count") from None


def read_metrics(path):
    """Metrics of one flow step from its JSON file."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise FlowError(f"missing report {path}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled report {path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"garbled report {path}: not a table of metrics")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {key} is not a number: {value!r}")
    return value


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value != int(value) or value < 0:
        raise FlowError(f"{source}: {key} is not a count: {value!r}")
    return int(value)


def route_violations(route, source="route report"):
    """Design rule violations left by the detailed router plus nets that break the antenna rule."""
    if count(route, "detailedroute__flow__errors__count", source):
        raise FlowError(f"{source}: the detailed router reported errors")
    return (count(route, "detailedroute__route__drc_errors", source)
            + count(route, "detailedroute__antenna__violating__nets", source))


def corner_slacks(final, source="final report"):
    """Worst setup and hold slack of each corner, checked against the flow's own worst over both."""
    if count(final, "finish__flow__errors__count", source):
        raise FlowError(f"{source}: the final report step reported errors")
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = {check: number(final, f"finish__timing__{check}__ws__corner:{corner}", source)
                          for check in ("setup", "hold")}
    for check in ("setup", "hold"):
        stock = number(final, f"finish__timing__{check}__ws", source)
        own = min(slacks[corner][check] for corner in CORNERS)
        if abs(stock - own) > AGREEMENT_NS:
            raise FlowError(f"{source}: worst {check} slack {stock} ns, but the corners give {own} ns")
    return slacks


def worst(slacks, check):
    """Corner and slack of the worst corner for one check."""
    corner = min(CORNERS, key=lambda name: slacks[name][check])
    return corner, slacks[corner][check]


def corner_paths(text, source="corner report"):
    """Slack, startpoint and endpoint of each corner's worst setup and hold path."""
    paths = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{source}: unreadable line {line!r}")
        corner, check, slack, start, end = match.groups()
        if corner not in CORNERS or (corner, check) in paths:
            raise FlowError(f"{source}: unexpected line {line!r}")
        paths[corner, check] = (float(slack), start, end)
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in paths]
    if missing:
        raise FlowError(f"{source} has no line for {', '.join(missing)}")
    return paths


def measure(route_path, final_path, corner_path):
    """Figures and a description of each corner's worst paths from one flow run's reports."""
    violations = route_violations(read_metrics(route_path), str(route_path))
    final = read_metrics(final_path)
    slacks = corner_slacks(final, str(final_path))
    try:
        paths = corner_paths(Path(corner_path).read_text(), str(corner_path))
    except OSError:
        raise FlowError(f"missing report {corner_path}") from None
    notes = []
    for (corner, check), (slack, start, end) in paths.items():
        if abs(slack - slacks[corner][check]) > AGREEMENT_NS:
            raise FlowError(f"{corner_path}: {corner} {check} slack {slack} ns against {slacks[corner][check]} ns "
                            f"in {final_path}")
        notes.append(f"{corner} {check} {slack:.3f} ns from {start} to {end}")
    for key, label in (("finish__design__instance__count__stdcell", "cells"),
                       ("finish__design__die__area", "die area um2"),
                       ("finish__design__instance__utilization", "utilisation")):
        notes.append(f"{label} {number(final, key, str(final_path)):.6g}")
    figures = {
        "route_violations": violations,
        "setup_slack_ns": worst(slacks, "setup")[1],
        "hold_slack_ns": worst(slacks, "hold")[1],
    }
    return figures, notes


def main(arguments):
    if arguments:
        raise FlowError(f"unknown arguments: {' '.join(arguments)}")
    start_wall, start_cpu = time.monotonic(), cpu_seconds()
    work = work_folder()
    run_flow(work)
    figures, notes = measure(*report_paths(work))
    for note in notes:
        print(f"# {note}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.6g}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.6g}")
    print(f"bench_cpu_s = {cpu_seconds() - start_cpu:.6g}")
    print(f"bench_wall_s = {time.monotonic() - start_wall:.6g}")
    print(f"bench_workers = {flow_threads()}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
