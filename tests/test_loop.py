import subprocess
import sys
import threading
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop
import stress
from deck import BenchError, control
from measure import crossings, step_figures
from spice_run import read_wrdata, run_ngspice

PS = 1e-12
NS = 1e-9
GAIN = -350e6


def curves(table):
    """A frequency function for operating_point from a dict of code to f(vctrl)."""
    def frequency_at(corner, points):
        for code, _ in points:
            if code not in table:
                raise AssertionError(f"code {code} was not expected to run")
        return [table[code](vctrl) for code, vctrl in points]
    return frequency_at


def line(crossing, gain=GAIN):
    return lambda vctrl: loop.F_TARGET + gain * (vctrl - crossing)


def test_operating_point_between_the_probes():
    point = loop.operating_point(None, curves({3: line(0.85)}))
    assert point.code == 3
    assert point.vctrl == pytest.approx(0.85)
    assert point.kvco == pytest.approx(GAIN)
    assert [run[:2] for run in point.runs] == [(3, 0.75), (3, 0.95)]


def bands(centre, top=None):
    """Codes a band step apart, each at centre(code) at 0.85 V, flat above top."""
    def frequency(code):
        return lambda vctrl: centre * 1.018 ** -code + GAIN * (min(vctrl, top or vctrl) - 0.85)
    return {code: frequency(code) for code in range(8)}


def test_operating_point_takes_the_band_step_before_a_flat_top():
    # the line through the probes of code 3 crosses at 1.117 V, but the curve is flat above 1.0 V
    at_centre = loop.F_TARGET + GAIN * (0.85 - 1.117)
    point = loop.operating_point(None, curves(bands(at_centre * 1.018 ** 3, top=1.0)))
    assert [run[:2] for run in point.runs] == [(3, 0.75), (3, 0.95), (5, 0.75), (5, 0.95)]
    assert point.code == 5
    assert point.vctrl == pytest.approx(0.85 + (loop.F_TARGET - at_centre / 1.018 ** 2) / GAIN)


def test_operating_point_does_not_extrapolate_past_a_flat_top():
    # the band step names code 3 itself, and its line crosses at 1.10 V on a curve flat above 1.0 V
    def flat(vctrl):
        return loop.F_TARGET + 25e6 - 100e6 * (min(vctrl, 1.0) - 0.85)
    point = loop.operating_point(None, curves({3: flat, 4: line(0.85)}))
    assert [run[:2] for run in point.runs[:3]] == [(3, 0.75), (3, 0.95), (3, pytest.approx(1.10))]
    assert point.code == 4
    assert point.vctrl == pytest.approx(0.85)


@pytest.mark.parametrize("code, crossing", [(6, 0.90), (1, 0.80)])
def test_operating_point_jumps_by_the_band_step(code, crossing):
    at_centre = loop.F_TARGET + GAIN * (0.85 - crossing)
    point = loop.operating_point(None, curves(bands(at_centre * 1.018 ** code)))
    assert point.code == code
    assert point.vctrl == pytest.approx(crossing)
    assert len(point.runs) == 4


def test_operating_point_interpolates_between_runs_beyond_the_probes():
    # the band step names code 3 itself; the line through the probes reaches 1.10 V, but the gain
    # triples above 0.95 V and the target lies at 1.00 V
    def steepening(vctrl):
        return loop.F_TARGET + 25e6 - 100e6 * (vctrl - 0.85) - 200e6 * max(vctrl - 0.95, 0)
    point = loop.operating_point(None, curves({3: steepening}))
    assert point.code == 3
    assert point.vctrl == pytest.approx(1.00)
    assert point.kvco == pytest.approx(-300e6)
    assert len(point.runs) == 3


def test_operating_point_rising_curve_fails():
    with pytest.raises(BenchError, match="does not fall"):
        loop.operating_point(None, curves({3: line(0.85, gain=-GAIN)}))


def test_operating_point_out_of_reach_fails():
    far = {code: line(2.5) for code in range(8)}
    with pytest.raises(BenchError, match="no code reaches .*code 7 at 0.950 V"):
        loop.operating_point(None, curves(far))


def step_errors():
    # five pump-on cycles, then a step of 98 ps decaying
    before = np.array([0.0, 1.0, -2.0, 2.5, -1.5, 0.5]) * PS
    after = 98 * PS * 0.8 ** np.arange(10)
    return np.concatenate((before, after))


