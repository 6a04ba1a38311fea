import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pull import amplitude, coupled_coil, resonance, tank_impedance, tank_q

COIL = Path(__file__).resolve().parents[1] / "spice" / "coil.spice"
F0 = 3.5e9
L = 1e-9
C = 1 / ((2 * np.pi * F0) ** 2 * L)
R = 400.0


def rlc(frequency, conductance=1 / R):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * C - 1 / (omega * L))


def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(2.6e9, 4.2e9, 801)
    assert resonance(frequency, rlc(frequency), 3.2e9) == pytest.approx(F0, rel=1e-5)
    # a negative conductance, as with the pair's gain, leaves the crossing where it is
    assert resonance(frequency, rlc(frequency, -10e-3), 3.2e9) == pytest.approx(F0, rel=1e-5)


def test_resonance_takes_the_crossing_nearest_the_guess():
    frequency = np.linspace(2e9, 5e9, 3001)
    # rising crossings at 2.5 and 4.0 GHz, a falling one between them
    admittance = 1e-3 + 1j * np.sin(2 * np.pi * (frequency - 2.5e9) / 1.5e9)
    assert resonance(frequency, admittance, 2.2e9) == pytest.approx(2.5e9, rel=1e-4)
    assert resonance(frequency, admittance, 3.5e9) == pytest.approx(4.0e9, rel=1e-4)
    with pytest.raises(ValueError):
        resonance(frequency[:10], rlc(frequency[:10]), 3e9)


def test_impedance_and_q_of_a_known_tank():
    frequency = np.linspace(2.6e9, 4.2e9, 1601)
    admittance = rlc(frequency)
    assert abs(tank_impedance(frequency, admittance, admittance, F0)) == pytest.approx(R, rel=1e-3)
    q = R * 2 * np.pi * F0 * C
    assert tank_q(frequency, admittance, admittance, F0) == pytest.approx(q, rel=1e-3)
    # 9% below resonance a tank of this Q keeps 1/sqrt(1 + (Q x)^2) of its impedance, and leads
    below = 0.91 * F0
    x = below / F0 - F0 / below
    impedance = tank_impedance(frequency, admittance, admittance, below)
    assert abs(impedance) / R == pytest.approx(1 / np.sqrt(1 + (q * x) ** 2), rel=1e-3)
    assert np.degrees(np.angle(impedance)) == pytest.approx(np.degrees(np.arctan(-q * x)), abs=0.05)
    assert np.angle(impedance) > 0


def test_impedance_takes_the_conductance_from_its_own_sweep():
    frequency = np.linspace(2.6e9, 4.2e9, 801)
    running, parked = rlc(frequency, -10e-3), rlc(frequency)
    assert abs(tank_impedance(frequency, running, parked, F0)) == pytest.approx(R, rel=1e-3)
    with pytest.raises(ValueError):
        tank_impedance(frequency, parked, running, F0)
    with pytest.raises(ValueError):
        tank_impedance(frequency, parked, parked, 5e9)


def test_amplitude_of_a_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.6 * np.sin(2 * np.pi * 3.2e9 * t) + 0.9
    assert amplitude(t, v, 5e-9, 10e-9) == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(ValueError):
        amplitude(t, v, 11e-9, 12e-9)


def test_coupled_coil_sets_every_coupling_and_renames():
    text = coupled_coil(COIL.read_text(), 0.3, "coil_k0p3")
    lines = [line.split() for line in text.splitlines() if line.split()]
    assert lines[0][:2] == [".subckt", "coil_k0p3"] and lines[-1] == [".ends", "coil_k0p3"]
    couplings = [words for words in lines if words[0].lower().startswith("k")]
    assert [words[3] for words in couplings] == ["0.3", "0.3"]
    assert all(words[1].startswith("lp") and words[2].startswith("ls") for words in couplings)


def test_coupled_coil_refuses_bad_input():
    with pytest.raises(ValueError):
        coupled_coil(COIL.read_text(), 1.2, "coil_bad")
    with pytest.raises(ValueError):
        coupled_coil(".subckt coil p n\nl1 p n 1n\n.ends coil\n", 0.3, "coil_bad")
    with pytest.raises(ValueError):
        coupled_coil("l1 p n 1n\n", 0.3, "coil_bad")


def test_parked_core_takes_no_reference_and_both_coils_are_renamed():
    from deck import Corner
    from pull import coupled_lines

    corner = Corner("tt", Path("."), Path("."), Path("."), 1.8, 27.0)
    lines = [line.split() for line in coupled_lines(corner, "coil_k0p3", running=("i",))]
    named = {words[0]: words for words in lines}
    assert named["xcore_i"][-2] == "ib_core_i"
    assert named["xcore_q"][-2] == "ib_parked_q"
    assert named["rparked_q"][1:] == ["ib_parked_q", "0", "1k"]
    assert named["rconsumer_q"][1] == "ib_core_q"
    assert named["xcoil_i"][-1] == named["xcoil_q"][-1] == "coil_k0p3"
    assert "rparked_i" not in named
    both = [line.split()[0] for line in coupled_lines(corner, "coil_k0p3", running=())]
    assert "rparked_i" in both and "rparked_q" in both
