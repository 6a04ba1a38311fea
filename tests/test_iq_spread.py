import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from iq_spread import main, sample_logs, spread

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