def test_step_figures_known_answer():
    figures = step_figures(step_errors(), 6, 3, 10)
    assert figures["pre_step_error_ps"] == pytest.approx(2.5)
    assert figures["effective_step_ps"] == pytest.approx(97.5)
    assert figures["response"] == pytest.approx(98 * PS * 0.8 ** np.arange(10))


def test_step_figures_worst_keeps_sign_in_both_orders():
    errors = step_errors()
    errors[3], errors[4] = 3 * PS, -2 * PS
    assert step_figures(errors, 6, 3, 10)["pre_step_error_ps"] == pytest.approx(3)
    errors[3], errors[4] = 2 * PS, -3 * PS
    assert step_figures(errors, 6, 3, 10)["pre_step_error_ps"] == pytest.approx(-3)


def test_step_figures_bad_input_raise():
    with pytest.raises(ValueError, match="quiet"):
        step_figures(step_errors(), 3, 3, 10)
    with pytest.raises(ValueError, match="fewer than"):
        step_figures(step_errors(), 6, 3, 11)
    errors = step_errors()
    errors[2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        step_figures(errors, 6, 3, 10)


def test_stimulus_edges(tmp_path):
    # REF from 20 ns every 9.8 ns and 100 ps earlier from its sixth edge on, CP_EN at 25 ns
    body = loop.stimulus(1.8, first=20, period=9.8, step_at=20 + 4.75 * 9.8, cp_on=25)
    body += ["rloadref ref 0 1meg", "rloadcp cp_en 0 1meg"]
    body += control("tran 2p 110n 0 5p", "wrdata stimulus.txt v(ref) v(cp_en)")
    deck = tmp_path / "stimulus.sp"
    deck.write_text("\n".join(["* stimulus", *body, ".end", ""]))
    run_ngspice(deck, tmp_path, timeout=60)
    data = read_wrdata(tmp_path / "stimulus.txt", ["v(ref)", "v(cp_en)"])

    expected = 20 + 9.8 * np.arange(10)
    expected[5:] -= 0.1
    assert crossings(data["time"], data["v(ref)"], 0.9, "rise") / NS == pytest.approx(expected, abs=1e-3)
    falls = crossings(data["time"], data["v(ref)"], 0.9, "fall") / NS
    assert falls == pytest.approx(expected[:falls.size] + 4.9, abs=1e-3)
    assert data["v(ref)"][data["time"] < 17 * NS].max() == 0
    assert crossings(data["time"], data["v(cp_en)"], 0.9, "rise") / NS == pytest.approx([25.05], abs=1e-3)


@pytest.mark.parametrize("notes, expected", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "by gmin stepping"),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n",
     "by source stepping"),
    ("Doing analysis at TEMP = 27.000000\n", "direct"),
])
def test_stepping_read_from_the_notes(notes, expected):
    assert loop.stepping(notes) == expected


# one script for the model and loop benches

@pytest.mark.parametrize("mode", ["model", "loop"])
def test_mode_runs_its_bench(monkeypatch, mode):
    called = []
    monkeypatch.setitem(loop.BENCHES, mode, lambda corner: called.append((mode, corner)) or {"ran": 1})
    assert loop.main([mode], corner_from=lambda: "tt") == {"ran": 1}
    assert called == [(mode, "tt")]


@pytest.mark.parametrize("arguments", [[], ["lop"], ["loop", "model"], ["LOOP"]])
def test_unknown_or_missing_mode_fails(arguments):
    with pytest.raises(BenchError, match="mode must be one of model, loop"):
        loop.main(arguments, corner_from=lambda: pytest.fail("no corner may be read"))


@pytest.mark.parametrize("arguments", [[], ["nomode"]])
def test_script_exits_non_zero_on_a_bad_mode(arguments):
    script = Path(loop.__file__)
    result = subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert "mode must be one of" in result.stderr
    assert result.stdout == ""


def test_comparison_errors_take_off_the_error_before_the_step():
    figures = step_figures(step_errors(), 6, 3, 10)
    expected = 98 * PS * 0.8 ** np.arange(10) - 0.5 * PS
    assert loop.comparison_errors(figures, cycles=10) == pytest.approx(expected, abs=1e-18)
    assert loop.comparison_errors(figures, cycles=4) == pytest.approx(expected[:4], abs=1e-18)


def test_comparison_errors_too_short_fail():
    figures = step_figures(step_errors(), 6, 3, 10)
    with pytest.raises(ValueError, match="at least 11"):
        loop.comparison_errors(figures, cycles=11)


