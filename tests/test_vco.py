import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from deck import BenchError
from tuning import STEPS_PER_CYCLE, step_for
from vco import code_bound, hold_levels

TEMPS = (-40, 27, 125)


def test_hold_levels_by_temperature():
    assert hold_levels([0.8071, 0.85, 0.8923], TEMPS) == {-40: 0.8071, 27: 0.85, 125: 0.8923}


@pytest.mark.parametrize("levels, message", [
    ([0.80, 0.85], "2 hold levels for 3"),
    ([0.80, float("nan"), 0.85], "at 27 C: .*outside the lock window"),
    ([0.80, 0.85, 1.17], "at 125 C: .*outside the lock window"),
    ([0.52, 0.85, 0.90], "at -40 C: .*outside the lock window"),
])
def test_missing_or_garbled_hold_levels_fail(levels, message):
    with pytest.raises(BenchError, match=message):
        hold_levels(levels, TEMPS)


def test_code_bound_keeps_fifty_steps_a_cycle():
    fastest = 3.6e9
    assert code_bound(fastest, 0) == fastest
    assert code_bound(fastest, 7) == pytest.approx(fastest * 0.99 ** 7)
    # code 7 must read at least 5% below code 0 to get 50 steps a cycle
    assert 1 / (0.9497 * fastest * step_for(code_bound(fastest, 7))) >= STEPS_PER_CYCLE
    assert 1 / (0.9510 * fastest * step_for(code_bound(fastest, 7))) < STEPS_PER_CYCLE
