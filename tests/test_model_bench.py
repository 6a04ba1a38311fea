import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loopgain
import model
import spice_run
import tuning
from deck import BenchError, Corner

CASES = Path(__file__).parent / "cases"
FILTER = dict(r1=2400.0, c1=200e-12, c2=5.6e-12, r3=800.0, c3=3.0e-12)
SWEEP = np.logspace(4, 9, 101)


# filter

def test_filter_fit_recovers_known_values():
    z_in, z_ctrl = model.filter_model(SWEEP, **FILTER)
    fitted = model.fit_filter(SWEEP, z_in, z_ctrl)
    for name, value in FILTER.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)


def test_filter_fit_finds_a_resistor_ten_times_small():
    values = dict(FILTER, r1=240.0)
    fitted = model.fit_filter(SWEEP, *model.filter_model(SWEEP, **values))
    assert fitted["r1"] == pytest.approx(240.0, rel=1e-4)
    assert fitted["c3"] == pytest.approx(3.0e-12, rel=1e-4)


def test_filter_fit_fails_on_a_load_it_cannot_represent():
    z_in, z_ctrl = model.filter_model(SWEEP, **FILTER)
    # a resonance on the pump node near the loop's bandwidth
    s = 2j * np.pi * SWEEP
    extra = s * 1e-12 / (1 + s * 1e-6 * 1e-12 + (s ** 2) * 1e-6 * 1e-12 * 1e-2)
    z_in = 1 / (1 / z_in + extra)
    with pytest.raises(ValueError, match="misses"):
        model.fit_filter(SWEEP, z_in, z_ctrl)


@pytest.mark.parametrize("bad", ["nan", "zero", "short"])
def test_filter_fit_rejects_bad_input(bad):
    z_in, z_ctrl = model.filter_model(SWEEP, **FILTER)
    frequency = SWEEP
    if bad == "nan":
        z_in = z_in.copy()
        z_in[5] = np.nan
    elif bad == "zero":
        z_in = np.zeros_like(z_in)
    else:
        frequency = SWEEP[:4]
        z_in, z_ctrl = z_in[:4], z_ctrl[:4]
    with pytest.raises(ValueError):
        model.fit_filter(frequency, z_in, z_ctrl)


def test_transimpedance_with_a_capacitive_load_adds_to_c3():
    load = 2j * np.pi * SWEEP * 2.0e-12
    result = model.transimpedance(SWEEP, **dict(FILTER, c3=1.0e-12), load=load)
    assert result == pytest.approx(model.filter_model(SWEEP, **FILTER)[1], rel=1e-9)
    # and it is the loop-gain script's filter
    assert result == pytest.approx(loopgain.filter_impedance(SWEEP, **FILTER), rel=1e-9)


# oscillator

POINTS = model.VCTRL_POINTS


def synthetic_tuning(cross=0.0, scale=1.0, step_power=3):
    """Code 3's curve and a bank step that grows as the cube of its frequency, with a curvature in the
    code; cross adds a term the fit cannot follow, and scale moves every frequency with the step as
    its power."""
    base = np.array([3.356, 3.336, 3.237, 3.143, 3.129]) * 1e9
    curve = base * scale
    ratio = (curve / base[2]) ** step_power
    shift = curve - curve[2]
    table = {}
    for code in model.CODES:
        step = code - 3
        values = curve + (-63e6 * step + 1.1e6 * step ** 2) * ratio + cross * step ** 2 * shift
        for v, value in zip(POINTS, values):
            table[(code, v)] = value
    return table


def test_tuning_fit_rebuilds_every_code():
    full = synthetic_tuning()
    measured = {point: full[point] for point in model.tuning_points(True)}
    assert len(measured) == 9
    table, misses, step = model.fit_tuning(measured)
    for code in model.CODES:
        for index, v in enumerate(POINTS):
            assert table[code, index] == pytest.approx(full[(code, v)], rel=1e-12)
    assert max(abs(miss) for miss in misses.values()) < 1e-12
    assert step.b0 == pytest.approx(-63e6, rel=1e-9)
    # code 0 is the fastest
    assert np.all(np.diff(table[:, 2]) < 0)


@pytest.mark.parametrize("code", [0, 7])
def test_code_factor_is_the_derivative_of_the_fit(code):
    step = model.CodeStep(b0=-63e6, q=1.1e6, reference=3.237e9)
    curve = lambda v: 3.5e9 - 400e6 * v
    fitted = lambda v: curve(v) + (step.b0 * (code - 3) + step.q * (code - 3) ** 2) * (curve(v) / step.reference) ** 3
    slope = (fitted(0.851) - fitted(0.849)) / (curve(0.851) - curve(0.849))
    assert step.factor(code, curve(0.85)) == pytest.approx(slope, rel=1e-6)
    # the faster codes tune harder
    assert (step.factor(code, curve(0.85)) > 1) == (code < 3)


