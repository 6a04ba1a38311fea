import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import jitter
import noise
from deck import BenchError

CASES = ROOT / "tests" / "cases" / "noise"
KT = jitter.BOLTZMANN * 300.0


# ideal lc tank

def test_tank_phase_noise_matches_leeson():
    resistance, capacitance, inductance, amplitude = 500.0, 1.2e-12, 2e-9, 0.6
    f0 = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    quality = resistance * 2 * np.pi * f0 * capacitance
    phases = 2 * np.pi * np.arange(16) / 16
    # a charge into the tank node moves the phase by -sin(phase) / qmax
    isf = -np.sin(phases) / (capacitance * amplitude)
    densities = isf * np.sqrt(4 * KT / resistance)
    offsets = np.array([1e5, 1e6, 1e7])
    power = amplitude ** 2 / (2 * resistance)
    leeson = 2 * KT / power * (f0 / (2 * quality * offsets)) ** 2
    assert jitter.white_phase_noise(offsets, densities) == pytest.approx(leeson, rel=1e-9)


def test_flicker_through_the_mean_only():
    offsets = np.array([1e5, 1e6])
    phases = 2 * np.pi * np.arange(12) / 12
    assert jitter.flicker_phase_noise(offsets, np.sin(phases), 1e6) == pytest.approx([0, 0], abs=1e-30)
    level = jitter.flicker_phase_noise(offsets, 2.0 + np.sin(phases), 1e6)
    expected = 4.0 * (1e6 / offsets) / (2 * (2 * np.pi * offsets) ** 2)
    assert level == pytest.approx(expected, rel=1e-9)


def test_figure_of_merit():
    assert jitter.figure_of_merit(1e-12, 3.2e9, 10e-3) == pytest.approx(-120 - 20 * math.log10(3200) + 10)
    with pytest.raises(ValueError):
        jitter.figure_of_merit(0, 3.2e9, 10e-3)


# closed loop

def test_reference_noise_through_first_order_loop():
    offsets = np.logspace(3, 9, 20001)
    current, gain, ratio, corner = 500e-6, 350e6, 32, 2e6
    resistance = corner * 2 * np.pi * ratio / (current * gain)
    open_loop = jitter.loop_gain(offsets, np.full(offsets.shape, resistance), current, gain, ratio)
    floor = 1e-15
    level = floor * np.abs(jitter.reference_transfer(open_loop, ratio)) ** 2
    low, high = 10e3, 40e6
    area = floor * ratio ** 2 * corner * (math.atan(high / corner) - math.atan(low / corner))
    expected = math.sqrt(2 * area) / (2 * np.pi * 3.2e9)
    assert jitter.integrated_jitter(offsets, level, 3.2e9) == pytest.approx(expected, rel=1e-4)
    # the oscillator's own noise is high-passed: the two transfers add to one
    total = jitter.oscillator_transfer(open_loop) + jitter.reference_transfer(open_loop, ratio) / ratio
    assert total == pytest.approx(np.ones(offsets.shape))


def test_integrated_jitter_rejects_a_short_grid():
    offsets = np.logspace(4.5, 7, 50)
    with pytest.raises(ValueError, match="cover"):
        jitter.integrated_jitter(offsets, np.ones(50) * 1e-12, 3.2e9)


def test_filter_noise_matches_nodal_solution():
    values = dict(r1=2.4e3, c1=200e-12, c2=5.6e-12, r3=800.0, c3=0.5e-12)
    offsets = np.array([1e5, 2e6, 3e7])
    load = 2j * np.pi * offsets * 3e-12
    from_r1, from_r3 = jitter.filter_noise_voltages(offsets, **values, load=load, temperature=300.0)
    for index, f in enumerate(offsets):
        s = 2j * np.pi * f
        # nodes: pump, the R1-C1 junction, control; a 1 V source in series with each resistor in turn
        for resistor, result in (("r1", from_r1), ("r3", from_r3)):
            g1, g3 = 1 / values["r1"], 1 / values["r3"]
            matrix = np.array([[s * values["c1"] + s * values["c2"] + g3, -s * values["c1"], -g3],
                               [-s * values["c1"], s * values["c1"] + g1, 0],
                               [-g3, 0, g3 + s * values["c3"] + load[index]]])
            drive = np.zeros(3, dtype=complex)
            if resistor == "r1":
                drive[1] = g1
            else:
                drive[0], drive[2] = -g3, g3
            voltage = np.linalg.solve(matrix, drive)[2]
            density = math.sqrt(4 * jitter.BOLTZMANN * 300.0 * values[resistor])
            assert result[index] == pytest.approx(abs(voltage) * density, rel=1e-9)


# impulse sensitivity

def test_sensitivity_recovers_coefficients_and_sign():
    period, charge = 312.5e-12, 50e-15
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    truth = np.array([2e9, 5e10, -3e10, 1e10, 0, 0, 0, 0, 0])
    shift = jitter.evaluate(truth, phases)
    steps = -shift * charge * period / (2 * np.pi)
    coefficients, kept = jitter.sensitivity(phases, steps, period, charge)
    assert coefficients == pytest.approx(truth, abs=1e3)
    assert kept.all()
    # a delay is a phase lag
    assert jitter.sensitivity(phases, np.full(24, 1e-13), period, charge)[0][0] < 0


