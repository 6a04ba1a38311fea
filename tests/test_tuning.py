import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from deck import BenchError
from tuning import (Reading, check_steps, frequencies, held_error, least_settled, printed_value, quadrature_lag,
                    read_point, read_steps, settled, step_for, stepped, stepped_holds,
                    swing_reached, hold_schedule, step_holds, FIRST_HOLD, SMALL_STEP_HOLD, STEP_HOLD)

F = 3.2e9


def tank(lag_deg=90.0, swing=0.6, stop=12e-9, step=2e-12, growth=None):
    t = np.arange(0, stop + step / 2, step)
    amplitude = swing * np.ones_like(t) if growth is None else swing * (1 - np.exp(-t / growth))
    phase = 2 * np.pi * F * t
    i_diff = amplitude * np.sin(phase)
    q_diff = amplitude * np.sin(phase - np.radians(lag_deg))
    return {"time": t, "v(i_p)": 0.9 + i_diff / 2, "v(i_n)": 0.9 - i_diff / 2,
            "v(q_p)": 0.9 + q_diff / 2, "v(q_n)": 0.9 - q_diff / 2}


def test_reading_of_a_known_tank():
    reading = read_point(tank(), 12e-9, (3, 0.85), windows=2)
    assert reading.frequency == pytest.approx(F, rel=1e-6)
    assert reading.swing == pytest.approx(0.6, rel=1e-3)
    assert reading.lag_deg[0] == pytest.approx(90, abs=0.1)
    assert reading.lag_deg[1] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("lag", [60.0, 270.0])
def test_lag_follows_the_sequence(lag):
    data = tank(lag_deg=lag)
    low, high = quadrature_lag(data["time"], data["v(i_p)"] - data["v(i_n)"],
                               data["v(q_p)"] - data["v(q_n)"], F, 8e-9, 12e-9)
    assert low == pytest.approx(lag, abs=0.1)
    assert high == pytest.approx(lag, abs=0.1)


def test_growing_swing_is_refused():
    with pytest.raises(BenchError, match="still moving"):
        read_point(tank(growth=3e-9), 8e-9, (7, 1.3), windows=1)


def test_small_swing_is_refused():
    with pytest.raises(BenchError, match="have not started"):
        read_point(tank(swing=0.05, stop=16e-9), 16e-9, (7, 1.3))


def test_short_run_is_refused():
    with pytest.raises(BenchError, match="before"):
        read_point(tank(stop=10e-9), 12e-9, (0, 0.4))
    with pytest.raises(BenchError, match="do not fit"):
        read_point(tank(stop=12e-9), 11e-9, (0, 0.4))


def test_swing_reached_on_a_known_envelope():
    t = np.arange(0, 120e-9, 10e-12)
    envelope = np.minimum(1e-6 * np.exp(np.maximum(t - 1e-9, 0) / 4e-9), 0.6)
    swing = envelope * np.sin(2 * np.pi * F * t)
    expected = 4e-9 * np.log(0.9 * 0.6 / 1e-6)
    assert swing_reached(t, swing, 0.9 * 0.6, 1e-9) == pytest.approx(expected, abs=0.1e-9)
    # half the swing is reached one growth time constant times ln(1.8) sooner
    assert swing_reached(t, swing, 0.5 * 0.6, 1e-9) == pytest.approx(expected - 4e-9 * np.log(1.8), abs=0.1e-9)


def test_swing_not_reached_gives_none():
    t = np.arange(0, 120e-9, 10e-12)
    assert swing_reached(t, 0.5 * np.sin(2 * np.pi * F * t), 0.54, 1e-9) is None


@pytest.mark.parametrize("threshold", [0.0, -0.5, float("nan")])
def test_swing_reached_refuses_a_garbled_threshold(threshold):
    t = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(ValueError, match="threshold"):
        swing_reached(t, 0.6 * np.sin(2 * np.pi * F * t), threshold, 1e-9)