class FakeMonitor:
    def __init__(self):
        self.peaks = {}
        self.devices = []

    def worst(self):
        return types.SimpleNamespace(volts=1.9, describe=lambda: "1.9 V")


def loop_stubs(monkeypatch, point, transistor, settling, fitted):
    run = loop.LoopRun({"time": np.array([0.0, 1.0]), "v(fb)": np.array([0.0, 1.8])}, 1.0, 10, 1.0)
    settling_run = loop.LoopRun({}, 2.0, 20, 2.0)
    monkeypatch.setattr(loop, "operating_point", lambda c: point)
    monkeypatch.setattr(loop, "top_lines", lambda c, code, v: [])
    monkeypatch.setattr(loop, "top_monitor", lambda c, body: FakeMonitor())
    monkeypatch.setattr(loop, "block_stress", lambda monitor: [])
    monkeypatch.setattr(loop.loopgain, "crossover_margin", lambda f, g: (2e6, 65.0))
    monkeypatch.setattr(loop, "closed_loop", lambda c, code, v, f, monitor, start: run)
    monkeypatch.setattr(loop.stress, "Monitor", lambda devices, prefix: FakeMonitor())
    monkeypatch.setattr(loop, "evaluate",
                        lambda c, r, kvco: ({"transistor_locked": transistor}, step_figures(step_errors(), 6, 3, 10)))

    def beside(c, p, finished):
        assert finished.wait(5)
        fitted.append((p.vctrl, p.kvco))
        return loop.Beside(500e-6, np.array([1e5, 1e9]), np.array([1e5, 1.0]), 2.3e-12, 1.2 * GAIN,
                           (3.21e9, 3.19e9), 400e-12, 60e-12, settling_run)

    monkeypatch.setattr(loop, "beside_runs", beside)
    settled_step = step_figures(step_errors() * 1.1, 6, 3, 10)
    monkeypatch.setattr(loop, "evaluate_settling",
                        lambda c, r, kvco, load: (settled_step, {"settling_locked": settling, "kvco": kvco}))


def test_loop_hands_the_transistor_step_to_the_model(monkeypatch):
    corner = types.SimpleNamespace(temp=125.0, vdd=1.89)
    point = loop.OperatingPoint(5, 0.9, loop.F_TARGET, GAIN,
                                [(3, 0.75, 3.3e9), (3, 0.95, 3.25e9), (5, 0.75, 3.22e9), (5, 0.95, 3.18e9)])
    fitted = []
    loop_stubs(monkeypatch, point, 1, 1, fitted)
    handed = []

    def compare(*arguments):
        handed.append(arguments)
        return 7.5

    figures = loop.loop_figures(corner, compare=compare)
    assert fitted == [(0.9, GAIN)]
    assert figures["step_error_pct"] == 7.5
    (arguments,) = handed
    assert arguments[:5] == (corner, 5, 0.9, 125.0, loop.STEP)
    assert arguments[5] == pytest.approx(98 * PS * 0.8 ** np.arange(10) - 0.5 * PS, abs=1e-18)
    assert arguments[6] == {0.75: 3.22e9, 0.95: 3.18e9}
    # the settling run is judged with the local gain, and its cost no longer stands beside the transistor run's
    assert figures["kvco"] == pytest.approx(1.2 * GAIN)
    assert figures["local_kvco_mhz_per_v"] == pytest.approx(1.2 * GAIN / 1e6)
    assert figures["divider_delay_ps"] == pytest.approx(400)
    assert figures["stress_v"] == 1.9
    assert (figures["cpu_s"], figures["time_points"]) == (1.0, 10)
    assert "settling_cpu_s" not in figures and "loop_cpu_s" not in figures
    # the settling errors are 1.1 times the transistor ones, so they differ most in the first cycle, by 0.1
    # of 98 ps less the 0.5 ps before the step
    assert figures["settling_vs_transistor_pct"] == pytest.approx(9.75)


@pytest.mark.parametrize("settling, transistor, expected", [(1, 1, 1), (1, 0, 0), (0, 1, 0)])
def test_locked_needs_both_runs(monkeypatch, settling, transistor, expected):
    point = loop.OperatingPoint(3, 0.85, loop.F_TARGET, GAIN, [(3, 0.75, 3.235e9), (3, 0.95, 3.165e9)])
    loop_stubs(monkeypatch, point, transistor, settling, [])
    figures = loop.loop_figures(types.SimpleNamespace(temp=27.0, vdd=1.8), compare=lambda *a: 1.0)
    assert figures["locked"] == expected


