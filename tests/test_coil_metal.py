import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from coil_metal import (CoilError, KIT_MODELS, SERIES, SHUNT, kit_coefficients, loss_factor, shunt_coefficients,
                        warm_coil)

CASES = Path(__file__).resolve().parent / "cases"
KIT = CASES.joinpath("kit", *KIT_MODELS)
COIL = Path(__file__).resolve().parents[1] / "spice" / "coil.spice"


def test_kit_coefficients_are_the_top_metal_ones():
    assert kit_coefficients(KIT) == (3.5e-3, -7.5e-7, 30.0)


def test_loss_factor_known_values():
    assert loss_factor(30, 3.5e-3, -7.5e-7, 30) == pytest.approx(1.0)
    assert loss_factor(125, 3.5e-3, -7.5e-7, 30) == pytest.approx(1 + 0.3325 - 7.5e-7 * 95 ** 2)
    assert loss_factor(-40, 3.5e-3, -7.5e-7, 30) == pytest.approx(1 - 0.245 - 7.5e-7 * 70 ** 2)


def test_shunt_law_is_the_reciprocal_at_both_extremes():
    tc1, tc2 = shunt_coefficients(3.5e-3, -7.5e-7, 30)
    for temp in (-40, 125):
        series = loss_factor(temp, 3.5e-3, -7.5e-7, 30)
        assert loss_factor(temp, tc1, tc2, 30) == pytest.approx(1 / series, rel=1e-9)
    # a warm coil's shunt resistors fall, a cold one's rise
    assert tc1 < 0
    assert loss_factor(27, tc1, tc2, 30) == pytest.approx(1 / loss_factor(27, 3.5e-3, -7.5e-7, 30), rel=2e-3)


def test_shunt_law_needs_two_extremes_away_from_reference():
    with pytest.raises(CoilError):
        shunt_coefficients(3.5e-3, -7.5e-7, 30, extremes=(30, 125))
    with pytest.raises(CoilError):
        shunt_coefficients(3.5e-3, -7.5e-7, 30, extremes=(125, 125))


def test_warm_coil_puts_a_model_on_every_loss_resistor():
    text = warm_coil(COIL.read_text(), 3.5e-3, -7.5e-7, 30)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    for name in SERIES:
        assert lines[name][3:] == ["1.005", "coil_series"]
    for name in SHUNT:
        assert lines[name][3:] == ["402.1", "coil_shunt"]
    assert "tc1=0.0035 tc2=-7.5e-07 tnom=30" in text
    assert "k1 lp1 ls1 0.6" in text


def test_missing_coefficient_or_unknown_resistor_fails():
    with pytest.raises(CoilError):
        kit_coefficients(CASES / "coil" / "no_tc2_resistors.spice")
    with pytest.raises(CoilError):
        kit_coefficients(CASES / "coil" / "absent.spice")
    with pytest.raises(CoilError):
        warm_coil((CASES / "coil" / "extra_resistor.spice").read_text(), 3.5e-3, -7.5e-7, 30)
    with pytest.raises(CoilError):
        warm_coil("* no coil here\n", 3.5e-3, -7.5e-7, 30)