def test_tuning_fit_scales_the_step_to_another_temperature():
    _, _, step = model.fit_tuning({point: value for point, value in synthetic_tuning().items()
                                   if point in model.tuning_points(True)})
    hot = synthetic_tuning(scale=0.99)
    measured = {point: hot[point] for point in model.tuning_points(False)}
    assert len(measured) == 6
    table, misses, kept = model.fit_tuning(measured, step)
    assert kept is step
    for code in model.CODES:
        for index, v in enumerate(POINTS):
            assert table[code, index] == pytest.approx(hot[(code, v)], rel=1e-12)


def test_tuning_fit_fails_when_the_step_does_not_scale():
    _, _, step = model.fit_tuning({point: value for point, value in synthetic_tuning().items()
                                   if point in model.tuning_points(True)})
    hot = synthetic_tuning(scale=0.95, step_power=-6)
    measured = {point: hot[point] for point in model.tuning_points(False)}
    with pytest.raises(ValueError, match="misses code 7 at 1.3 V"):
        model.fit_tuning(measured, step)


def test_tuning_fit_fails_on_a_bank_it_cannot_follow():
    full = synthetic_tuning(cross=0.01)
    measured = {point: full[point] for point in model.tuning_points(True)}
    with pytest.raises(ValueError, match="misses code 7 at 1.3 V"):
        model.fit_tuning(measured)


def test_tuning_fit_fails_when_the_check_point_is_off():
    full = synthetic_tuning()
    measured = {point: full[point] for point in model.tuning_points(True)}
    check = model.CHECK_POINTS[0]
    measured[check] *= 1.003
    with pytest.raises(ValueError, match=f"code {check[0]} at {check[1]} V"):
        model.fit_tuning(measured)


def test_tuning_fit_needs_its_points():
    full = synthetic_tuning()
    measured = {point: full[point] for point in model.tuning_points(True) if point != (7, 0.85)}
    with pytest.raises(ValueError, match="no measured frequency"):
        model.fit_tuning(measured)
    measured = {point: full[point] for point in model.tuning_points(True)}
    measured[(3, 0.40)] = float("nan")
    with pytest.raises(ValueError, match="not a positive number"):
        model.fit_tuning(measured)



# time steps from points already read

def reading(*means):
    return tuning.Reading(means[-1], means[-1], tuple(means), False, 0.8, (90.0, 90.0))


def test_step_comes_from_the_slowest_bounding_point():
    known = {(0, 0.40): reading(3.50e9, 3.55e9), (3, 0.40): reading(3.30e9, 3.32e9)}
    steps = model.bounded_steps([(3, 0.85), (7, 1.30), (0, 0.85)], known)
    # code 3 and above are bounded by code 3 at 0.40 V, its faster window counting
    assert steps[(3, 0.85)] == pytest.approx(1 / (50 * 1.02 * 3.32e9), rel=1e-12)
    assert steps[(7, 1.30)] == steps[(3, 0.85)]
    assert steps[(0, 0.85)] == pytest.approx(1 / (50 * 1.02 * 3.55e9), rel=1e-12)
    assert steps[(3, 0.85)] > steps[(0, 0.85)] > tuning.MAX_STEP


def test_step_bound_is_the_same_in_either_order():
    slow, fast = reading(3.2e9, 3.1e9), reading(3.6e9, 3.5e9)
    one = model.bounded_steps([(7, 1.30)], {(3, 0.85): slow, (0, 0.40): fast})
    other = model.bounded_steps([(7, 1.30)], {(0, 0.40): fast, (3, 0.85): slow})
    assert one == other == {(7, 1.30): pytest.approx(1 / (50 * 1.02 * 3.2e9), rel=1e-12)}


def test_a_point_faster_than_every_read_point_keeps_the_fixed_step():
    known = {(3, 0.40): reading(3.3e9, 3.3e9), (0, 0.85): reading(3.4e9, 3.4e9)}
    # code 0 at 0.40 V may run faster than either
    assert model.bounded_steps([(0, 0.40)], known) == {(0, 0.40): tuning.MAX_STEP}
    assert model.bounded_steps([(0, 0.40)], {}) == {(0, 0.40): tuning.MAX_STEP}


@pytest.mark.parametrize("means", [(float("nan"), 3.3e9), (0.0, -1.0)])
def test_a_garbled_bounding_point_fails(means):
    with pytest.raises(BenchError, match="window means"):
        model.bounded_steps([(7, 1.30)], {(3, 0.40): reading(*means)})



# work on the worker pool

