import fcntl
import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, wait
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np


class SimulationError(Exception):
    pass


# ngspice often exits with code 0 after a failed analysis or measurement, so
# the output is searched for these messages as well
FAILURE_PATTERNS = [
    re.compile(pattern)
    for pattern in (
        r"^\s*Error\b",
        r"(?i)\berror\s*:",
        r"(?i)could not find",
        r"(?i)can't find",
        r"(?i)timestep too small",
        r"(?i)\baborted\b",
        r"(?i)\bfailed!",
        r"(?i)transient solution failed",
        r"(?i)is not a valid",
        r"(?i)no such (command|vector)",
        r"(?i)not available or has zero length",
    )
]


def failure_line(output):
    for line in output.splitlines():
        # the deck title is echoed and may contain any words
        if line.startswith("Circuit:"):
            continue
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            return line.strip()
    return None


# a failed operating point makes ngspice simulate the whole circuit for up to 10 us before its first
# time point, so these stop the run as soon as they appear
FALLBACK_PATTERNS = [
    re.compile(pattern)
    for pattern in (
        r"(?i)source stepping failed",
        r"(?i)transient op started",
    )
]


# echoed by a deck's control block just before each reset, which clears ngspice's time point count
RESET_MARK = "time point count restarts"


class Tally:
    """Transient time points of every ngspice run of this process, for the bench's cost figures."""

    def __init__(self):
        self._lock = threading.Lock()
        self.runs = 0
        self.time_points = 0

    def add(self, output):
        # rusage counts from the last reset of the circuit, so each stretch between resets adds its last report
        points = 0
        for stretch in output.split(RESET_MARK):
            found = last_match(r"^\s*Transient timepoints\s*=\s*(\d+)", stretch)
            points += int(found) if found is not None else 0
        with self._lock:
            self.runs += 1
            self.time_points += points


TALLY = Tally()


def workers():
    """Worker count for a bench's independent runs: the cores this process may use, as nproc gives them."""
    return max(1, len(os.sched_getaffinity(0)))


# signoff runs several benches at once and each spreads its runs over every core, so a tool run first takes
# one of the machine's slots, one a core, and its time limit starts only then
SLOT_POLL = 0.05


@contextmanager
def machine_slot(folder=None, count=None):
    """Hold one of count machine-wide slots (lock files shared by every process) while the block runs."""
    count = workers() if count is None else count
    if count < 1:
        raise SimulationError(f"{count} machine slots")
    if folder is None:
        cores = "-".join(str(core) for core in sorted(os.sched_getaffinity(0)))
        folder = Path(tempfile.gettempdir()) / f"pilqa-slots-{cores}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    held = None
    while held is None:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            held = handle
            break
        else:
            time.sleep(SLOT_POLL)
    try:
        yield
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()


def parallel(function, items, count=None):
    """function(item) for every item on worker threads, each driving its own ngspice, results in order.

    The first error is raised once the runs already started have ended, and runs not yet started are dropped.
    """
    items = list(items)
    count = workers() if count is None else count
    if count < 1:
        raise SimulationError(f"{count} workers")
    if count == 1 or len(items) < 2:
        return [function(item) for item in items]
    with ThreadPoolExecutor(min(count, len(items))) as pool:
        futures = [pool.submit(function, item) for item in items]
        for future in futures:
            if future.exception() is not None:
                for other in futures:
                    other.cancel()
                wait(futures)
                raise future.exception()
    return [future.result() for future in futures]


def run_ngspice(deck, cwd, timeout):
    return run_ngspice_usage(deck, cwd, timeout)[0]


def run_ngspice_usage(deck, cwd, timeout):
    """run_ngspice, with the CPU seconds of that ngspice process alone, once a machine slot is free."""
    with machine_slot():
        return run_ngspice_alone(deck, cwd, timeout)


