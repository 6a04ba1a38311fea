import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from flow import (FlowError, corner_paths, corner_slacks, main, measure, read_metrics, report_paths,
                  route_violations, run_flow, work_folder, worst)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return CASES / name


def test_route_violations_add_rule_and_antenna_violations():
    assert route_violations(read_metrics(case("route_clean.json"))) == 0
    assert route_violations(read_metrics(case("route_dirty.json"))) == 5


@pytest.mark.parametrize("name, message", [
    ("route_errors.json", "reported errors"),
    ("route_fraction.json", "not a count"),
    ("final_slow_worst.json", "has no detailedroute__flow__errors__count"),
])
def test_bad_route_reports_raise(name, message):
    with pytest.raises(FlowError, match=message):
        route_violations(read_metrics(case(name)))


def test_worst_corner_in_either_order():
    slow_worst = corner_slacks(read_metrics(case("final_slow_worst.json")))
    assert worst(slow_worst, "setup") == ("slow", 1.2)
    assert worst(slow_worst, "hold") == ("fast", 0.09)
    fast_worst = corner_slacks(read_metrics(case("final_fast_worst.json")))
    assert worst(fast_worst, "setup") == ("fast", -0.25)
    assert worst(fast_worst, "hold") == ("slow", -0.04)


@pytest.mark.parametrize("name, message", [
    ("final_no_fast.json", "corner:fast"),
    ("final_disagrees.json", "corners give 1.2"),
    ("final_text_slack.json", "not a number"),
])
def test_bad_final_reports_raise(name, message):
    with pytest.raises(FlowError, match=message):
        corner_slacks(read_metrics(case(name)))


def test_missing_and_garbled_metrics_raise(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        read_metrics(tmp_path / "6_report.json")
    with pytest.raises(FlowError, match="garbled report"):
        read_metrics(case("garbled.json"))
    (tmp_path / "list.json").write_text("[1, 2]")
    with pytest.raises(FlowError, match="not a table"):
        read_metrics(tmp_path / "list.json")


def test_corner_paths():
    paths = corner_paths(case("corner_slack_fast_worst.rpt").read_text())
    assert paths["fast", "setup"] == (-0.25, "window.tally[3]$_DFF_PN0_/Q", "window.count[10]$_DFF_PN0_/D")
    assert paths["slow", "hold"][0] == -0.04


@pytest.mark.parametrize("name, message", [
    ("corner_slack_garbled.rpt", "unreadable line"),
    ("corner_slack_short.rpt", "no line for fast hold"),
])
def test_bad_corner_reports_raise(name, message):
    with pytest.raises(FlowError, match=message):
        corner_paths(case(name).read_text())


def test_repeated_corner_line_raises():
    text = case("corner_slack_slow_worst.rpt").read_text()
    with pytest.raises(FlowError, match="unexpected line"):
        corner_paths(text + text.splitlines()[0] + "\n")


def test_measure_picks_the_worst_corner():
    figures, notes = measure(case("route_clean.json"), case("final_fast_worst.json"),
                             case("corner_slack_fast_worst.rpt"))
    assert figures == {"route_violations": 0, "setup_slack_ns": -0.25, "hold_slack_ns": -0.04}
    assert "cells 1136" in notes
    figures, _ = measure(case("route_dirty.json"), case("final_slow_worst.json"), case("corner_slack_slow_worst.rpt"))
    assert figures == {"route_violations": 5, "setup_slack_ns": 1.2, "hold_slack_ns": 0.09}


def test_measure_fails_on_a_report_that_disagrees():
    with pytest.raises(FlowError, match="against"):
        measure(case("route_clean.json"), case("final_slow_worst.json"), case("corner_slack_fast_worst.rpt"))


def test_measure_fails_on_a_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        measure(*report_paths(tmp_path))
    with pytest.raises(FlowError, match="missing report"):
        measure(case("route_clean.json"), case("final_slow_worst.json"), tmp_path / "6_corner_slack.rpt")


def test_flow_script_that_fails_raises(tmp_path):
    script = tmp_path / "run.sh"
    script.write_text("echo 'flow: the flow stopped with an error' >&2\nexit 1\n")
    with pytest.raises(FlowError, match="exited with code 1: flow: the flow stopped"):
        run_flow(tmp_path / "work", script)


def test_work_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert work_folder() == tmp_path / "flow"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(FlowError, match="names no folder"):
        work_folder()


def test_unknown_argument_raises():
    with pytest.raises(FlowError, match="unknown arguments"):
        main(["--corner", "tt"])


def test_flow_script_without_the_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="FLOW_HOME does not name"):
        run_flow(tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_flow_script_leaves_a_foreign_folder_alone(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    (work / "notes.txt").write_text("kept")
    with pytest.raises(FlowError, match="something other than a flow run"):
        run_flow(work)
    assert (work / "notes.txt").read_text() == "kept"