def test_points_are_shared_into_balanced_decks(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "workers", lambda: 2)
    steps = {(3, 0.535): 4e-12, (3, 0.85): 5e-12, (3, 1.165): 5e-12, (3, 1.30): 6e-12, (0, 0.85): 4e-12,
             (7, 0.85): 5e-12, (7, 1.30): 6e-12}
    tasks = model.tuning_tasks(None, 1, list(steps), steps, "b")
    assert list(tasks) == ["tuning_1_b0", "tuning_1_b1"]
    loads = sorted(load for load, _ in tasks.values())
    # 4000 + 3200 * 3 + 2667 * 2 time points in all, shared within one point of each other
    assert sum(loads) == pytest.approx(model.POINT_RUN * sum(1 / step for step in steps.values()), rel=1e-12)
    assert loads[1] - loads[0] < model.POINT_RUN / 6e-12


def test_each_deck_runs_its_own_points_at_its_own_steps(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "workers", lambda: 2)
    calls = []
    monkeypatch.setattr(model, "frequencies", lambda corner, temp, points, name, steps:
                        calls.append((corner.workdir, temp, sorted(points), name, steps)) or {})
    corner = Corner("tt", tmp_path, tmp_path, tmp_path, 1.8, 27.0)
    steps = {(3, 0.40): 4e-12, (3, 0.535): 5e-12, (3, 0.85): 6e-12, (3, 1.165): 7e-12, (3, 1.30): 8e-12,
             (7, 1.30): 9e-12}
    tasks = model.tuning_tasks(corner, 0, list(steps), steps, "c")
    for _, (part, function) in tasks.values():
        assert part == "oscillator tuning"
        function()
    assert sorted(point for call in calls for point in call[2]) == sorted(steps)
    for folder, temp, points, name, given in calls:
        assert folder == tmp_path / name and folder.is_dir()
        assert temp == model.TEMPS[0]
        assert given == {point: steps[point] for point in points}


def test_a_few_points_share_one_deck(monkeypatch):
    monkeypatch.setattr(model, "workers", lambda: 8)
    steps = {(3, 0.40): 5e-12, (0, 0.40): 5e-12}
    assert list(model.tuning_tasks(None, 1, list(steps), steps, "a")) == ["tuning_1_a0"]


def test_every_point_is_read_once_in_its_round(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "workers", lambda: 2)
    monkeypatch.setattr(spice_run, "workers", lambda: 2)
    table = synthetic_tuning()
    decks, starts = [], []

    def frequency(temp, code, vctrl):
        curve = [table[(code, v)] for v in POINTS]
        return np.interp(vctrl, POINTS, curve) * (1 - 1e-5 * (temp - 27))

    def frequencies(corner, temp, points, name, steps):
        decks.append((name, corner.workdir, temp, list(points), steps))
        return {point: reading(frequency(temp, *point)) for point in points}

    def stepped_holds(corner, temp, code, vctrls, holds, name, step, width, kick):
        assert list(vctrls) == sorted(vctrls) and holds == tuning.step_holds(vctrls)
        assert width == model.POINT_WINDOW and kick == model.KICK
        points = [(code, vctrl) for vctrl in vctrls]
        return frequencies(corner, temp, points, name, dict.fromkeys(points, step))

    def start_time(corner, temp, swing, name):
        starts.append((name, corner.workdir, temp, swing))
        return 80e-9

    monkeypatch.setattr(model, "frequencies", frequencies)
    monkeypatch.setattr(tuning, "stepped_holds", stepped_holds)
    monkeypatch.setattr(model, "start_time", start_time)
    monkeypatch.setattr(model, "divider_delays", lambda corner, temps: np.full(len(temps), 900e-12))
    monkeypatch.setattr(model, "reset_widths", lambda corner, temps: np.full(len(temps), 320e-12))
    flat = np.full((3, 5), 500e-6)
    monkeypatch.setattr(model, "pump_currents", lambda corner, temps, points: (flat, flat))
    monkeypatch.setattr(model, "hold_buffer", lambda corner, temps: (np.full(3, 900e-6), np.full(3, 0.85)))
    monkeypatch.setattr(model, "filter_and_load", lambda corner, temps, points, code: (SWEEP, [FILTER] * 3, None))
    monkeypatch.setattr(model, "compile_scenarios", lambda workdir: workdir / "scenario.vvp")
    corner = Corner("tt", tmp_path, tmp_path, tmp_path, 1.8, 27.0)

    blocks, widths, delays, oscillator, image = model.measure_corner(corner, {-40.0, 27.0, 125.0}, model.PartClock())
    assert image == tmp_path / "scenarios" / "scenario.vvp"
    assert widths.tolist() == [320e-12] * 3 and blocks.vmid.tolist() == [0.85] * 3

    read = [(temp, point) for _, _, temp, points, _ in decks for point in points]
    assert len(read) == len(set(read)) == 27
    for name, folder, temp, points, steps in decks:
        assert folder == tmp_path / name
        round_ = name.split("_")[2][0]
        if round_ == "a":
            assert temp == 27.0 and {code for code, _ in points} == {0} and set(steps.values()) == {tuning.MAX_STEP}
        elif round_ == "b":
            assert temp == 27.0 or points == [(7, 1.30)]
            if temp == 27.0:
                # one stepped run a code, at the step of its fastest point
                assert len({code for code, _ in points}) == 1 and len(set(steps.values())) == 1
        else:
            assert temp in (-40.0, 125.0) and (7, 1.30) not in points
    for name, folder, temp, swing in starts:
        assert folder == tmp_path / name
        assert swing == 0.8
    assert sorted(temp for _, _, temp, _ in starts) == [-40.0, 27.0, 125.0]
    assert oscillator.starts == [80e-9] * 3
    assert set(oscillator.gains) == {-40.0, 125.0}
    assert oscillator.tables[1][3] == pytest.approx([table[(3, v)] for v in POINTS], rel=1e-9)


