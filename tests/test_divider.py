import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from deck import BenchError
from divider import (RATIO, TANKS, bisect, chain_lines, chirp_phase, edges, miscounts, period_counts, read_edges, steady_miscounts,
                     tank_for, worst_sensitivity)
from spice_run import SimulationError

CASES = Path(__file__).parent / "cases"
F = 3.2e9
T = 1 / F


def input_edges(cycles=400, frequency=F):
    return np.arange(cycles) / frequency


def fb_from(edges, indices, delay=0.3):
    """FB edges a fixed share of an input cycle after the input edges at indices."""
    indices = np.asarray(indices)
    return edges[indices] + delay * (edges[1] - edges[0])


def every(step, first=3, last=390):
    return np.arange(first, last, step)


def test_exact_division_has_no_miscount():
    edges = input_edges()
    wrong, counts, spread = miscounts(edges, fb_from(edges, every(RATIO)), 2 * T, 395 * T)
    assert wrong == 0
    assert counts.size == 12
    assert counts == pytest.approx(np.full(12, 32.0), abs=1e-9)
    assert spread == pytest.approx(0, abs=1e-9)


def test_a_chirped_input_still_counts_32():
    # input phase of a linear sweep from 2.7 to 3.8 GHz over 200 ns, edges where it passes whole cycles
    low, high, sweep = 2.7e9, 3.8e9, 200e-9
    rate = (high - low) / sweep
    cycles = np.arange(int(low * sweep + rate * sweep ** 2 / 2))
    edges = (-low + np.sqrt(low ** 2 + 2 * rate * cycles)) / rate
    fb = edges[np.arange(5, cycles.size - 1, RATIO)] + 40e-12
    wrong, counts, spread = miscounts(edges, fb, edges[1], edges[-1])
    assert wrong == 0
    assert counts.size == 20
    # a fixed delay in time is a growing share of a cycle as the input speeds up, but well under half of one
    assert 0 < spread < 0.01


@pytest.mark.parametrize("short", [31, 33])
def test_one_period_off_by_a_cycle_is_caught(short):
    edges = input_edges()
    indices = 3 + np.cumsum([0] + [RATIO] * 5 + [short] + [RATIO] * 5)
    wrong, counts, _ = miscounts(edges, fb_from(edges, indices), 2 * T, (indices[-1] + 20) * T)
    assert wrong == 1
    assert np.count_nonzero(np.round(counts) == short) == 1


def test_a_missing_fb_edge_is_caught():
    edges = input_edges()
    indices = np.delete(every(RATIO), 5)
    wrong, counts, _ = miscounts(edges, fb_from(edges, indices), 2 * T, 395 * T)
    assert wrong == 1
    assert counts.max() == pytest.approx(2 * RATIO, abs=1e-9)


def test_an_extra_fb_edge_is_caught_on_both_sides():
    edges = input_edges()
    indices = np.sort(np.concatenate((every(RATIO), [3 + 4 * RATIO + 10])))
    wrong, _, _ = miscounts(edges, fb_from(edges, indices), 2 * T, 395 * T)
    assert wrong == 2