# transistor run

def test_started_in_lock_known_answer():
    cycles = np.full(10, 32.0)
    assert loop.started_in_lock(cycles, -5 * PS, 0)
    assert not loop.started_in_lock(cycles, -5 * PS, 1)
    assert not loop.started_in_lock(cycles, -21 * PS, 0)
    assert loop.started_in_lock(cycles, 19 * PS, 0)


@pytest.mark.parametrize("where", [0, 9])
def test_started_in_lock_fails_on_a_miscount_anywhere(where):
    cycles = np.full(10, 32.0)
    cycles[where] = 31.5
    assert not loop.started_in_lock(cycles, 0.0, 0)
    cycles[where] = 32.2
    assert loop.started_in_lock(cycles, 0.0, 0)


def test_started_in_lock_bad_input_fails():
    with pytest.raises(ValueError, match="NaN"):
        loop.started_in_lock(np.array([32.0, np.nan]), 0.0, 0)
    with pytest.raises(ValueError, match="balance"):
        loop.started_in_lock(np.full(10, 32.0), np.nan, 0)


def ramps(edges, rise, vdd=1.8, period=10 * NS):
    """A clock with linear edges of full swing rise, rising at each of edges."""
    t = np.arange(0, edges[-1] + period / 2, 1 * PS)
    level = np.zeros_like(t)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((edge + period / 2 - t) / rise + 0.5, 0, 1)
        level = np.maximum(level, np.minimum(up, down))
    return t, vdd * level


def test_edge_time_known_answer():
    t, v = ramps([5 * NS, 15 * NS, 25 * NS], 50 * PS)
    assert loop.edge_time(t, v, 1.8) == pytest.approx(50 * PS, rel=0.02)
    t, v = ramps([5 * NS, 15 * NS, 25 * NS], 100 * PS)
    assert loop.edge_time(t, v, 1.8) == pytest.approx(100 * PS, rel=0.02)


def test_edge_time_without_edges_fails():
    t = np.arange(0, 10 * NS, PS)
    with pytest.raises(BenchError, match="no rising edge"):
        loop.edge_time(t, np.full_like(t, 0.5), 1.8)


def test_gate_load_reads_the_capacitance_at_two_megahertz(monkeypatch):
    frequency = np.logspace(4, 9, 101)
    admittance = 1e-9 + 2j * np.pi * frequency * 2.3e-12
    monkeypatch.setattr(loop.model, "filter_and_load",
                        lambda corner, temps, points, code, name: (frequency, [{}], [[admittance]]))
    assert loop.gate_load(types.SimpleNamespace(temp=27.0), 3, 0.85) == pytest.approx(2.3e-12, rel=1e-3)


def test_gate_load_of_the_wrong_sign_fails(monkeypatch):
    frequency = np.logspace(4, 9, 101)
    admittance = -2j * np.pi * frequency * 2.3e-12
    monkeypatch.setattr(loop.model, "filter_and_load",
                        lambda corner, temps, points, code, name: (frequency, [{}], [[admittance]]))
    with pytest.raises(BenchError, match="gate load"):
        loop.gate_load(types.SimpleNamespace(temp=27.0), 3, 0.85)


# settling run

def test_behavioural_cycles_known_answer():
    t = np.linspace(0, 100 * NS, 1001)
    bounds = np.array([10, 20, 30]) * NS
    assert loop.behavioural_cycles(t, np.zeros_like(t), loop.F_TARGET, bounds) == pytest.approx([32, 32])
    # a lead growing by 5 ps a REF cycle adds 5 ps of oscillator phase each cycle
    lead = 0.5 * t / NS
    cycles = loop.behavioural_cycles(t, lead, loop.F_TARGET, bounds)
    assert cycles == pytest.approx([32 + 5 * PS * loop.F_TARGET] * 2)
    assert loop.behavioural_cycles(t, -lead, loop.F_TARGET, bounds) == pytest.approx([32 - 5 * PS * loop.F_TARGET] * 2)


def test_behavioural_cycles_bad_input_fails():
    t = np.linspace(0, 100 * NS, 1001)
    with pytest.raises(ValueError, match="outside"):
        loop.behavioural_cycles(t, np.zeros_like(t), loop.F_TARGET, np.array([90, 110]) * NS)
    with pytest.raises(ValueError, match="points"):
        loop.behavioural_cycles(t, np.zeros(10), loop.F_TARGET, np.array([10, 20]) * NS)