def test_longest_first_in_either_order():
    one = model.longest_first({"short": (1.0, "s"), "long": (3.0, "l"), "middle": (2.0, "m")})
    other = model.longest_first({"middle": (2.0, "m"), "long": (3.0, "l"), "short": (1.0, "s")})
    assert list(one.items()) == list(other.items()) == [("long", "l"), ("middle", "m"), ("short", "s")]


def test_clock_returns_results_by_name_and_shares_the_cpu(monkeypatch):
    # one worker, so that the clock readings come in a known order
    monkeypatch.setattr(spice_run, "workers", lambda: 1)
    monkeypatch.setattr(model, "cpu_seconds", lambda: 100.0)
    clock = model.PartClock()
    times = iter([0.0, 3.0, 10.0, 11.0])
    monkeypatch.setattr(model.time, "monotonic", lambda: next(times))
    results = clock.run({"first": ("tuning", lambda: 1), "second": ("pump", lambda: 2)})
    assert results == {"first": 1, "second": 2}
    monkeypatch.setattr(model, "cpu_seconds", lambda: 140.0)
    # 3 s and 1 s of worker time share 40 s of cpu
    assert clock.shares() == {"tuning": pytest.approx(30.0), "pump": pytest.approx(10.0)}


def test_clock_raises_a_task_error(monkeypatch):
    monkeypatch.setattr(spice_run, "workers", lambda: 2)

    def broken():
        raise BenchError("deck failed")

    with pytest.raises(BenchError, match="deck failed"):
        model.PartClock().run({"good": ("pump", lambda: 1), "bad": ("filter", broken)})

# parameters, margin and ramps

def linear_parameters(gains=(-350e6,) * 8, current=500e-6):
    temps = (-40.0, 27.0, 125.0)
    points = np.array(POINTS)
    fvco = np.array([[3.40e9 * (1 - 0.018 * code) + gains[code] * (points - 0.85) for code in model.CODES]
                     for _ in temps])
    flat = np.full((3, len(POINTS)), current)
    return model.Parameters(temps=temps, points=POINTS, fvco=fvco, isink=flat, isource=flat,
                            reset=np.full(3, 300e-12), hold=np.full(3, 600e-6), vmid=np.full(3, 0.85),
                            r1=np.full(3, 2400.0), r3=np.full(3, 800.0), c1=200e-12, c2=5.6e-12, c3=0.5e-12,
                            start=[100e-9] * 3, divider_delay=np.full(3, 0.9e-9))


class Blocks:
    """Pump and filter tables as the bench measures them, with the varactor gates as a plain capacitor."""

    def __init__(self, current=(500e-6, 500e-6), gate=2.5e-12, r1=2400.0):
        self.temps = (-40.0, 27.0, 125.0)
        self.points = POINTS
        self.isink = np.array([np.full(len(POINTS), value) for value in (current[0], 500e-6, current[1])])
        self.isource = self.isink
        self.gate = gate
        self.r1 = r1

    def impedance(self, t_index, v_index, frequency):
        load = 2j * np.pi * frequency * self.gate
        return model.transimpedance(frequency, self.r1, 200e-12, 5.6e-12, 800.0, 0.5e-12, load)


def flat_gains(gain=350e6, cold=None, hot=None):
    cold = cold or {v: gain for v in (0.535, 0.85, 1.165)}
    hot = hot or {v: gain for v in (0.535, 0.85, 1.165)}
    return {-40.0: cold, 125.0: hot}


def SAME(code, temp, vctrl):
    return 1.0


def test_margin_matches_the_loop_gain_script():
    worst = model.loop_margin(Blocks(), [3], flat_gains(), SAME)
    frequency = np.logspace(4, 9, 501)
    gain = loopgain.open_loop(frequency, loopgain.filter_impedance(frequency, **FILTER), 500e-6, 350e6, 32)
    crossover, margin = loopgain.crossover_margin(frequency, gain)
    assert worst.margin == pytest.approx(margin, abs=1e-6)
    assert worst.crossover == pytest.approx(crossover, rel=1e-6)
    assert 60 < worst.margin < 70
    assert worst.gain == pytest.approx(350e6, rel=1e-9)


