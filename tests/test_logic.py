import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic import LogicError, case_failures, count_case, reset_unknowns, run_case

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_passing_and_failing_cases():
    assert case_failures(log("logic_pass.out"), "cold") == 0
    assert case_failures(log("logic_fail.out"), "pinned") == 2


@pytest.mark.parametrize("name, message", [
    ("logic_garbled.out", "no single summary"),
    ("logic_miscounted.out", "lists 1 failed checks"),
    ("logic_stopped.out", "no single summary"),
])
def test_bad_case_logs_raise(name, message):
    with pytest.raises(LogicError, match=message):
        case_failures(log(name), "cold")


def test_empty_log_raises():
    with pytest.raises(LogicError, match="no single summary"):
        case_failures("", "cold")


def test_case_that_cannot_run_counts_as_a_failure(tmp_path):
    count, problem = count_case(tmp_path / "absent.vvp", "cold", ["+case=cold"], tmp_path)
    assert count == 1
    assert problem


def test_each_case_runs_in_its_own_folder(tmp_path):
    count, problem, wall = run_case(tmp_path / "absent.vvp", "cold_100m", ["+case=cold"], tmp_path)
    assert (tmp_path / "cold_100m").is_dir()
    assert count == 1 and problem
    assert wall >= 0


def test_reset_logs():
    assert reset_unknowns(log("reset_pass.out")) == 0
    assert reset_unknowns(log("reset_fail.out")) == 2
    with pytest.raises(LogicError, match="fewer than"):
        reset_unknowns(log("reset_short.out"))
    with pytest.raises(LogicError, match="no single summary"):
        reset_unknowns(log("logic_pass.out"))
