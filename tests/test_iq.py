import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from iq import (OUTPUTS, SUPPLIED, SUPPLY_VECTORS, block_power, deviations, phase_deg, rising_edges, sequence_figures,
                settled_phases, successive_phases, window_phases, worst, wrong_way)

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
    results = {"i_first": (3.2e9, [91.0, 89.5, 90.5, 89.0], 0.01, None), "q_first": (3.2e9, [270.0, 270.0, 270.0, 270.0], 0.01, None)}
    figures = sequence_figures(results)
    assert figures["wrong_way_runs"] == 1
    assert figures["error_deg"] == pytest.approx(180)
    assert figures["dev_ck270_ck0_i_first_deg"] == pytest.approx(-1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_corner_error_is_the_worst_run_in_either_order(order):
    runs = [("i_first", (3.2e9, [91.0, 89.5, 90.5, 89.0], 0.01, None)), ("q_first", (3.2e9, [88.0, 92.5, 88.0, 91.5], 0.01, None))]
    if order:
        runs.reverse()
    figures = sequence_figures(dict(runs))
    assert figures["wrong_way_runs"] == 0
    assert figures["error_deg"] == pytest.approx(2.5)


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