def test_swing_reached_refuses_a_garbled_waveform():
    with pytest.raises(ValueError):
        swing_reached(np.array([0.0, 2e-9, 1e-9]), np.array([0.0, 0.5, 0.6]), 0.5, 0.0)


def test_settled_value_of_an_exponential_approach():
    # 3.2 GHz approached from 0.3% below with a 15 ns time constant, read in 4 ns windows
    final, tau, width = 3.2e9, 15e-9, 4e-9
    means = []
    for k in range(3):
        a, b = 12e-9 + k * width, 12e-9 + (k + 1) * width
        means.append(final * (1 - 0.003 * tau * (np.exp(-a / tau) - np.exp(-b / tau)) / width))
    value, extrapolated = settled(means)
    assert extrapolated
    assert value == pytest.approx(final, rel=1e-9)
    assert means[-1] < final * (1 - 0.0004)


@pytest.mark.parametrize("means", [
    [3.2000e9, 3.2010e9, 3.2015e9 - 1e3],
    [3.2000e9, 3.2010e9, 3.2025e9],
    [3.2000e9, 3.2010e9, 3.2005e9],
    [3.2000e9, 3.2000e9, 3.2005e9],
])
def test_no_extrapolation_without_a_clean_approach(means):
    value, extrapolated = settled(means)
    if means[1] - means[0] and 0 < (means[2] - means[1]) / (means[1] - means[0]) < 0.9:
        assert extrapolated
    else:
        assert not extrapolated and value == means[-1]


def test_tank_read_in_windows_is_extrapolated_only_when_it_moves():
    reading = read_point(tank(stop=24e-9), 24e-9, (3, 0.85))
    assert not reading.extrapolated
    assert reading.frequency == pytest.approx(F, rel=1e-6)


def test_printed_value():
    assert printed_value("v(i_p) = 1.234500000000e+00\n", "v(i_p)") == pytest.approx(1.2345)
    for text, message in (("", "0 printed"), ("v(i_p) = x\n", "not a number"), ("v(i_p) = nan\n", "is nan"),
                          ("v(i_p) = 1\nv(i_p) = 2\n", "2 printed")):
        with pytest.raises(BenchError, match=message):
            printed_value(text, "v(i_p)")


def reading(*means):
    return Reading(frequency=means[-1], last=means[-1], means=tuple(means), extrapolated=False, swing=0.8,
                   lag_deg=(90.0, 90.0))


def test_least_settled_point_in_either_order():
    f = 3.2e9
    # a fast approach that moved 0.04% in its last window and has about as much left to go, a slow
    # one that moved 0.01% with a ratio of 0.95 and nearly 0.2% left, and a turning one
    points = {(0, 0.40): reading(f * 0.9992, f * 0.9996, f * 0.9998),
              (7, 1.30): reading(f * (1 - 0.00390), f * (1 - 0.00380), f * (1 - 0.003705)),
              (3, 0.85): reading(f, f * 1.0003, f * 1.0001)}
    assert least_settled(points) == (7, 1.30)
    assert least_settled(dict(reversed(points.items()))) == (7, 1.30)
    del points[(7, 1.30)]
    assert least_settled(points) == (0, 0.40)
    assert least_settled(dict(reversed(points.items()))) == (0, 0.40)
    points[(3, 0.85)] = reading(f, f * 1.0003, f * 0.9996)
    assert least_settled(points) == (3, 0.85)
    assert least_settled(dict(reversed(points.items()))) == (3, 0.85)


def test_least_settled_refuses_garbled_readings():
    with pytest.raises(BenchError, match="no tuning points"):
        least_settled({})
    for means in ((3.2e9,), (3.2e9, np.nan), (3.2e9, 0.0), (-3.2e9, 3.2e9, 3.2e9)):
        with pytest.raises(BenchError, match="window means"):
            least_settled({(3, 0.85): reading(*means)})