def run_ngspice_alone(deck, cwd, timeout):
    """One ngspice run and the CPU seconds of that process alone.

    The usage of children that the process has reaped mixes runs that other threads started at the same
    time, so this run's own usage is taken when it is reaped.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if not Path(cwd).is_dir():
        raise SimulationError(f"working folder {cwd} does not exist")
    if not (timeout and timeout > 0):
        raise SimulationError(f"{deck}: a positive time limit is required, got {timeout!r}")

    process = subprocess.Popen(
        ["ngspice", "-b", str(deck)],
        cwd=cwd,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    expired = threading.Event()

    # the child is killed by its pid, because Popen.kill() polls first and may reap an exited child, after
    # which wait4 below finds no child and the run's usage is lost
    def kill():
        try:
            os.kill(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    def expire():
        expired.set()
        kill()

    timer = threading.Timer(timeout, expire)
    timer.start()
    lines = []
    fallback = None
    try:
        for line in process.stdout:
            lines.append(line)
            if any(pattern.search(line) for pattern in FALLBACK_PATTERNS):
                fallback = line.strip()
                kill()
                break
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        timer.cancel()
        process.stdout.close()

    if fallback:
        raise SimulationError(f"{deck}: no operating point ({fallback})")
    if expired.is_set():
        raise SimulationError(f"{deck}: ngspice still running after {timeout} s")
    output = "".join(lines)
    problem = failure_line(output)
    if process.returncode != 0:
        detail = f" ({problem})" if problem else ""
        raise SimulationError(f"{deck}: ngspice exited with code {process.returncode}{detail}")
    if problem:
        raise SimulationError(f"{deck}: {problem}")
    TALLY.add(output)
    return output, usage.ru_utime + usage.ru_stime


def parse_number(token, path, line_number):
    try:
        return float(token)
    except ValueError:
        raise SimulationError(f"{path}:{line_number}: non-numeric token {token!r}") from None


def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise SimulationError(f"{path}: empty file")

    # header
    header = lines[0][1]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise SimulationError(f"{path}: no header line (set wr_vecnames before wrdata)")

    # a complex vector is written as two columns (real, imaginary) under a repeated name
    columns = {header[0].lower(): (0, False)}
    index = 1
    while index < len(header):
        name = header[index].lower()
        is_complex = index + 1 < len(header) and header[index + 1].lower() == name
        if name in columns:
            raise SimulationError(
                f"{path}: column {name} appears twice (set wr_singlescale, write each vector once)"
            )
        columns[name] = (index, is_complex)
        index += 2 if is_complex else 1

    # rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise SimulationError(
                f"{path}:{number}: {len(tokens)} values in a row of {len(header)} columns"
            )
        rows.append([parse_number(token, path, number) for token in tokens])
    if not rows:
        raise SimulationError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: NaN or inf in the data")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: scale {header[0]} does not increase")

    # requested vectors, with the scale always included
    vectors = {header[0]: data[:, 0].copy()}
    for name in names:
        if name.lower() not in columns:
            raise SimulationError(f"{path}: no column {name} (columns: {' '.join(columns)})")
        index, is_complex = columns[name.lower()]
        if is_complex:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            vectors[name] = data[:, index].copy()
    return vectors


def last_match(pattern, output):
    found = re.findall(pattern, output, flags=re.MULTILINE)
    return found[-1] if found else None


def run_stats(output):
    # ngspice built with OpenMP reports wall time as "Total elapsed time"
    # instead of "Total CPU time"
    seconds = last_match(r"^\s*Total (?:CPU|elapsed) time \(seconds\)\s*=\s*(\S+)", output)

    # the transient counter of rusage is cumulative over the run, and a plain
    # batch run prints only its row count
    points = last_match(r"^\s*Transient timepoints\s*=\s*(\d+)", output)
    if points is None:
        points = last_match(r"^\s*No\. of Data Rows\s*:\s*(\d+)", output)

    if seconds is None:
        raise SimulationError("no run time in the ngspice output (add rusage all)")
    if points is None:
        raise SimulationError("no time point count in the ngspice output (add rusage all)")
    return {"cpu_seconds": float(seconds), "time_points": int(points)}