def test_sensitivity_drops_two_kicks_that_traded_their_steps():
    period, charge = 312.5e-12, 50e-15
    phases = np.mod(0.3 + 2 * np.pi * 0.618 * np.arange(24), 2 * np.pi)
    truth = np.array([1e10, 6e11, -2e11, 5e11, -1e11, 0, 0, 0, 0])
    steps = -jitter.evaluate(truth, phases) * charge * period / (2 * np.pi)
    steps += np.random.default_rng(1).normal(0, 5e-15, 24)
    traded = steps.copy()
    traded[[7, 8]] += np.array([2.5e-12, -2.5e-12])
    coefficients, kept = jitter.sensitivity(phases, traded, period, charge)
    assert list(np.flatnonzero(~kept)) == [7, 8]
    assert coefficients[1:5] == pytest.approx(truth[1:5], rel=0.05)


def test_node_weights_follow_the_symmetry():
    coefficients = np.array([0.0, 0.0, 1.0])
    weights = jitter.node_weights(coefficients, np.pi / 2)
    assert weights["i_p"] == pytest.approx(1.0)
    assert weights["i_n"] == pytest.approx(-1.0)
    assert weights["q_p"] == pytest.approx(0.0, abs=1e-12)
    assert weights["q_n"] == pytest.approx(0.0, abs=1e-12)
    weights = jitter.node_weights(coefficients, np.pi)
    assert weights["q_p"] == pytest.approx(1.0)
    assert weights["q_n"] == pytest.approx(-1.0)
    assert weights["i_ct"] == pytest.approx(0.0, abs=1e-12)


def synthetic_groups(kicks, steps, taus, period=312.5e-12, stop=40e-9, seed=3):
    generator = np.random.default_rng(seed)
    amplitudes = generator.normal(0, 0.4e-12, (2, len(taus), kicks.size))
    groups = []
    for core in range(2):
        times = np.arange(2e-9, stop, period / 2) + core * period / 4
        delays = np.zeros(times.size)
        for k, kick in enumerate(kicks):
            after = times >= kick
            delays += after * steps[k]
            for m, tau in enumerate(taus):
                delays += after * amplitudes[core, m, k] * np.exp(-np.clip(times - kick, 0, None) / tau)
        groups.append((times, delays))
    return groups


def test_lasting_steps_from_overlapping_kicks():
    kicks = 6e-9 + 1.13e-9 * np.arange(20)
    generator = np.random.default_rng(5)
    steps = generator.normal(0, 0.5e-12, kicks.size)
    grid = np.geomspace(0.5e-9, 20e-9, 14)
    taus = (grid[5], grid[9])
    found, rms, chosen = jitter.lasting_steps(synthetic_groups(kicks, steps, taus), kicks, 0.35e-9, grid)
    assert chosen == pytest.approx(taus)
    assert rms < 1e-18
    assert found == pytest.approx(steps, abs=1e-16)


def test_kick_phases():
    rises = np.arange(10) * 1e-9
    kicks = np.array([2.25e-9, 5.5e-9])
    assert jitter.kick_phases(kicks, rises, 1e-9) == pytest.approx([np.pi / 2, np.pi])
    with pytest.raises(ValueError):
        jitter.kick_phases(np.array([-1e-9]), rises, 1e-9)


def test_paired_delays_in_both_orders_and_a_lost_crossing():
    reference = np.arange(10) * 1e-10
    assert jitter.paired_delays(reference, reference + 1e-13, 2.5e-11) == pytest.approx(np.full(10, 1e-13))
    assert jitter.paired_delays(reference, reference - 1e-13, 2.5e-11) == pytest.approx(np.full(10, -1e-13))
    with pytest.raises(ValueError, match="from its reference"):
        jitter.paired_delays(reference, np.delete(reference, 5), 2.5e-11)


# ngspice's noise output

def test_device_noise_splits_flicker_and_white():
    values = noise.printed_values(CASES / "print_good.txt")
    devices = noise.device_noise(values)
    assert devices["xcore_i.xm12"] == pytest.approx((3.0, 4.0))
    assert devices["xcore_q.x5"] == pytest.approx((0.0, 13.0))
    assert set(devices) == {"xcore_i.xm12", "xcore_q.x5"}


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "was not written"),
    ("print_garbled.txt", "not a number"),
    ("print_no_spectrum.txt", "no onoise_spectrum"),
    ("print_stray.txt", "not a printed value"),
])
def test_bad_noise_output_fails(name, message):
    with pytest.raises(BenchError, match=message):
        noise.printed_values(CASES / name)


def test_noise_output_without_devices_fails():
    with pytest.raises(BenchError, match="no device"):
        noise.device_noise(noise.printed_values(CASES / "print_no_devices.txt"))


def test_core_groups_of_the_schematic():
    groups = noise.core_groups(ROOT / "spice" / "vco_core.spice")
    assert groups["xm1"] == groups["xm2"] == "cross-coupled pair"
    assert groups["xm3"] == groups["xm4"] == "split tail"
    assert groups["xvp"] == groups["xb2u3"] == "varactors and bank"
    assert groups["xsource"] == groups["xrest"] == "top current source and bias"
    assert noise.group_of("xbias.xm7", groups) == "top current source and bias"
    with pytest.raises(BenchError, match="no group"):
        noise.group_of("xdiv1.xm3", groups)


def test_coil_values():
    inductance, series, shunt = noise.coil_values()
    assert (inductance, series, shunt) == pytest.approx((1e-9, 1.005, 402.1))
    with pytest.raises(BenchError):
        noise.spice_number("1.0x")
