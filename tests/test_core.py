import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from core import core_lines, fmax_figures
from deck import BenchError, Corner
from tuning import Reading


def reading(frequency):
    return Reading(frequency, frequency, (frequency,) * 3, False, 0.8, (88.0, 92.0))


@pytest.mark.parametrize("cold, hot", [(3.41e9, 3.32e9), (3.32e9, 3.41e9)])
def test_fmax_is_the_lower_temperature(cold, hot):
    figures = fmax_figures({-40: reading(cold), 125: reading(hot)})
    assert figures["fmax_ghz"] == pytest.approx(3.32)
    assert figures["fmax_cold_ghz"] == pytest.approx(cold / 1e9)
    assert figures["fmax_hot_ghz"] == pytest.approx(hot / 1e9)


def test_missing_temperature_fails():
    with pytest.raises(BenchError, match="125 C"):
        fmax_figures({-40: reading(3.4e9)})


@pytest.mark.parametrize("bad", [float("nan"), 0.0, -3.3e9])
def test_garbled_frequency_fails(bad):
    with pytest.raises(BenchError, match="frequency"):
        fmax_figures({-40: reading(3.4e9), 125: reading(bad)})


def test_deck_holds_code_zero_at_the_fast_end(tmp_path):
    corner = Corner("tt", tmp_path / "h", tmp_path / "n", tmp_path, 1.8, 27.0)
    lines = core_lines(corner)
    assert "vforce vctrl_set 0 0.4" in lines
    bands = [line.split() for line in lines if line.startswith("vband")]
    assert [(words[1], float(words[3])) for words in bands] == [("band0", 0.0), ("band1", 0.0), ("band2", 0.0)]
    assert any(line.startswith("xcore_i ") and line.endswith(" vco_core") for line in lines)
    assert any(line.startswith("xcore_q ") and line.endswith(" vco_core") for line in lines)
    assert any(line.startswith("xbias ") for line in lines)
