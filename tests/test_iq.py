import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from deck import BenchError
from iq import (OUTPUTS, SUPPLIED, SUPPLY_VECTORS, Result, block_power, deviations, end_vctrl, holds_for, phase_deg,
                rising_edges, run_on, run_on_stops, sequence_figures, settled_phases, settled_stop,
                successive_phases, window_phases, worst, wrong_way)

F = 3.2e9
T = 1 / F
VDD = 1.8


def clocks(delays_deg, cycles=40, points=64, edge=0.1):
    """Four CMOS clocks with trapezoid edges, each delayed by its own phase in degrees."""
    t = np.arange(cycles * points) * T / points
    waves = {"time": t}
    for name, delay in zip(OUTPUTS, delays_deg):
        place = (t * F - delay / 360.0) % 1.0
        rise = np.clip(place / edge, 0, 1)
        fall = np.clip((place - 0.5) / edge, 0, 1)
        waves[f"v({name})"] = VDD * (rise - fall)
    return waves


def edges_of(waves):
    return {name: rising_edges(waves["time"], waves[f"v({name})"], VDD / 2) for name in OUTPUTS}


def phases_of(delays_deg, **options):
    waves = clocks(delays_deg, **options)
    return successive_phases(edges_of(waves), 2 * T, 38 * T)


def test_ideal_quadrature_reads_ninety_each():
    assert phases_of([0, 90, 180, 270]) == pytest.approx([90, 90, 90, 90], abs=0.01)


def test_known_skews_read_with_sign():
    # CK90 3 degrees late, CK180 1 degree late, CK270 1.5 degrees early
    phases = phases_of([0, 93, 181, 268.5])
    assert phases == pytest.approx([93, 88, 87.5, 91.5], abs=0.01)
    signed = deviations(phases)
    assert signed == pytest.approx([3, -2, -2.5, 1.5], abs=0.01)
    assert worst(signed) == pytest.approx(3, abs=0.01)


def test_swapped_ck0_and_ck90_gives_a_large_error():
    phases = phases_of([90, 0, 180, 270])
    assert wrong_way(phases)
    assert phases[0] == pytest.approx(270, abs=0.01)
    assert abs(worst(deviations(phases))) == pytest.approx(180, abs=0.01)


def test_reversed_sequence_gives_a_large_error_on_every_pair():
    phases = phases_of([0, 270, 180, 90])
    assert wrong_way(phases)
    assert deviations(phases) == pytest.approx([180, 180, 180, 180], abs=0.01)


def test_product_sequence_is_not_wrong_way():
    assert not wrong_way(phases_of([0, 92, 180, 272]))


def test_phase_near_zero_averages_across_the_wrap():
    t = np.arange(20) * T
    leading = t
    # following edges alternate a little before and after the leading ones
    following = t[1:-1] + np.where(np.arange(18) % 2, 0.01, -0.01) * T
    phase = phase_deg(leading, following, 0, 19 * T)
    assert min(phase, 360 - phase) < 0.01


def test_worst_keeps_the_sign_in_either_order():
    assert worst([-2.0, 1.0]) == -2.0
    assert worst([1.0, -2.0]) == -2.0
    assert worst([2.5, -1.0]) == 2.5
    assert worst([-1.0, 2.5]) == 2.5


def test_settled_phases_average_the_last_two_windows():
    phases, drift = settled_phases([[80, 100, 90, 90], [90.1, 89.9, 90, 90], [90.16, 89.84, 90, 90]])
    assert phases == pytest.approx([90.13, 89.87, 90, 90])
    assert drift == pytest.approx(0.06)


@pytest.mark.parametrize("order", [0, 1])
def test_unsettled_phases_fail(order):
    windows = [[90, 90, 90, 90], [90, 90, 90.15, 90]]
    if order:
        windows.reverse()
    with pytest.raises(ValueError, match="still move"):
        settled_phases(windows)


def test_windows_read_each_stretch():
    waves = clocks([0, 91, 180, 270], cycles=60)
    windows = window_phases(waves, VDD, 58 * T, width=20 * T, windows=2)
    assert len(windows) == 2
    for phases in windows:
        assert phases == pytest.approx([91, 89, 90, 90], abs=0.01)


def test_too_short_a_waveform_fails():
    waves = clocks([0, 90, 180, 270], cycles=6)
    with pytest.raises(ValueError, match="whole cycles"):
        successive_phases(edges_of(waves), 0, 6 * T)


def test_windows_past_the_run_fail():
    waves = clocks([0, 90, 180, 270], cycles=20)
    with pytest.raises(ValueError, match="do not fit"):
        window_phases(waves, VDD, 19 * T, width=10 * T, windows=2)