@pytest.mark.parametrize("weak", [-40.0, 125.0])
def test_margin_takes_the_worst_temperature_in_either_order(weak):
    low = {0.535: 350e6, 0.85: 350e6, 1.165: 60e6}
    gains = flat_gains(cold=low) if weak < 0 else flat_gains(hot=low)
    worst = model.loop_margin(Blocks(), [3], gains, SAME)
    assert (worst.temp, worst.vctrl) == (weak, 1.165)
    assert worst.gain == pytest.approx(60e6, rel=1e-9)
    assert worst.margin < model.loop_margin(Blocks(), [3], flat_gains(), SAME).margin - 10


@pytest.mark.parametrize("codes", [[2, 5], [5, 2]])
def test_margin_scales_the_gain_to_each_code(codes):
    # a factor that falls with the code lowers the gain of the slower codes, so code 5 is the worst
    worst = model.loop_margin(Blocks(), codes, flat_gains(100e6), lambda code, temp, vctrl: 1 - 0.05 * (code - 3))
    assert worst.code == 5
    assert worst.gain == pytest.approx(100e6 * (1 - 2 * 0.05), rel=1e-9)


def test_margin_takes_the_pump_current_of_its_temperature():
    worst = model.loop_margin(Blocks(current=(250e-6, 500e-6)), [3], flat_gains(100e6), SAME)
    assert worst.temp == -40.0
    assert worst.current == pytest.approx(250e-6)


def test_margin_falls_with_a_small_r1():
    worst = model.loop_margin(Blocks(r1=240.0), [3], flat_gains(), SAME)
    assert worst.margin < 45


def test_margin_needs_a_kept_code():
    with pytest.raises(BenchError, match="keeps no code"):
        model.loop_margin(Blocks(), [], flat_gains(), SAME)


def test_local_gains_from_the_secants():
    measured = {(3, v): 3.2e9 - 300e6 * (v - 0.85) for v in (0.505, 0.535, 0.85, 0.88, 1.165, 1.195)}
    measured[(3, 1.195)] = measured[(3, 1.165)] - 80e6 * 0.03
    gains = model.local_gains(measured)
    assert gains[0.535] == pytest.approx(300e6)
    assert gains[0.85] == pytest.approx(300e6)
    assert gains[1.165] == pytest.approx(80e6)
    del measured[(3, 0.88)]
    with pytest.raises(ValueError, match="no measured frequency"):
        model.local_gains(measured)


def test_kept_codes_span_the_reference_range():
    # bands 1.8% apart at vmid: 3.28 GHz is nearest code 2 and 3.12 GHz code 5
    codes = model.kept_codes(linear_parameters())
    assert codes == [2, 3, 4, 5]


def test_control_voltage_inverts_the_curve():
    parameters = linear_parameters()
    target = 3.40e9 * (1 - 0.018 * 3) + (-350e6) * (1.0 - 0.85)
    assert parameters.control_voltage(3, 27.0, target) == pytest.approx(1.0, abs=1e-9)
    assert parameters.control_voltage(3, 27.0, 4e9) is None


def test_ramp_reference_picks_the_end_of_the_range():
    gains = [-350e6] * 8
    parameters = linear_parameters(gains)
    # a hot oscillator 3% slower needs a lower vctrl on the same code
    parameters.fvco[2] *= 0.97
    room, reference, code, span = model.ramp_reference(parameters, -40.0)
    assert span[0] < 0.6
    assert room == pytest.approx(span[0] - 0.40)
    for other in model.references()[::50]:
        searched, _, failed = parameters.search(-40.0, other)
        if failed:
            continue
        levels = [parameters.control_voltage(searched, temp, 32 * other) for temp in (-40.0, 125.0)]
        if None not in levels:
            assert room <= min(min(levels) - 0.40, 1.30 - max(levels)) + 1e-12


def test_parameter_file_round_trip_through_the_scenario(scenario, tmp_path):
    parameters = linear_parameters()
    path = model.write_parameters(tmp_path / "params.txt", parameters, ["test table"])
    text = model.run_scenario(scenario, path, "cold", 100e6, temp="27")
    figures = model.scenario_figures(text, ["cold_start_locked", "band", "cal_fail"])
    assert figures["cold_start_locked"] == 1
    # the emulated search keeps the same code as the control logic
    assert figures["band"] == parameters.search(27.0, 100e6)[0] == 3