def test_held_error_adds_the_held_run_movement():
    table = reading(3.2e9 * 1.0005)
    late = reading(3.2e9 * (1 - 0.0002), 3.2e9)
    error, movement = held_error(table, late)
    assert movement == pytest.approx(0.0002, rel=1e-3)
    assert error == pytest.approx(0.0005 + 0.0002, rel=1e-3)
    low, _ = held_error(reading(3.2e9 * (1 - 0.0005)), late)
    assert low == pytest.approx(error, rel=1e-3)


def test_held_error_refuses_garbled_readings():
    with pytest.raises(BenchError, match="two windows"):
        held_error(reading(3.2e9), reading(3.2e9))
    with pytest.raises(BenchError, match="frequency"):
        held_error(reading(np.nan), reading(3.2e9, 3.2e9))
    with pytest.raises(BenchError, match="frequency"):
        held_error(reading(3.2e9), reading(3.2e9, -1.0))


def test_step_keeps_fifty_steps_a_cycle_with_margin():
    assert step_for(3.2e9) == pytest.approx(1 / (50 * 1.02 * 3.2e9))
    assert step_for(2.9e9) > step_for(3.6e9)
    for bad in (0.0, -3.2e9, np.nan):
        with pytest.raises(BenchError, match="no time step"):
            step_for(bad)


def test_too_few_steps_a_cycle_fail():
    point = reading(3.2e9, 3.3e9, 3.25e9)
    check_steps(point, 1 / (50 * 3.3e9), "code 0")
    with pytest.raises(BenchError, match="fewer than 50"):
        check_steps(point, 1 / (50 * 3.25e9), "code 0")
    with pytest.raises(BenchError, match="fewer than 50"):
        check_steps(reading(3.3e9, 3.2e9, 3.25e9), 1 / (50 * 3.25e9), "code 0")


def test_missing_or_garbled_steps_fail_before_any_run():
    points = [(0, 0.40), (1, 0.40)]
    for steps in ({(0, 0.40): 5e-12}, {(0, 0.40): 5e-12, (1, 0.40): np.nan}, {(0, 0.40): 5e-12, (1, 0.40): 0.0}):
        with pytest.raises(BenchError, match="code 1 at 0.400 V: time step"):
            frequencies(None, 27, points, steps=steps)


def test_hold_schedule_gives_each_voltage_its_own_hold():
    corners, stops = hold_schedule([0.40, 0.85, 1.30], [12e-9, 9e-9, 7e-9], ramp=0.5e-9)
    assert stops == pytest.approx([12e-9, 21.5e-9, 29e-9])
    assert [t for t, _ in corners] == pytest.approx([0, 12e-9, 12.5e-9, 21.5e-9, 22e-9, 29e-9])
    assert [level for _, level in corners] == [0.40, 0.40, 0.85, 0.85, 1.30, 1.30]
    # swapped holds move the stops, so a hold cannot land on the wrong voltage
    _, swapped = hold_schedule([0.40, 0.85, 1.30], [12e-9, 7e-9, 9e-9], ramp=0.5e-9)
    assert swapped == pytest.approx([12e-9, 19.5e-9, 29e-9])


def test_hold_schedule_refuses_garbled_input():
    for vctrls, holds, ramp, message in (([], [], 0.5e-9, "no control"),
                                         ([0.4, 0.85], [12e-9], 0.5e-9, "1 holds for 2"),
                                         ([0.4, 0.85], [12e-9, np.nan], 0.5e-9, "hold 1"),
                                         ([0.4, 0.85], [0.0, 9e-9], 0.5e-9, "hold 0"),
                                         ([0.4, 0.85], [12e-9, 9e-9], 0.0, "ramp")):
        with pytest.raises(BenchError, match=message):
            hold_schedule(vctrls, holds, ramp)


