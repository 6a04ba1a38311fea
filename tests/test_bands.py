import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from bands import tuning_figures

GHZ = 1e9


def bands(top, step, span, points=5):
    # code 0 is the highest band, frequency falls with vctrl
    starts = top - step * np.arange(8)
    return (starts[:, None] - np.linspace(0, span, points)[None, :]) * GHZ


def test_figures_take_the_worst_temperature():
    cold = bands(4.2, 0.15, 0.2)
    hot = bands(4.08, 0.15, 0.18)
    cold[3] -= 0.04 * GHZ
    for table in ({-40: cold, 125: hot}, {125: hot, -40: cold}):
        figures = tuning_figures(table)
        assert figures["fmin_ghz"] == pytest.approx(2.95)
        assert figures["fmax_ghz"] == pytest.approx(4.08)
        assert figures["overlap_mhz"] == pytest.approx(10)


def test_negative_overlap_is_reported():
    figures = tuning_figures({27: bands(4.0, 0.25, 0.2)})
    assert figures["overlap_mhz"] == pytest.approx(-50)


def test_bad_tables_raise():
    table = bands(4.2, 0.15, 0.2)
    with pytest.raises(ValueError, match="empty"):
        tuning_figures({})
    broken = table.copy()
    broken[2, 1] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tuning_figures({27: broken})
    with pytest.raises(ValueError, match="7 band codes"):
        tuning_figures({27: table[:7]})
    with pytest.raises(ValueError, match="1 vctrl points"):
        tuning_figures({27: table[:, :1]})