def test_never_start_is_written_and_fails_the_cold_start(scenario, tmp_path):
    parameters = linear_parameters()
    parameters.start = [100e-9, None, 100e-9]
    path = model.write_parameters(tmp_path / "params.txt", parameters)
    assert "start 27 never" in path.read_text()
    text = model.run_scenario(scenario, path, "cold", 100e6, temp="27")
    figures = model.scenario_figures(text, ["cold_start_locked", "band", "cal_fail"])
    assert figures["cold_start_locked"] == 0
    assert "lock_time_us" not in figures


def test_unmeasured_start_is_written_and_left_alone_elsewhere(scenario, tmp_path):
    parameters = linear_parameters()
    parameters.start = [100e-9, model.UNMEASURED, 100e-9]
    path = model.write_parameters(tmp_path / "params.txt", parameters)
    assert "start 27 unmeasured" in path.read_text()
    text = model.run_scenario(scenario, path, "cold", 100e6, temp="-40")
    figures = model.scenario_figures(text, ["cold_start_locked", "band", "cal_fail"])
    assert figures["cold_start_locked"] == 1


@pytest.mark.parametrize("temp", ["27", "100"])
def test_a_start_that_reads_an_unmeasured_time_stops(scenario, tmp_path, temp):
    parameters = linear_parameters()
    parameters.start = [100e-9, model.UNMEASURED, 100e-9]
    path = model.write_parameters(tmp_path / "params.txt", parameters)
    with pytest.raises(BenchError, match="unmeasured"):
        model.run_scenario(scenario, path, "cold", 100e6, temp=temp)


@pytest.fixture(scope="module")
def scenario(tmp_path_factory):
    return model.compile_scenarios(tmp_path_factory.mktemp("scenario"))


def test_step_comparison_runs_its_decks_in_a_step_folder(scenario, monkeypatch, tmp_path):
    monkeypatch.setattr(spice_run, "workers", lambda: 2)
    folders = []

    def keep(value):
        def run(corner, temps, *rest):
            folders.append(corner.workdir)
            return value(len(temps), len(rest[0]) if rest else 0)
        return run

    load = 2j * np.pi * SWEEP * 2.5e-12
    monkeypatch.setattr(model, "divider_delays", keep(lambda temps, points: np.full(temps, 900e-12)))
    monkeypatch.setattr(model, "reset_widths", keep(lambda temps, points: np.full(temps, 320e-12)))
    monkeypatch.setattr(model, "pump_currents", keep(lambda temps, points: (np.full((temps, points), 500e-6),) * 2))
    monkeypatch.setattr(model, "hold_buffer", keep(lambda temps, points: (np.full(temps, 900e-6),
                                                                                   np.full(temps, 0.85))))
    monkeypatch.setattr(model, "filter_and_load", keep(lambda temps, points: (
        SWEEP, [dict(FILTER, c3=0.5e-12)] * temps, [[load] * points] * temps)))
    monkeypatch.setattr(model, "compile_scenarios", lambda workdir: folders.append(workdir) or scenario)
    corner = Corner("tt", tmp_path, tmp_path, tmp_path, 1.8, 27.0)
    readings = {0.80: 3.2350e9, 0.85: 3.2175e9}
    # the transistor errors are the model's own, so the two agree
    errors = model.step_errors(model.run_scenario(scenario, CASES / "model_linear.txt", "step", 100e6, code=3,
                                                  vctrl=0.81, temp=27, step_ps=100, cycles=10), 10)
    error = model.step_comparison(corner, 3, 0.82, 27.0, 100e-12, errors, readings)
    assert 0 <= error < 100
    assert sorted(folder.name for folder in folders) == ["detector", "divider", "filter", "hold", "pump", "scenarios"]
    assert all(folder.parent == tmp_path / "step" for folder in folders)
    assert (tmp_path / "step" / "step_params.txt").is_file()

    # without readings around vctrl, two points 50 mV either side are read in a folder of their own
    read = []
    monkeypatch.setattr(model, "frequencies", lambda corner, temp, points, name: read.append(
        (corner.workdir, points)) or {point: reading(3.2263e9 - 350e6 * (point[1] - 0.82)) for point in points})
    model.step_comparison(corner, 3, 0.82, 27.0, 100e-12, errors, None)
    assert read == [(tmp_path / "step" / "tuning", [(3, 0.77), (3, 0.87)])]


# start from rest

def growing_swing(start=80e-9, rate=0.4e9, final=0.85, stop=120e-9, step=5e-12):
    """A 3 GHz swing that grows from nothing at start towards final."""
    t = np.arange(0, stop, step)
    envelope = final * (1 - np.exp(-np.clip(t - start, 0, None) * rate))
    return t, envelope * np.sin(2 * np.pi * 3e9 * t)


