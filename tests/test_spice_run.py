import os
import re
import shutil
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from spice_run import (SimulationError, Tally, machine_slot, parallel, read_wrdata, run_ngspice, run_ngspice_usage, run_stats,
                       workers)

CASES = Path(__file__).parent / "cases"


def run_case(deck, folder, timeout=60):
    shutil.copy(CASES / deck, folder)
    return run_ngspice(deck, folder, timeout=timeout)


def test_run_and_read_transient(tmp_path):
    output = run_case("rc_tran.spice", tmp_path)
    assert "rise_time" in output
    assert run_stats(output)["time_points"] > 100

    # tau of 1 ns from a step at 1.005 ns
    vectors = read_wrdata(tmp_path / "rc_tran.txt", ["time", "V(OUT)"])
    settled = np.interp(2.005e-9, vectors["time"], vectors["V(OUT)"])
    assert settled == pytest.approx(1 - np.exp(-1), abs=2e-3)


def test_title_is_not_searched(tmp_path):
    assert "Circuit: * error: timestep too small" in run_case("title_words.spice", tmp_path)


@pytest.mark.parametrize("deck, message", [
    ("missing_include.spice", "code 1.*include file"),
    ("bad_instance.spice", "not a valid resistor"),
    ("failed_meas.spice", "out of interval"),
    ("timestep_too_small.spice", "code 1"),
    ("missing_vector.spice", "no such vector"),
])
def test_failed_runs_raise(tmp_path, deck, message):
    with pytest.raises(SimulationError, match=message):
        run_case(deck, tmp_path)


def test_timeout_stops_the_run(tmp_path):
    shutil.copy(CASES / "endless_stepping.spice", tmp_path)
    with pytest.raises(SimulationError, match="still running after 1 s"):
        run_ngspice("endless_stepping.spice", tmp_path, timeout=1)


def test_operating_point_fallback_stops_the_run(tmp_path):
    # the fallback would finish this small deck, so the run must stop on the message itself; ngspice writes the
    # two messages to different streams, so either can arrive first
    with pytest.raises(SimulationError, match="(?i)no operating point .*(source stepping failed|transient op started)"):
        run_case("no_operating_point.spice", tmp_path)


@pytest.mark.parametrize("timeout", [None, 0, -5])
def test_time_limit_is_required(tmp_path, timeout):
    with pytest.raises(SimulationError, match="positive time limit"):
        run_case("rc_tran.spice", tmp_path, timeout=timeout)


def test_missing_deck_and_folder_raise(tmp_path):
    with pytest.raises(SimulationError, match="code 1"):
        run_ngspice("absent.spice", tmp_path, timeout=60)
    with pytest.raises(SimulationError, match="does not exist"):
        run_ngspice("rc_tran.spice", tmp_path / "absent", timeout=60)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run_case("rc_tran.spice", tmp_path)


def test_read_transient_file():
    vectors = read_wrdata(CASES / "rc_tran.txt", ["v(in)", "v(out)"])
    assert set(vectors) == {"time", "v(in)", "v(out)"}
    assert vectors["v(in)"].max() == pytest.approx(1.0)
    assert np.interp(6e-9, vectors["time"], vectors["v(out)"]) == pytest.approx(
        1 - np.exp(-4.995), abs=2e-3)


def test_read_complex_ac_file():
    vectors = read_wrdata(CASES / "rc_ac.txt", ["v(out)", "vdb(out)", "i(v1)"])
    response = 1 / (1 + 2j * np.pi * vectors["frequency"] * 1e3 * 1e-9)
    assert np.allclose(vectors["v(out)"], response, rtol=1e-6)
    assert np.allclose(vectors["vdb(out)"], 20 * np.log10(np.abs(response)), atol=1e-6)
    assert np.allclose(vectors["i(v1)"], -(1 - response) / 1e3, rtol=1e-6)