def test_behavioural_views_in_ngspice(tmp_path):
    # VCTRL 10 mV above the line's point at -350 MHz/V leaves the oscillator 0.109375% slow, so the
    # lead falls by 1.09375 ps every ns and FB rises that much later each cycle
    period = loop.N / loop.F_TARGET / NS
    body = ["vforce vctrl 0 0.86", *loop.behavioural_oscillator(0.85, GAIN, 2e-12),
            *loop.behavioural_divider(1.8, 2.0, period, 0.05), ".ic v(advance)=0"]
    body += control("tran 2p 45n 0 5p", "wrdata views.txt v(advance) v(fb)")
    deck = tmp_path / "views.sp"
    deck.write_text("\n".join(["* behavioural views", *body, ".end", ""]))
    run_ngspice(deck, tmp_path, timeout=60)
    data = read_wrdata(tmp_path / "views.txt", ["v(advance)", "v(fb)"])

    slope = GAIN * 0.01 / loop.F_TARGET
    assert np.interp(40 * NS, data["time"], data["v(advance)"]) == pytest.approx(slope * 40 * NS / PS, rel=1e-3)
    rises = crossings(data["time"], data["v(fb)"], 0.9, "rise") / NS
    nominal = 2.0 + period * np.arange(rises.size)
    assert rises.size == 5
    assert rises == pytest.approx(nominal - slope * rises, abs=2e-3)


@pytest.mark.parametrize("delay", [0.3, 1.2, 6.0])
def test_alignment_puts_ref_on_the_fb_edges_after_the_probe(tmp_path, delay):
    cycles = 3
    body = loop.stimulus(1.8) + [f"vfb fb 0 pulse(0 1.8 {delay}n 50p 50p 4.95n 9.9n)",
                                 "rloadref ref 0 1meg", "rloadcp cp_en 0 1meg"]
    body += control(f"stop when time = {loop.PROBE}", "tran 2p 200n 0 10p", *loop.alignment(1.8, cycles),
                    "wrdata alignment.txt v(ref) v(fb) v(cp_en)")
    deck = tmp_path / "alignment.sp"
    deck.write_text("\n".join(["* alignment", *body, ".end", ""]))
    run_ngspice(deck, tmp_path, timeout=60)
    data = read_wrdata(tmp_path / "alignment.txt", ["v(ref)", "v(fb)", "v(cp_en)"])

    ref = crossings(data["time"], data["v(ref)"], 0.9, "rise") / NS
    fb = crossings(data["time"], data["v(fb)"], 0.9, "rise") / NS
    assert ref.size == loop.LOCK_CYCLES + cycles + 2
    assert loop.PROBE / NS + 1 <= ref[0] <= loop.PROBE / NS + 10.9
    assert data["v(ref)"][data["time"] < loop.PROBE + 0.9 * NS].max() == 0
    offsets = ref - fb[np.searchsorted(fb, ref - 5)]
    step = loop.LOCK_CYCLES + 1
    assert offsets[:step] == pytest.approx(0, abs=2e-3)
    assert offsets[step:] == pytest.approx(-loop.STEP / NS, abs=2e-3)
    cp_on = crossings(data["time"], data["v(cp_en)"], 0.9, "rise") / NS
    assert cp_on == pytest.approx([ref[0] + 4.95 + 0.05], abs=0.01)


# vctrl read over whole oscillator cycles

F0 = 3.2e9


def rippled(t, level=0.81, drift=2e6, lines=((4, 4.5e-3, 0.3), (2, 0.5e-3, 1.1))):
    """A control voltage with a slow drift in V/s and lines (harmonic, peak, phase) of the tank at F0."""
    v = level + drift * t
    for harmonic, peak, phase in lines:
        v = v + peak * np.cos(2 * np.pi * harmonic * F0 * t + phase)
    return v


def test_cycle_average_takes_off_the_tank_lines():
    t = np.arange(0, 20 * NS, 0.5 * PS)
    edges = np.arange(1, 60) / F0
    at = np.array([5.01, 10.0, 17.3]) * NS
    averaged = loop.cycle_average(t, rippled(t), edges, at, count=8)
    # the mean of a straight drift over eight cycles is its value half way through them
    last = edges[np.searchsorted(edges, at, side="right") - 1]
    assert averaged == pytest.approx(0.81 + 2e6 * (last - 4 / F0), abs=2e-6)
    # a sample at the edge itself would read the ripple
    assert np.max(np.abs(np.interp(at, t, rippled(t)) - averaged)) > 1e-3