def test_start_crosses_ninety_percent_of_the_swing():
    t, swing = growing_swing()
    # 0.9 of the final envelope is reached ln(10)/rate after the start, and a peak of |swing| follows
    # within half a cycle
    expected = 80e-9 + np.log(10) / 0.4e9 - 1e-9
    assert tuning.swing_reached(t, swing, 0.9 * 0.85, 1e-9) == pytest.approx(expected, abs=0.2e-9)


def test_start_is_taken_on_either_polarity():
    t, swing = growing_swing()
    assert tuning.swing_reached(t, -swing, 0.5, 0.0) == pytest.approx(tuning.swing_reached(t, swing, 0.5, 0.0),
                                                                     abs=0.2e-9)


def test_a_swing_short_of_the_threshold_never_starts():
    t, swing = growing_swing(final=0.5)
    assert tuning.swing_reached(t, swing, 0.9 * 0.85, 1e-9) is None


@pytest.mark.parametrize("threshold", [0.0, -0.5, float("nan")])
def test_start_needs_a_positive_threshold(threshold):
    t, swing = growing_swing()
    with pytest.raises(ValueError):
        tuning.swing_reached(t, swing, threshold, 1e-9)


def test_start_rejects_a_garbled_waveform():
    t, swing = growing_swing()
    with pytest.raises(ValueError):
        tuning.swing_reached(t[::-1], swing, 0.5, 1e-9)
    with pytest.raises(ValueError):
        tuning.swing_reached(t, swing[:-3], 0.5, 1e-9)


# detector and divider

def pulses(t, edges, width, level=1.8):
    wave = np.zeros_like(t)
    for edge in edges:
        wave[(t >= edge) & (t < edge + width)] = level
    return wave


def test_reset_width_of_known_pulses():
    t = np.arange(0, model.DETECTOR_STOP, 1e-12)
    up = pulses(t, model.DETECTOR_EDGES, 250e-12)
    dn = pulses(t, model.DETECTOR_EDGES, 290e-12)
    assert model.reset_width(t, up, dn, 0.9, model.DETECTOR_EDGES[1:]) == pytest.approx(270e-12, abs=2e-12)


def test_reset_width_fails_without_a_reset():
    t = np.arange(0, model.DETECTOR_STOP, 1e-12)
    up = pulses(t, model.DETECTOR_EDGES, 250e-12)
    dn = pulses(t, model.DETECTOR_EDGES[:1], 6e-9)
    with pytest.raises(ValueError, match="dn"):
        model.reset_width(t, up, dn, 0.9, model.DETECTOR_EDGES[1:])