def test_read_operating_point_file():
    # an operating point has no scale, so the first node takes its place
    vectors = read_wrdata(CASES / "op_pump.txt", ["i(vout)", "v(in)"])
    assert vectors["i(vout)"] == pytest.approx([5e-4])
    assert vectors["v(in)"] == pytest.approx([1.0])


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty file"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "no header"),
    ("ragged.txt", "2 values in a row of 3"),
    ("garbled.txt", "non-numeric"),
    ("nan.txt", "NaN"),
    ("decreasing.txt", "does not increase"),
    ("two_scales.txt", "appears twice"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(SimulationError, match=message):
        read_wrdata(CASES / name, ["time", "v(out)"])


def test_missing_column_raises():
    with pytest.raises(SimulationError, match="no column v\\(mid\\)"):
        read_wrdata(CASES / "rc_tran.txt", ["v(out)", "v(mid)"])


def test_stats_from_rusage_and_batch_summary():
    for log in ("rc_tran.out", "rc_batch.out"):
        stats = run_stats((CASES / log).read_text())
        assert stats == {"cpu_seconds": 0.006, "time_points": 267}


def test_stats_missing_raise():
    output = (CASES / "rc_batch.out").read_text()
    without_time = output.replace("Total elapsed time", "Total time")
    without_points = output.replace("No. of Data Rows", "Rows")
    with pytest.raises(SimulationError, match="run time"):
        run_stats(without_time)
    with pytest.raises(SimulationError, match="time point"):
        run_stats(without_points)


def test_tally_adds_each_run_last_count():
    tally = Tally()
    tally.add("Transient timepoints = 40\nTransient timepoints = 140\n")
    tally.add("no transient here\n")
    tally.add((CASES / "rc_tran.out").read_text())
    assert (tally.runs, tally.time_points) == (3, 140 + 267)


def test_tally_counts_across_resets(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    from deck import control

    # a reset clears ngspice's count, so a 50 ns and a 20 ns run of the same circuit add up
    body = ["* two runs with a reset", "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)", "r1 a b 1k", "c1 b 0 1p"]
    commands = ["tran 10p 50n", "print length(time)", "reset", "tran 10p 20n", "print length(time)"]
    (tmp_path / "reset.sp").write_text("\n".join(body + control(*commands) + [".end", ""]))
    output = run_ngspice("reset.sp", tmp_path, timeout=60)
    first, second = (int(float(value)) for value in re.findall(r"^length\(time\) = (\S+)", output, re.MULTILINE))
    tally = Tally()
    tally.add(output)
    assert first > 2 * second > 0
    assert tally.time_points == first + second


def test_parallel_keeps_order_and_uses_workers():
    seen = set()

    def slow_square(value):
        seen.add(threading.get_ident())
        time.sleep(0.05 * (3 - value))
        return value * value

    assert parallel(slow_square, [1, 3, 2, 0], count=4) == [1, 9, 4, 0]
    assert len(seen) > 1
    assert parallel(slow_square, [2, 1], count=1) == [4, 1]


def test_parallel_raises_a_worker_error():
    def fail_on_two(value):
        if value == 2:
            raise SimulationError("run 2 failed")
        return value

    with pytest.raises(SimulationError, match="run 2 failed"):
        parallel(fail_on_two, [1, 2, 3], count=3)
    with pytest.raises(SimulationError, match="0 workers"):
        parallel(fail_on_two, [1, 3], count=0)


def test_workers_follow_the_affinity():
    assert workers() == len(os.sched_getaffinity(0))


def test_run_usage_is_the_run_own_cpu(tmp_path):
    shutil.copy(CASES / "rc_tran.spice", tmp_path)
    output, cpu = run_ngspice_usage("rc_tran.spice", tmp_path, timeout=60)
    assert "rise_time" in output
    assert 0 < cpu < 30
    with pytest.raises(SimulationError, match="include file"):
        shutil.copy(CASES / "missing_include.spice", tmp_path)
        run_ngspice_usage("missing_include.spice", tmp_path, timeout=60)


def test_machine_slots_bound_the_runs_at_once(tmp_path):
    lock = threading.Lock()
    running, most = [0], [0]

    def hold(_):
        with machine_slot(tmp_path, count=2):
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.1)
            with lock:
                running[0] -= 1
        return True

    assert parallel(hold, range(6), count=6) == [True] * 6
    assert most[0] == 2
    with pytest.raises(SimulationError, match="0 machine slots"):
        with machine_slot(tmp_path, count=0):
            pass