def test_cycle_average_bad_input_fails():
    t = np.arange(0, 20 * NS, 0.5 * PS)
    edges = np.arange(1, 60) / F0
    with pytest.raises(ValueError, match="fewer than 8 whole cycles"):
        loop.cycle_average(t, rippled(t), edges, [2 * NS])
    with pytest.raises(ValueError, match="increase"):
        loop.cycle_average(t, rippled(t), edges[::-1], [10 * NS])
    with pytest.raises(ValueError, match="NaN"):
        loop.cycle_average(t, rippled(t), edges, [np.nan])


@pytest.mark.parametrize("four, two", [(4.5e-3, 0.5e-3), (0.5e-3, 4.5e-3)])
def test_ripple_lines_known_answer(four, two):
    t = np.arange(0, 12 * NS, 0.5 * PS)
    # a period that wanders by 1% over the window, as a loop that corrects does
    phase = F0 * t * (1 + 0.005 * t / (12 * NS))
    v = 0.81 + 2e6 * t + four * np.cos(2 * np.pi * 4 * phase + 0.3) + two * np.sin(2 * np.pi * 2 * phase)
    edges = np.interp(np.arange(2, 36), phase, t)
    lines = loop.ripple_lines(t, v, edges)
    assert lines[4] == pytest.approx(four, rel=0.01)
    assert lines[2] == pytest.approx(two, rel=0.01)


def test_ripple_lines_bad_input_fails():
    t = np.arange(0, 12 * NS, 0.5 * PS)
    edges = np.arange(2, 36) / F0
    with pytest.raises(ValueError, match="outside"):
        loop.ripple_lines(t, rippled(t), edges + 2 * NS)
    with pytest.raises(ValueError, match="too few"):
        loop.ripple_lines(t, rippled(t), edges, points=8)
    with pytest.raises(ValueError, match="at least 3"):
        loop.ripple_lines(t, rippled(t), edges[:2])


# settling run against its rest and the transistor run

@pytest.mark.parametrize("last, expected", [(-6.5, 1.6), (-3.4, 1.5)])
def test_rest_error_known_answer_in_both_orders(last, expected):
    errors = np.array([40, 12, -8, -5.2, -4.9, -4.0, -6.1, -5.5, -4.5, -5.0, last]) * PS
    assert loop.rest_error(errors, -4.9 * PS) == pytest.approx(expected * PS)


def test_rest_error_bad_input_fails():
    with pytest.raises(ValueError, match="at least 8"):
        loop.rest_error(np.zeros(7), 0.0)
    with pytest.raises(ValueError, match="balance"):
        loop.rest_error(np.zeros(10), np.nan)


def test_run_difference_known_answer_in_both_orders():
    transistor = step_figures(step_errors(), 6, 3, 10)
    errors = step_errors()
    errors[9] += 4 * PS
    settling = step_figures(errors, 6, 3, 10)
    assert loop.run_difference(settling, transistor) == pytest.approx(4.0)
    assert loop.run_difference(transistor, settling) == pytest.approx(4.0)
    # the error each run held before the step is its own
    shifted = step_figures(step_errors() - 3 * PS, 6, 3, 10)
    assert loop.run_difference(shifted, transistor) == pytest.approx(0.0, abs=1e-9)


def test_run_difference_bad_input_fails():
    figures = step_figures(step_errors(), 6, 3, 10)
    with pytest.raises(ValueError, match="step"):
        loop.run_difference(figures, figures, step=0.0)
    with pytest.raises(ValueError, match="at least 11"):
        loop.run_difference(figures, figures, cycles=11)


def test_local_gain_is_the_secant_across_the_span():
    gain = loop.local_gain(3, 0.81, 3.2e9 + 6e6, 3.2e9 - 6e6)
    assert gain == pytest.approx(-12e6 / loop.LOCAL_SPAN)
    with pytest.raises(BenchError, match="does not fall"):
        loop.local_gain(3, 0.81, 3.2e9 - 6e6, 3.2e9 + 6e6)


# divider delay