def test_undivided_and_halved_outputs_miscount_every_period():
    edges = input_edges()
    assert miscounts(edges, fb_from(edges, every(RATIO // 2)), 2 * T, 395 * T)[0] >= 20
    assert miscounts(edges, fb_from(edges, every(2 * RATIO)), 2 * T, 395 * T)[0] >= 5


def test_fb_a_third_of_a_cycle_slow_is_caught():
    edges = input_edges()
    fb = 3 * T + np.arange(12) * 32.3 * T
    wrong, counts, _ = miscounts(edges, fb, 2 * T, 380 * T)
    assert counts == pytest.approx(np.full(11, 32.3))
    assert wrong == 11


def test_a_stage_running_free_near_half_its_clock_is_caught_by_its_slip():
    edges = input_edges(120)
    locked = 1.3 * T + np.arange(55) * 2 * T
    free = 1.3 * T + np.arange(55) * 2.04 * T
    assert miscounts(edges, free, T, 110 * T, 2)[0] == 0
    assert steady_miscounts(edges, locked, T, 110 * T, 2) == 0
    assert steady_miscounts(edges, free, T, 110 * T, 2) == 1
    assert steady_miscounts(edges, locked[:3], T, 110 * T, 2) == 1
    assert steady_miscounts(edges, np.array([]), T, 110 * T, 2) == 1


def test_fb_that_stops_is_caught():
    edges = input_edges()
    wrong, counts, _ = miscounts(edges, fb_from(edges, every(RATIO, 3, 200)), 2 * T, 395 * T)
    assert counts.size == 6
    assert wrong == 1


def test_fb_that_never_rises_is_caught():
    edges = input_edges()
    assert miscounts(edges, np.array([]), 2 * T, 395 * T)[0] == 1


def test_open_spans_are_read_at_both_ends():
    edges = input_edges()
    counts, before, after = period_counts(edges, fb_from(edges, [10, 42]), 2 * T, 60 * T)
    assert counts == pytest.approx([32.0])
    assert before == pytest.approx(8.3)
    assert after == pytest.approx(60 - 42.3)


@pytest.mark.parametrize("edges", [[0.0, 1e-10, np.nan, 3e-10], [0.0, 2e-10, 1e-10, 3e-10]])
def test_garbled_input_edges_fail(edges):
    with pytest.raises(ValueError):
        miscounts(np.array(edges), np.array([1.5e-10]), 0.0, 3e-10)


def test_window_outside_the_input_fails():
    edges = input_edges()
    with pytest.raises(ValueError):
        miscounts(edges, fb_from(edges, every(RATIO)), 2 * T, 500 * T)
    with pytest.raises(ValueError):
        miscounts(edges, fb_from(edges, every(RATIO)), 5 * T, 5 * T)


def test_missing_run_data_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_edges(tmp_path / "sweep_cold.txt", 1.8)


def test_garbled_run_data_fails():
    with pytest.raises(SimulationError):
        read_edges(CASES / "garbled.txt", 1.8)


def test_run_data_without_fb_fails():
    # two columns that are not the bench's vectors
    with pytest.raises(SimulationError):
        read_edges(CASES / "rc_tran.txt", 1.8)


def phase_at(expression, time):
    return eval(expression.replace("time", repr(time)), {"min": min, "max": max})


def test_chirp_phase_runs_at_both_ends_and_is_continuous():
    low, high, start, sweep = 2.7e9, 3.8e9, 30e-9, 400e-9
    expression = chirp_phase(low, high, start, sweep)
    h = 1e-12

    def rate(time):
        return (phase_at(expression, time + h) - phase_at(expression, time - h)) / (2 * h)

    assert rate(10e-9) == pytest.approx(low, rel=1e-6)
    assert rate(start + sweep / 2) == pytest.approx((low + high) / 2, rel=1e-6)
    assert rate(start + sweep + 20e-9) == pytest.approx(high, rel=1e-6)
    # cycles over the sweep: the mean frequency times its length
    swept = phase_at(expression, start + sweep) - phase_at(expression, start)
    assert swept == pytest.approx((low + high) / 2 * sweep, rel=1e-9)


def test_bisection_finds_a_known_threshold():
    threshold = 0.123
    held, failed = bisect(lambda swing: swing >= threshold, 1.6, steps=10)
    assert failed < threshold <= held
    assert held - failed == pytest.approx(1.6 / 2 ** 10)


def test_bisection_that_always_divides_reports_no_failure():
    assert bisect(lambda swing: True, 0.8, steps=5) == (0.025, 0.0)


def test_bisection_fails_when_the_top_does_not_divide():
    with pytest.raises(BenchError):
        bisect(lambda swing: swing < 0.5, 1.6)


def test_bisection_rejects_a_bad_top():
    with pytest.raises(ValueError):
        bisect(lambda swing: True, 0.0)


def test_first_stage_edges_are_read_from_its_outputs():
    t = np.linspace(0, 40 * T, 8001)
    data = {"time": t, "v(clk_p)": 0.7 + 0.2 * np.sin(2 * np.pi * F * t - 0.5),
            "v(clk_n)": 0.7 - 0.2 * np.sin(2 * np.pi * F * t - 0.5),
            "v(div1_p)": 1.5 + 0.2 * np.sin(np.pi * F * t - 1.0),
            "v(div1_n)": 1.5 - 0.2 * np.sin(np.pi * F * t - 1.0)}
    clock, stage = edges(data, 1.8, "stage")
    assert clock.size == 40 and stage.size == 20
    assert miscounts(clock, stage, 2 * T, 39 * T, 2)[0] == 0
    with pytest.raises(BenchError):
        edges(data, 1.8, "fb")
    with pytest.raises(ValueError):
        edges(data, 1.8, "div2")


def test_worst_sensitivity_in_either_order():
    assert worst_sensitivity([(2.7e9, 0.05), (3.8e9, 0.20)]) == (3.8e9, 0.20)
    assert worst_sensitivity([(3.8e9, 0.20), (2.7e9, 0.05)]) == (3.8e9, 0.20)
    with pytest.raises(ValueError):
        worst_sensitivity([])


def test_tank_table_is_sane_and_unknown_corners_fail():
    for name in ("tt", "ss", "ff", "ss_cold", "ff_hot", "ff_rhigh", "ss_rlow"):
        tank = tank_for(name)
        assert 2.5e9 < tank.low < 3.12e9 and 3.28e9 < tank.high < 4e9
        assert 0.3 < tank.swing < 1.2 and 0.4 < tank.common < 0.9
    assert len(TANKS) == 7
    with pytest.raises(BenchError):
        tank_for("nokit")
    assert math.isclose(tank_for("ss").swing, 0.7124)


def test_chain_takes_the_bias_block_or_its_currents():
    corner = type("Corner", (), {"vdd": 1.8})()
    fed = chain_lines(corner, 0.68, 0.8, "0", (47e-6, 48e-6))
    assert not any(line.startswith("xbias") for line in fed)
    assert "ifeed_div1 vdd ib_div1 4.7e-05" in fed and "ifeed_div2 vdd ib_div2 4.8e-05" in fed
    biased = chain_lines(corner, 0.68, 0.8, "0")
    assert any(line.startswith("xbias") for line in biased)
    assert "vmeter_div1 bias_div1 ib_div1 0" in biased
    # each side swings half the differential peak about the common mode
    assert "bclkp clk_p 0 v = 0.68 + 0.4 * sin(2 * pi * 0)" in fed
    assert "bclkn clk_n 0 v = 0.68 - 0.4 * sin(2 * pi * 0)" in fed
