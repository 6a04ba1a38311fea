import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from crossings import CrossingError, main, parse, table

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def test_pump_run_reads_rows_and_cost():
    run = parse(CASES / "pump_ss_cold.txt")
    assert (run.bench, run.corner) == ("pump", "ss_cold")
    assert [row.name for row in run.rows] == ["spur", "static_error_corners", "pump_balance_gap", "pump_stress"]
    gap = run.rows[2]
    assert (gap.value, gap.limit, gap.sense, gap.unit, gap.met) == (3.53554, 1.0, "at most", "ps", False)
    assert run.rows[0].value == -79.2717 and run.rows[0].met
    assert run.figures["bench_cpu_s"] == 135.51
    assert run.figures["vctrl_v"] == 0.811012


def test_unitless_row_and_lower_limit():
    run = parse(CASES / "loop_low.txt")
    # the printed line is cut short, and the cost comes from the run's log
    assert run.figures["bench_cpu_s"] == 980 and run.figures["step_error_pct"] == 24.5
    lock = run.rows[0]
    assert (lock.unit, lock.sense, lock.limit, lock.met) == ("", "at least", 1.0, True)
    assert not run.rows[1].met


def test_table_marks_only_the_misses():
    text = table([parse(CASES / "pump_ss_cold.txt"), parse(CASES / "loop_low.txt")])
    missed = [line for line in text.splitlines() if "MISSED" in line]
    assert len(missed) == 2
    assert "pump_balance_gap" in missed[0] and "model_agreement" in missed[1]
    assert text.splitlines()[-1] == "2 runs, 2 rows missed"
    assert "136 s, 103 s, 16305 points on 2 workers" in text


@pytest.mark.parametrize("name", ["no_figures.txt", "garbled_row.txt", "wrong_mark.txt", "no_cost.txt",
                                  "nan_figure.txt", "absent.txt", "not_measured.txt",
                                  "log_disagrees.txt", "no_folder.txt"])
def test_bad_output_fails(name):
    with pytest.raises(CrossingError):
        parse(CASES / name)


def test_a_bench_that_did_not_run_fails_the_table(capsys):
    assert main([str(CASES / "pump_ss_cold.txt"), str(CASES / "no_figures.txt")]) == 1
    assert "did not run" in capsys.readouterr().err
    assert main([]) == 2