def divider_chain(stage_delays, count=8):
    """Edges of the tank, both CML dividers, the converter and FB, each stage late by its delay."""
    tank = 0.1 * NS + np.arange(2 * 32 * count + 8) / (2 * F0)
    div1 = tank[1::2] + stage_delays[0]
    div2 = div1[::2] + stage_delays[1]
    clk8 = div2[1::2] + stage_delays[2]
    fb = clk8[3::8] + stage_delays[3]
    return [tank, div1, div2, clk8, fb]


def test_await_probe_reads_the_probe_once_written(tmp_path):
    (tmp_path / "probe.txt").write_text("time v(fb)\n0 0\n1e-9 1.8\n")
    finished = threading.Event()
    with pytest.raises(BenchError, match="after 2 polls"):
        loop.await_probe(tmp_path, finished, polls=2, vectors=["v(fb)"], poll=0.01)
    finished.set()
    with pytest.raises(BenchError, match="ended without"):
        loop.await_probe(tmp_path, finished, polls=2, vectors=["v(fb)"], poll=0.01)
    (tmp_path / "probe.done").write_text("length(time) = 2\n")
    data = loop.await_probe(tmp_path, finished, polls=2, vectors=["v(fb)"], poll=0.01)
    assert data["v(fb)"] == pytest.approx([0, 1.8])


def test_behavioural_divider_delay_in_ngspice(tmp_path):
    # the lead grows by 1.09375 ps every ns and reaches FB 0.6 ns late
    period = loop.N / loop.F_TARGET / NS
    body = ["vforce vctrl 0 0.84", *loop.behavioural_oscillator(0.85, GAIN, 2e-12),
            *loop.behavioural_divider(1.8, 2.0, period, 0.05, 0.6e-9), ".ic v(advance)=0"]
    body += control("tran 2p 45n 0 5p", "wrdata delayed.txt v(advance) v(late) v(fb)")
    deck = tmp_path / "delayed.sp"
    deck.write_text("\n".join(["* delayed divider", *body, ".end", ""]))
    run_ngspice(deck, tmp_path, timeout=60)
    data = read_wrdata(tmp_path / "delayed.txt", ["v(advance)", "v(late)", "v(fb)"])

    slope = -GAIN * 0.01 / loop.F_TARGET / PS * NS
    assert np.interp(30 * NS, data["time"], data["v(late)"]) == pytest.approx(slope * 29.4, rel=2e-3)
    rises = crossings(data["time"], data["v(fb)"], 0.9, "rise") / NS
    nominal = 2.0 + period * np.arange(rises.size)
    assert rises == pytest.approx(nominal - 1e-3 * slope * np.maximum(rises - 0.6, 0), abs=2e-3)


def test_block_stress_names_the_worst_device_of_each_block():
    cells = Path(__file__).parent / "cases" / "stress_cells.spice"
    netlist = stress.Netlist.read([cells, "xtop vdd 0 in out pair\n"])
    monitor = stress.Monitor(netlist.devices(["xtop"]))
    # every pair at 1.0 V but the second stage's output to the supply (x2 alone) and the first stage's input to
    # its output (x1 alone); the thick-oxide device is rated apart
    values = {key: 1.0 for key in monitor.keys}
    values[("out", "vdd")] = 1.96
    values[("in", "xtop.mid")] = 1.93
    printed = "\n".join(f"stress_{index} = {values[key]}" for index, key in enumerate(monitor.keys))
    monitor.take(printed, "run")
    blocks = loop.block_stress(monitor)
    assert [(name, found.volts) for name, found in blocks] == [("x2", 1.96), ("x1", 1.93), ("xi", 1.0)]
    assert blocks[0][1].device.path == "xtop.x2.xp"
    values[("out", "vdd")], values[("in", "xtop.mid")] = 1.93, 1.96
    monitor.peaks = {}
    monitor.take("\n".join(f"stress_{index} = {values[key]}" for index, key in enumerate(monitor.keys)), "run")
    assert [name for name, _ in loop.block_stress(monitor)] == ["x1", "x2", "xi"]


def test_block_stress_without_a_run_fails():
    cells = Path(__file__).parent / "cases" / "stress_cells.spice"
    monitor = stress.Monitor(stress.Netlist.read([cells, "xtop vdd 0 in out pair\n"]).devices(["xtop"]))
    with pytest.raises(stress.StressError, match="no run"):
        loop.block_stress(monitor)