def divider_waves(ratio=32, delays=(30e-12, 45e-12, 150e-12, 200e-12), stop=21e-9, step=1e-12, early=False):
    """Ideal chain: each stage toggles its delay after the input edges that clock it."""
    t = np.arange(0, stop, step)
    period = 1 / 3.2e9
    tank = np.sin(2 * np.pi * t / period)

    def divided(edges, divide, delay, start_high=False):
        wave = np.full(t.size, -1.0)
        state = start_high
        for edge in edges[::divide // 2] if divide > 1 else edges:
            wave[t >= edge + delay] = 1.0 if not state else -1.0
            state = not state
        return wave

    # both edges of the tank clock the first stage
    tank_edges = np.arange(period / 2, stop, period / 2)
    div1 = divided(tank_edges, 2, delays[0])
    div1_edges = tank_edges[::2] + delays[0]
    div2 = divided(div1_edges, 2, delays[1])
    div2_edges = div1_edges[::2] + delays[1]
    clk8 = (divided(div2_edges, 1, delays[2]) + 1) * 0.9
    clk8_rises = div2_edges[::2] + delays[2]
    # fb toggles on every (ratio / 8)th rise of clk8
    fb = np.zeros(t.size)
    for index, edge in enumerate(clk8_rises[::ratio // 8]):
        fb[t >= edge + delays[3]] = 1.8 if index % 2 == 0 else 0.0
    if early:
        # a toggle from the operating point before the first clock edge
        fb[(t >= 0.05e-9) & (t < clk8_rises[0])] = 1.8
    return t, tank, div1, div2, clk8, fb


def test_divider_delay_of_an_ideal_chain():
    t, tank, div1, div2, clk8, fb = divider_waves()
    assert model.divider_delay(t, tank, div1, div2, clk8, fb, 1.8) == pytest.approx(425e-12, abs=3e-12)


def test_divider_delay_ignores_a_toggle_before_the_first_clock():
    t, tank, div1, div2, clk8, fb = divider_waves(early=True)
    assert model.divider_delay(t, tank, div1, div2, clk8, fb, 1.8) == pytest.approx(425e-12, abs=3e-12)


@pytest.mark.parametrize("ratio", [24, 40])
def test_divider_delay_fails_on_a_wrong_ratio(ratio):
    t, tank, div1, div2, clk8, fb = divider_waves(ratio=ratio, stop=30e-9)
    with pytest.raises(ValueError, match="tank cycles"):
        model.divider_delay(t, tank, div1, div2, clk8, fb, 1.8)


def test_divider_delay_needs_both_fb_edges():
    t, tank, div1, div2, clk8, fb = divider_waves()
    with pytest.raises(ValueError, match="falling"):
        model.divider_delay(t, tank, div1, div2, clk8, np.where(t < 10e-9, 0.0, 1.8), 1.8)


# the step comparison

def test_identical_errors_give_zero():
    errors = np.linspace(100e-12, -5e-12, 40)
    assert model.step_error_pct(errors, errors.copy(), 100e-12) == 0


def test_ten_ps_in_one_cycle_of_a_hundred_ps_step_gives_ten_percent():
    errors = np.linspace(100e-12, -5e-12, 40)
    model_errors = errors.copy()
    model_errors[17] -= 10e-12
    assert model.step_error_pct(errors, model_errors, 100e-12) == pytest.approx(10.0, rel=1e-9)
    assert model.step_error_pct(model_errors, errors, 100e-12) == pytest.approx(10.0, rel=1e-9)


def test_a_step_in_the_wrong_cycle_fails():
    model.check_step_cycle(np.array([99.8e-12, 95e-12]), 100e-12)
    with pytest.raises(BenchError, match="landed in another cycle"):
        model.check_step_cycle(np.array([-0.2e-12, 99.7e-12]), 100e-12)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError, match="40 transistor cycles against 39"):
        model.step_error_pct(np.zeros(40), np.zeros(39), 100e-12)


def test_missing_parameter_file_fails(scenario, tmp_path):
    with pytest.raises(BenchError, match="no parameter file"):
        model.run_scenario(scenario, tmp_path / "absent.txt", "step", 100e6, code=3)
    with pytest.raises(BenchError, match="no compiled scenario"):
        model.run_scenario(tmp_path / "absent.vvp", CASES / "model_linear.txt", "step", 100e6, code=3)


def test_step_output_is_read_in_order():
    text = "# free-running offset 0.000 ppm\nerror 0 100.0000\nerror 1 95.9240\nerror 2 88.6190\n"
    assert model.step_errors(text, 3) == pytest.approx([100e-12, 95.924e-12, 88.619e-12])


@pytest.mark.parametrize("text, message", [
    ("error 0 100.0\nerror 2 90.0\n", "cycle 2 where cycle 1"),
    ("error 0 100.0\nerror 1 9x.0\n", "'9x.0'"),
    ("error 0 100.0\n", "1 cycles, not 2"),
    ("", "0 cycles, not 2"),
])
def test_garbled_step_output_fails(text, message):
    with pytest.raises(BenchError, match=re.escape(message)):
        model.step_errors(text, 2)


def test_step_scenario_against_the_linear_table(scenario, tmp_path):
    text = model.run_scenario(scenario, CASES / "model_linear.txt", "step", 100e6, code=3, vctrl=0.81, temp=27,
                              step_ps=100, cycles=40)
    errors = model.step_errors(text, 40)
    assert errors[0] == pytest.approx(100e-12, abs=1e-12)
    # the loop has corrected most of the step by the end
    assert abs(errors[-1]) < 20e-12


@pytest.mark.parametrize("text, message", [
    ("cold_start_locked = 1\nband = 3\n", "no cal_fail"),
    ("cold_start_locked = 1\ncold_start_locked = 1\nband = 3\ncal_fail = 0\n", "twice"),
    ("cold_start_locked = yes\nband = 3\ncal_fail = 0\n", "not a number"),
])
def test_scenario_figures_must_all_be_numbers(text, message):
    with pytest.raises(BenchError, match=message):
        model.scenario_figures(text, ["cold_start_locked", "band", "cal_fail"])


def test_stepped_tasks_run_each_code_once_at_its_fastest_step():
    steps = {(7, 1.30): 6e-12, (3, 0.85): 5.8e-12, (7, 0.85): 5.9e-12, (3, 0.40): 5.5e-12}
    tasks = model.stepped_tasks(None, 1, list(steps), steps, "b")
    assert list(tasks) == ["tuning_1_b3", "tuning_1_b7"]
    load_3, (part, _) = tasks["tuning_1_b3"]
    load_7, _ = tasks["tuning_1_b7"]
    assert part == "oscillator tuning"
    assert load_3 == pytest.approx(sum(tuning.step_holds([0.40, 0.85])) / 5.5e-12)
    assert load_7 == pytest.approx(sum(tuning.step_holds([0.85, 1.30])) / 5.9e-12)


def test_stepped_tasks_refuse_a_point_without_a_step():
    with pytest.raises(KeyError):
        model.stepped_tasks(None, 1, [(3, 0.40), (3, 0.85)], {(3, 0.40): 5e-12}, "b")
