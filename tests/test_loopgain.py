import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from loopgain import crossover_margin, filter_impedance, open_loop

SWEEP = np.logspace(3, 10, 3001)
FILTER = dict(r1=2.4e3, c1=200e-12, c2=5.6e-12, r3=0.8e3, c3=3.0e-12)


def nodal_impedance(frequency, r1, c1, c2, r3, c3):
    s = 2j * np.pi * frequency
    branch = 1 / (r1 + 1 / (s * c1))
    admittance = np.array([[branch + s * c2 + 1 / r3, -1 / r3],
                           [-1 / r3, 1 / r3 + s * c3]])
    voltages = np.linalg.solve(admittance, [1, 0])
    return voltages[1]


def test_filter_impedance_matches_nodal_solution():
    frequencies = np.array([1e3, 1e5, 2e6, 3e8])
    expected = [nodal_impedance(f, **FILTER) for f in frequencies]
    assert filter_impedance(frequencies, **FILTER) == pytest.approx(expected, rel=1e-9)


def test_filter_impedance_without_third_pole():
    frequencies = np.array([1e4, 1e6])
    s = 2j * np.pi * frequencies
    expected = 1 / (s * 12e-12 + 1 / (2.3e3 + 1 / (s * 140e-12)))
    result = filter_impedance(frequencies, 2.3e3, 140e-12, 12e-12, 0, 0)
    assert result == pytest.approx(expected, rel=1e-9)


def test_filter_impedance_bad_input_raise():
    with pytest.raises(ValueError, match="positive"):
        filter_impedance([0, 1e6], **FILTER)
    with pytest.raises(ValueError, match="r3"):
        filter_impedance(SWEEP, 2.4e3, 200e-12, 5.6e-12, -1, 3e-12)


def test_open_loop_scale_and_phase():
    gain = open_loop(np.array([1e6, 2e6]), np.ones(2), 500e-6, 350e6, 32)
    assert np.abs(gain) == pytest.approx(500e-6 * 350e6 / (2 * np.pi * np.array([1e6, 2e6]) * 32))
    assert np.degrees(np.angle(gain)) == pytest.approx([-90, -90])


def test_crossover_of_an_integrator():
    frequency, margin = crossover_margin(SWEEP, 1e6 / (1j * SWEEP))
    assert frequency == pytest.approx(1e6, rel=1e-6)
    assert margin == pytest.approx(90, abs=1e-6)


@pytest.mark.parametrize("icp, kvco, parts, crossover, margin", [
    (500e-6, 350e6, FILTER, 1.97e6, 65.0),
    (500e-6, 175e6, FILTER, 1.04e6, 64.1),
    (500e-6, 700e6, FILTER, 3.64e6, 57.6),
    (100e-6, 280e6, dict(r1=2.3e3, c1=140e-12, c2=12e-12, r3=0, c3=0), 0.44e6, 37.7),
])
def test_crossover_margin_of_loop_plans(icp, kvco, parts, crossover, margin):
    gain = open_loop(SWEEP, filter_impedance(SWEEP, **parts), icp, kvco, 32)
    frequency, phase_margin = crossover_margin(SWEEP, gain)
    assert frequency == pytest.approx(crossover, abs=0.006e6)
    assert phase_margin == pytest.approx(margin, abs=0.1)


def test_crossover_count_must_be_one():
    with pytest.raises(ValueError, match="0 unity-gain crossings"):
        crossover_margin(SWEEP, np.full(SWEEP.size, 0.5 + 0j))
    bump = 2 * np.exp(-np.log(SWEEP / 1e6) ** 2) + 0.1j
    with pytest.raises(ValueError, match="2 unity-gain crossings"):
        crossover_margin(SWEEP, bump)
    with pytest.raises(ValueError, match="shape"):
        crossover_margin(SWEEP, np.ones(10))