def toggling(t, edges, low, high, first_low=True, ramp=20 * PS):
    """A waveform between low and high that changes level at each edge through a linear ramp centred on it."""
    levels = np.where(np.arange(edges.size + 1) % 2 == (0 if first_low else 1), low, high)
    times = np.ravel(np.column_stack((edges - ramp / 2, edges + ramp / 2)))
    values = np.ravel(np.column_stack((levels[:-1], levels[1:])))
    return np.interp(t, np.concatenate(([t[0]], times, [t[-1]])),
                     np.concatenate(([levels[0]], values, [levels[-1]])))


def test_divider_view_reads_the_chain_from_waveforms():
    tank, div1, div2, clk8, fb = divider_chain([60 * PS, 70 * PS, 150 * PS, 500 * PS], count=9)
    t = np.arange(0, fb[-1] + 1 * NS, 2 * PS)
    # the converter's output rises on every other edge of the second divider, and FB's edge is 50 ps wide
    clk8_edges = np.sort(np.concatenate((clk8, div2[::2] + 150 * PS)))
    fb_falls = clk8[7::8] + 500 * PS
    data = {"time": t,
            "v(xtop.i_p)": 0.9 + 0.4 * np.sin(2 * np.pi * F0 * (t - tank[0])),
            "v(xtop.i_n)": 0.9 - 0.4 * np.sin(2 * np.pi * F0 * (t - tank[0])),
            "v(xtop.div1_p)": toggling(t, div1, 1.2, 1.6), "v(xtop.div1_n)": toggling(t, div1, 1.6, 1.2),
            "v(xtop.div2_p)": toggling(t, div2, 1.2, 1.6), "v(xtop.div2_n)": toggling(t, div2, 1.6, 1.2),
            "v(xtop.clk8)": toggling(t, clk8_edges, 0.0, 1.8, first_low=clk8_edges[0] in clk8),
            "v(fb)": toggling(t, np.sort(np.concatenate((fb, fb_falls))), 0.0, 1.8, ramp=50 * PS)}
    delay, edge = loop.divider_view(data, 1.8, stop=fb[-1] + 0.5 * NS)
    assert delay == pytest.approx(780 * PS, abs=1 * PS)
    assert edge == pytest.approx(50 * PS, rel=0.02)
    # the last FB edge before an earlier stop is the one read
    delay, _ = loop.divider_view(data, 1.8, stop=fb[-2] + 0.5 * NS)
    assert delay == pytest.approx(780 * PS, abs=1 * PS)
    with pytest.raises(BenchError, match="no FB edge"):
        loop.divider_view(data, 1.8, stop=fb[0] - 0.5 * NS)


def test_charge_steps_known_answer():
    t = np.linspace(0, 40 * NS, 4001)
    # 1 fC into 200 pF at each 10 ns edge, and a swap of charge between the nodes that leaves their sum alone
    zero = 0.8 + 5e-6 * np.floor(t / (10 * NS))
    swap = 1e-3 * np.sin(2 * np.pi * t / (7 * NS))
    nodes = {"v(a)": zero + swap, "v(b)": 0.8 - swap * 200 / 5.6}
    steps = loop.charge_steps(t, nodes, {"v(a)": 200e-12, "v(b)": 5.6e-12}, np.array([5, 15, 25, 35]) * NS)
    assert steps == pytest.approx([1e-15] * 3, rel=1e-6)


def test_charge_steps_bad_input_fails():
    t = np.linspace(0, 40 * NS, 401)
    nodes = {"v(a)": np.zeros_like(t)}
    with pytest.raises(ValueError, match="no waveform v\\(b\\)"):
        loop.charge_steps(t, nodes, {"v(b)": 1e-12}, np.array([5, 15]) * NS)
    with pytest.raises(ValueError, match="outside"):
        loop.charge_steps(t, nodes, {"v(a)": 1e-12}, np.array([5, 45]) * NS)
    with pytest.raises(ValueError, match="not positive"):
        loop.charge_steps(t, nodes, {"v(a)": -1e-12}, np.array([5, 15]) * NS)


@pytest.mark.parametrize("rest", [-1.1 * PS, 3.0 * PS])
def test_charge_balance_is_where_the_charge_cancels(rest):
    errors = np.array([100, 60, 30, 10, -5, -12, -8, -3, 0]) * PS
    # a late FB drives the sink, and with a negative gain that pulls charge out of the filter
    steps = -0.5e-15 / PS * (errors - rest)
    assert loop.charge_balance(errors, steps, GAIN) == pytest.approx(rest)
    with pytest.raises(ValueError, match="falls"):
        loop.charge_balance(errors, -steps, GAIN)
