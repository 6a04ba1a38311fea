import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from iq_spread import SpreadError, main, over_limit_bound, sample_logs, spread, tail

CASES = Path(__file__).resolve().parent / "cases" / "iq_spread"


def test_known_spread_over_three_samples(capsys):
    assert main([str(CASES / "good")]) == 0
    out = capsys.readouterr().out
    # the corner run's own log beside the samples is left out
    assert "# tt: 3 samples" in out
    assert "dev_ck0_ck90_q_first_deg: mean 2.0000, sigma 1.0000" in out
    assert "dev_ck90_ck180_q_first_deg: mean -1.5000, sigma 0.5000" in out
    assert "tt_iq_sigma_deg = 1\n" in out
    assert "tt_iq_mean_deg = 2\n" in out
    # Q(1) + Q(5) for the first deviation and Q(3) + Q(9) for the second
    assert "tt_iq_over_limit_bound_pct = 16.0005\n" in out


def test_largest_sigma_and_mean_in_either_order():
    first = [{"dev_a_deg": 0.0, "dev_b_deg": 0.0}, {"dev_a_deg": 2.0, "dev_b_deg": -4.0}]
    second = [{"dev_b_deg": 0.0, "dev_a_deg": 0.0}, {"dev_b_deg": 2.0, "dev_a_deg": -4.0}]
    assert spread(first)["dev_b_deg"] == pytest.approx((-2.0, 2 ** 1.5))
    assert spread(second)["dev_a_deg"] == pytest.approx((-2.0, 2 ** 1.5))


def test_samples_are_found_by_corner():
    logs = sample_logs(CASES / "good")
    assert list(logs) == ["tt"]
    assert sorted(logs["tt"]) == [1, 2, 3]


@pytest.mark.parametrize("case, message", [
    ("unfinished", "did not finish"),
    ("garbled", "not a number"),
    ("single", "1 samples"),
    ("uneven", "sample 2 has the deviations"),
    ("absent", "no such folder"),
    ("crashed", "not a figure line"),
    ("corner_only", "no mismatch sample folders"),
])
def test_broken_runs_fail(case, message, capsys):
    assert main([str(CASES / case)]) == 1
    assert message in capsys.readouterr().err


def test_one_standard_normal_deviation_gives_twice_q_of_three():
    assert tail(0.0, 1.0) == pytest.approx(0.0026998, rel=1e-4)
    assert over_limit_bound({"dev_a_deg": (0.0, 1.0)}) == pytest.approx(0.0026998, rel=1e-4)


def test_twice_the_sigma_is_caught():
    # 2 Q(1.5)
    assert over_limit_bound({"dev_a_deg": (0.0, 2.0)}) == pytest.approx(0.13361, rel=1e-3)


def test_the_bound_sums_the_deviations_and_either_sign_of_mean():
    assert tail(1.0, 1.0) == pytest.approx(tail(-1.0, 1.0))
    # Q(2) + Q(4)
    assert tail(1.0, 1.0) == pytest.approx(0.022782, rel=1e-3)
    results = {"dev_a_deg": (1.0, 1.0), "dev_b_deg": (0.0, 1.0)}
    assert over_limit_bound(results) == pytest.approx(0.022782 + 0.0026998, rel=1e-3)


@pytest.mark.parametrize("mean, sigma", [(0.0, 0.0), (float("nan"), 1.0), (0.0, float("inf"))])
def test_a_spread_that_fits_no_normal_fails(mean, sigma):
    with pytest.raises(SpreadError):
        tail(mean, sigma)


def test_two_run_folders_give_a_corner_each(capsys):
    # the ff case's first deviation reads 0, 2 and 4 degrees, twice the spread of the tt case's 1, 2 and 3
    assert main([str(CASES / "good"), str(CASES / "wide")]) == 0
    out = capsys.readouterr().out
    assert "tt_iq_sigma_deg = 1\n" in out
    assert "ff_iq_sigma_deg = 2\n" in out


def test_a_corner_in_two_run_folders_fails(capsys):
    assert main([str(CASES / "good"), str(CASES / "good")]) == 1
    assert "more than one run folder" in capsys.readouterr().err