def test_garbled_runs_with_own_holds_fail_before_any_run():
    with pytest.raises(BenchError, match="no room"):
        stepped_holds(None, 27, 3, [0.4, 0.85, 1.3], [12e-9, 9e-9, 5e-9], width=2e-9)
    with pytest.raises(BenchError, match="2 holds for 3"):
        stepped_holds(None, 27, 3, [0.4, 0.85, 1.3], [12e-9, 9e-9], width=2e-9)
    with pytest.raises(BenchError, match="outside 0 to 7"):
        stepped_holds(None, 27, -1, [0.4, 0.85], [12e-9, 9e-9], width=2e-9)


def stepped_tank(frequencies, stops, step=2e-12, swing=0.6, lag_deg=90.0):
    """A tank that runs at each frequency up to its stop, with the phase kept across the changes."""
    t = np.arange(0, stops[-1] + step / 2, step)
    rate = np.select([t <= stop for stop in stops], frequencies)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(rate[:-1] * step)))
    i_diff = swing * np.sin(phase)
    q_diff = swing * np.sin(phase - np.radians(lag_deg))
    return {"time": t, "v(i_p)": 0.9 + i_diff / 2, "v(i_n)": 0.9 - i_diff / 2,
            "v(q_p)": 0.9 + q_diff / 2, "v(q_n)": 0.9 - q_diff / 2}


def test_each_step_read_at_its_own_stop():
    _, stops = hold_schedule([0.40, 0.85, 1.30], [8e-9, 7e-9, 7e-9], ramp=0.5e-9)
    data = stepped_tank([3.3e9, 3.2e9, 3.1e9], stops)
    points = [(2, 0.40), (2, 0.85), (2, 1.30)]
    readings = read_steps(data, points, stops, step=5e-12, width=2e-9)
    for point, expected in zip(points, (3.3e9, 3.2e9, 3.1e9)):
        assert readings[point].frequency == pytest.approx(expected, rel=1e-4)
        assert readings[point].lag_deg[0] == pytest.approx(90, abs=1)
    with pytest.raises(BenchError, match="3 points for 2 read times"):
        read_steps(data, points, stops[:2], step=5e-12, width=2e-9)


def test_step_too_coarse_for_a_fast_voltage_fails():
    _, stops = hold_schedule([0.40, 0.85], [8e-9, 7e-9], ramp=0.5e-9)
    data = stepped_tank([3.3e9, 3.1e9], stops)
    points = [(2, 0.40), (2, 0.85)]
    read_steps(data, points, stops, step=0.999 / (50 * 3.3e9), width=2e-9)
    with pytest.raises(BenchError, match="code 2 at 0.400 V: .* fewer than 50"):
        read_steps(data, points, stops, step=1 / (50 * 3.2e9), width=2e-9)


def test_garbled_stepped_runs_fail_before_any_run():
    for code, vctrls, step, message in ((8, [0.4, 0.85], 5e-12, "outside 0 to 7"),
                                        (3, [0.4, 0.85], np.nan, "time step"),
                                        (3, [0.4, 0.85, 0.4], 5e-12, "repeated")):
        with pytest.raises(BenchError, match=message):
            stepped(None, 27, code, vctrls, step=step)
    with pytest.raises(BenchError, match="no room"):
        stepped(None, 27, 3, [0.4, 0.85], first=16e-9, after=4e-9, width=2e-9)


def test_step_holds_follow_the_step_size():
    assert step_holds([0.40, 0.535, 0.8459, 1.165, 1.30]) == [FIRST_HOLD, SMALL_STEP_HOLD, STEP_HOLD, STEP_HOLD,
                                                                SMALL_STEP_HOLD]
    # a falling step is held by its size as a rising one is
    assert step_holds([1.30, 0.85, 0.75]) == [FIRST_HOLD, STEP_HOLD, SMALL_STEP_HOLD]
    assert SMALL_STEP_HOLD < STEP_HOLD


@pytest.mark.parametrize("vctrls", [[], [0.4, float("nan")], [0.4, float("inf"), 1.3]])
def test_garbled_stepped_voltages_fail(vctrls):
    with pytest.raises(BenchError, match="control voltages"):
        step_holds(vctrls)