def test_garbled_waveform_fails():
    waves = clocks([0, 90, 180, 270])
    waves["v(ck90)"][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        edges_of(waves)


def test_missing_output_fails():
    edges = edges_of(clocks([0, 90, 180, 270]))
    del edges["ck180"]
    with pytest.raises(ValueError, match="no edges of ck180"):
        successive_phases(edges, 2 * T, 38 * T)


def test_clock_at_another_frequency_fails():
    leading = np.arange(40) * T
    following = np.arange(80) * T / 2 + T / 8
    with pytest.raises(ValueError, match="following edges in"):
        phase_deg(leading, following, 0, 39 * T)


def test_wandering_phase_fails():
    leading = np.arange(40) * T
    following = leading[:-1] + np.linspace(0, 1, 39) * T
    with pytest.raises(ValueError, match="wander"):
        phase_deg(leading, following, 0, 39 * T)


@pytest.mark.parametrize("phases, message", [
    ([90, 90, 90], "at least 4 values"),
    ([90, 90, 90, 360], "outside 0 to 360"),
    ([90, 90, float("nan"), 90], "NaN"),
])
def test_garbled_phases_fail(phases, message):
    with pytest.raises(ValueError, match=message):
        deviations(phases)


def test_a_run_settled_the_wrong_way_is_counted_and_judged():
    results = {"i_first": Result(3.2e9, [91.0, 89.5, 90.5, 89.0], 0.01, 40e-9),
               "q_first": Result(3.2e9, [270.0, 270.0, 270.0, 270.0], 0.01, 70e-9)}
    figures = sequence_figures(results)
    assert figures["wrong_way_runs"] == 1
    assert figures["error_deg"] == pytest.approx(180)
    assert figures["dev_ck270_ck0_i_first_deg"] == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_corner_error_is_the_worst_run_in_either_order(order):
    runs = [("i_first", Result(3.2e9, [91.0, 89.5, 90.5, 89.0], 0.01, 40e-9)),
            ("cold_high", Result(3.28e9, [88.0, 92.5, 88.0, 91.5], 0.01, 40e-9))]
    if order:
        runs.reverse()
    figures = sequence_figures(dict(runs))
    assert figures["wrong_way_runs"] == 0
    assert figures["error_deg"] == pytest.approx(2.5)
    assert figures["dev_ck90_ck180_cold_high_deg"] == pytest.approx(2.5)


def supply_currents(scale=1.0):
    """Each block draws k mA (k its place in the list) outside 1 to 2 ns, and twice that inside it."""
    t = np.linspace(0, 3e-9, 3001)
    inside = (t >= 1e-9) & (t <= 2e-9)
    data = {"time": t}
    for k, vector in enumerate(SUPPLY_VECTORS, 1):
        data[vector] = scale * k * 1e-3 * np.where(inside, 2.0, 1.0)
    return data


def test_block_power_is_the_supply_times_the_window_mean():
    power = block_power(supply_currents(), VDD, 1e-9, 2e-9)
    assert list(power) == list(SUPPLIED)
    for k, name in enumerate(SUPPLIED, 1):
        assert power[name] == pytest.approx(VDD * 2 * k * 1e-3, rel=1e-3)


def test_block_power_needs_every_supply_current():
    data = supply_currents()
    del data[SUPPLY_VECTORS[3]]
    with pytest.raises(ValueError, match="no supply current"):
        block_power(data, VDD, 1e-9, 2e-9)


def test_a_block_that_feeds_the_supply_fails():
    with pytest.raises(ValueError, match="draws"):
        block_power(supply_currents(scale=-1.0), VDD, 1e-9, 2e-9)


def drifting(amplitude, tau, cycles, slope=0.0):
    """Quadrature clocks whose CK90 starts late by amplitude degrees and recovers with time constant tau, or
    drifts by slope degrees a second."""
    t = np.arange(cycles * 64) * T / 64
    waves = {"time": t}
    for name, delay in zip(OUTPUTS, [0, 90, 180, 270]):
        if name == "ck90":
            delay = delay + amplitude * np.exp(-t / tau) + slope * t
        place = (t * F - delay / 360.0) % 1.0
        waves[f"v({name})"] = VDD * (np.clip(place / 0.1, 0, 1) - np.clip((place - 0.5) / 0.1, 0, 1))
    return waves


def test_run_on_stops_are_a_window_apart_up_to_the_bound():
    assert run_on_stops(40e-9, 80e-9) == pytest.approx([k * 5e-9 for k in range(8, 17)])
    assert run_on_stops(40e-9, 40e-9) == pytest.approx([40e-9])


@pytest.mark.parametrize("run, bound", [(40e-9, 30e-9), (0.0, 10e-9)])
def test_run_on_stops_refuse_a_bound_before_the_run(run, bound):
    with pytest.raises(ValueError, match="no run-on"):
        run_on_stops(run, bound)


# the drift between the windows that end at s - 5 ns and s is amplitude * 2 * (exp(0.5) - 1)^2 * exp(-s / 10 ns),
# 0.308 degrees at 40 ns, 0.113 at 50 ns and 0.069 at 55 ns for 20 degrees
def test_first_settled_stop_of_a_known_recovery():
    waves = drifting(20.0, 10e-9, 260)
    stop, windows, drift = settled_stop(waves, VDD, [40e-9])
    assert stop is None
    assert drift == pytest.approx(0.308, abs=0.01)
    stop, windows, drift = settled_stop(waves, VDD, run_on_stops(40e-9, 80e-9))
    assert stop == pytest.approx(55e-9)
    assert drift == pytest.approx(0.069, abs=0.005)
    assert windows[-1][0] == pytest.approx(90 + 20 * 2 * (np.exp(-5.0) - np.exp(-5.5)), abs=0.005)


def test_twice_the_disturbance_settles_a_window_later():
    stop, _, _ = settled_stop(drifting(40.0, 10e-9, 260), VDD, run_on_stops(40e-9, 80e-9))
    assert stop == pytest.approx(60e-9)


def test_a_steady_drift_never_settles():
    # 0.05 degrees a nanosecond moves each window by 0.25 degrees
    stop, _, drift = settled_stop(drifting(0.0, 10e-9, 260, slope=0.05e9), VDD, run_on_stops(40e-9, 80e-9))
    assert stop is None
    assert drift == pytest.approx(0.25, abs=0.005)


class Deck:
    """Stands in for ngspice: the waveform cut at each length asked for, the lengths kept."""

    def __init__(self, waves):
        self.waves, self.lengths = waves, []

    def __call__(self, length, rerun):
        self.lengths.append((length, rerun))
        kept = self.waves["time"] <= length * (1 + 1e-9)
        return {name: values[kept] for name, values in self.waves.items()}


def test_a_settled_run_is_not_run_on():
    deck = Deck(drifting(20.0, 10e-9, 260))
    _, stop, _, _ = run_on(deck, VDD, 60e-9, "i_first")
    assert stop == pytest.approx(60e-9)
    assert deck.lengths == [(60e-9, False)]


def test_an_unsettled_run_runs_on_to_its_settled_stop():
    deck = Deck(drifting(20.0, 10e-9, 260))
    _, stop, windows, drift = run_on(deck, VDD, 40e-9, "i_first")
    assert deck.lengths == [(40e-9, False), (80e-9, True)]
    assert stop == pytest.approx(55e-9)
    assert drift < 0.1


def test_a_run_that_never_settles_fails():
    deck = Deck(drifting(0.0, 10e-9, 260, slope=0.05e9))
    with pytest.raises(BenchError, match="end of its run-on"):
        run_on(deck, VDD, 40e-9, "i_first")


KVCO = -400e6


@pytest.mark.parametrize("f_level, target, expected", [(3.16e9, 3.12e9, 0.95), (3.24e9, 3.28e9, 0.75)])
def test_end_vctrl_lies_on_the_gain_line(f_level, target, expected):
    # 40 MHz from the code's reading at the hold level is 0.1 V at -400 MHz/V
    assert end_vctrl(5, 0.85, f_level, target, KVCO) == pytest.approx(expected)


def test_a_rising_gain_fails():
    with pytest.raises(BenchError, match="must be negative"):
        end_vctrl(5, 0.85, 3.16e9, 3.12e9, 400e6)


@pytest.mark.parametrize("f_level, target", [(3.32e9, 3.12e9), (3.0e9, 3.28e9)])
def test_end_vctrl_outside_the_control_range_fails(f_level, target):
    with pytest.raises(BenchError, match="outside the control range"):
        end_vctrl(5, 0.85, f_level, target, KVCO)


def test_holds_of_code_and_control_steps():
    # 1 to 2 and 3 to 4 change more than one band bit
    holds, windows = holds_for([(0, 0.85), (1, 0.85), (2, 0.85), (3, 0.85), (4, 0.85), (5, 0.85)])
    assert holds == pytest.approx([12e-9, 4e-9, 7e-9, 4e-9, 7e-9, 4e-9])
    assert windows == [3, 2, 2, 2, 2, 2]
    assert holds_for([(4, 0.85), (3, 0.85)])[0] == pytest.approx([12e-9, 7e-9])
    holds, windows = holds_for([(3, 0.75), (3, 0.95)])
    assert holds == pytest.approx([12e-9, 7e-9])
    assert windows == [3, 3]
    assert holds_for([(1, 0.80), (6, 0.95)])[0] == pytest.approx([12e-9, 9e-9])
    assert holds_for([(3, 0.55), (3, 1.0)])[0] == pytest.approx([12e-9, 9e-9])
    # two codes apart, or a code and VCTRL together, is a large step
    assert holds_for([(3, 0.85), (5, 0.85)])[0] == pytest.approx([12e-9, 9e-9])
    assert holds_for([(3, 0.85), (4, 0.86)])[0] == pytest.approx([12e-9, 9e-9])


def test_no_stop_to_read_fails():
    with pytest.raises(ValueError, match="no stop"):
        settled_stop(drifting(20.0, 10e-9, 260), VDD, [])


def test_a_stop_past_the_waveform_fails():
    with pytest.raises(ValueError, match="do not fit"):
        settled_stop(drifting(20.0, 10e-9, 100), VDD, [40e-9])
