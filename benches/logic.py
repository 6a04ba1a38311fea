"""Self-checking testbench of pilqa_ctrl around the real-number model, and the reset test."""

import os
import re
import sys
import time
from pathlib import Path

from deck import BenchError, compile_icarus, cpu_seconds, run_tool
from spice_run import parallel, workers

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tb" / "tb.f"
RESET_TEST = ROOT / "tb" / "reset.f"

# every case is a separate run, so one that hangs or stops costs only itself
CASES = [
    ("cold_97m5", ["+case=cold", "+variant=nominal", "+fref=97.5e6"]),
    ("cold_100m", ["+case=cold", "+variant=nominal", "+fref=100e6"]),
    ("cold_102m5", ["+case=cold", "+variant=nominal", "+fref=102.5e6"]),
    ("cold_low", ["+case=cold", "+variant=low", "+fref=97.5e6"]),
    ("cold_high", ["+case=cold", "+variant=high", "+fref=102.5e6"]),
    ("cold_low_gain_high_pump", ["+case=cold", "+variant=low_gain_high_pump", "+fref=100e6"]),
    ("cold_high_gain_low_pump", ["+case=cold", "+variant=high_gain_low_pump", "+fref=100e6"]),
    ("restart_code1", ["+case=restart", "+variant=low", "+code=1"]),
    ("restart_code4", ["+case=restart", "+variant=nominal", "+code=4"]),
    ("restart_code5", ["+case=restart", "+variant=high", "+code=5"]),
    ("no_calibration_75m", ["+case=no_calibration", "+variant=nominal"]),
    ("ref_stuck_low", ["+case=ref_stop", "+variant=nominal", "+level=0"]),
    ("ref_stuck_high", ["+case=ref_stop", "+variant=nominal", "+level=1"]),
    ("offset_sweep", ["+case=offset_sweep", "+variant=nominal"]),
    ("pinned_0p2", ["+case=pinned", "+variant=nominal", "+error_pct=0.2"]),
    ("pinned_0p5", ["+case=pinned", "+variant=nominal", "+error_pct=0.5"]),
    ("pinned_1p0", ["+case=pinned", "+variant=nominal", "+error_pct=1.0"]),
    ("pinned_1p5", ["+case=pinned", "+variant=nominal", "+error_pct=1.5"]),
    ("never_starts", ["+case=never_starts", "+variant=nominal"]),
    ("registers", ["+case=registers", "+variant=nominal"]),
    ("ramp_cold_start", ["+case=ramp", "+variant=nominal", "+start_temp=-40", "+ramp_us=250"]),
]

CASE_SECONDS = 300
COMPILE_SECONDS = 120
RESET_EDGES = 2200

SUMMARY = re.compile(r"^case (\S+) checks (\d+) failures (\d+) time \S+ us$")
RESET_SUMMARY = re.compile(r"^reset unknowns (\d+) edges (\d+)$")


class LogicError(BenchError):
    pass


def case_failures(text, case):
    """Failed checks of one testbench run, from its summary line."""
    summaries = [SUMMARY.match(line.strip()) for line in text.splitlines() if line.startswith("case ")]
    if len(summaries) != 1 or summaries[0] is None:
        raise LogicError(f"no single summary line in the output of {case}")
    _, checks, failures = summaries[0].groups()
    checks, failures = int(checks), int(failures)
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if checks == 0:
        raise LogicError(f"{case} made no checks")
    if listed != failures:
        raise LogicError(f"{case} lists {listed} failed checks but its summary says {failures}")
    return failures


def reset_unknowns(text):
    """Outputs seen unknown after reset, from the reset test's summary line."""
    matches = [RESET_SUMMARY.match(line.strip()) for line in text.splitlines() if line.startswith("reset ")]
    if len(matches) != 1 or matches[0] is None:
        raise LogicError("no single summary line in the output of the reset test")
    unknowns, edges = (int(group) for group in matches[0].groups())
    if edges < RESET_EDGES:
        raise LogicError(f"the reset test saw {edges} ref edges, fewer than {RESET_EDGES}")
    listed = sum(1 for line in text.splitlines() if line.startswith("unknown "))
    if listed != unknowns:
        raise LogicError(f"the reset test lists {listed} unknown outputs but its summary says {unknowns}")
    return unknowns


def count_case(image, case, plusargs, workdir):
    """Failed checks of a case; a case that cannot run counts as one failure."""
    try:
        text = run_tool(["vvp", "-n", str(image), *plusargs, f"+workdir={workdir}"], workdir, CASE_SECONDS)
        (workdir / f"{case}.out").write_text(text)
        return case_failures(text, case), None
    except BenchError as error:
        return 1, str(error)


def run_case(image, case, plusargs, workdir):
    """Failed checks, problem and wall time of a case run in a folder of its own, since each case writes its
    parameter file under a name that other cases share."""
    folder = workdir / case
    folder.mkdir(exist_ok=True)
    start = time.monotonic()
    count, problem = count_case(image, case, plusargs, folder)
    return count, problem, time.monotonic() - start


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise LogicError("SIGNOFF_DIR is not set to a folder; run the bench through signoff")
    workdir = Path(folder)
    start_wall, start_cpu = time.monotonic(), cpu_seconds()
    testbench = workdir / "pilqa_tb.vvp"
    reset_test = workdir / "pilqa_reset_tb.vvp"
    parallel(lambda job: compile_icarus(*job, COMPILE_SECONDS), [(TESTBENCH, testbench), (RESET_TEST, reset_test)])

    # the reset test runs beside the cases
    def job(index):
        if index == len(CASES):
            return run_tool(["vvp", "-n", str(reset_test)], workdir, CASE_SECONDS)
        case, plusargs = CASES[index]
        return run_case(testbench, case, plusargs, workdir)

    results = parallel(job, range(len(CASES) + 1))
    failures = 0
    broken = []
    for (case, _), (count, problem, wall) in zip(CASES, results):
        failures += count
        if problem:
            broken.append(case)
            print(f"# {case} could not run: {problem}")
        else:
            print(f"# {case}: {count} failed, {wall:.1f} s wall")
    unknowns = reset_unknowns(results[-1])

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    # Icarus has no time points of its own, so the bench prints no bench_time_points
    print(f"bench_cpu_s = {cpu_seconds() - start_cpu:.6g}")
    print(f"bench_wall_s = {time.monotonic() - start_wall:.6g}")
    print(f"bench_workers = {workers()}")
    if broken:
        print(f"logic bench: {len(broken)} cases could not run: {', '.join(broken)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
