import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop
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


def loop_stubs(monkeypatch, point, transistor, settling, fitted):
    run = loop.LoopRun({"time": np.array([0.0, 1.0]), "v(fb)": np.array([0.0, 1.8])}, 1.0, 10, 1.0)
    monkeypatch.setattr(loop, "operating_point", lambda c: point)
    monkeypatch.setattr(loop, "pump_current", lambda c, v: 500e-6)
    monkeypatch.setattr(loop, "filter_impedance", lambda c, code, v: (np.array([1e5, 1e9]), np.array([1e5, 1.0])))
    monkeypatch.setattr(loop.loopgain, "crossover_margin", lambda f, g: (2e6, 65.0))
    monkeypatch.setattr(loop, "closed_loop", lambda c, code, v, f: run)
    monkeypatch.setattr(loop, "evaluate",
                        lambda c, r, kvco: ({"transistor_locked": transistor}, step_figures(step_errors(), 6, 3, 10)))
    monkeypatch.setattr(loop, "gate_load", lambda c, code, v: 2.3e-12)
    monkeypatch.setattr(loop, "edge_time", lambda t, v, vdd: 60e-12)
    monkeypatch.setattr(loop, "settling_run",
                        lambda c, v, kvco, load, edge: fitted.append((v, kvco, load, edge)) or run)
    monkeypatch.setattr(loop, "evaluate_settling", lambda c, r, kvco: {"settling_locked": settling})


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
    assert fitted == [(0.9, GAIN, 2.3e-12, 60e-12)]
    assert figures["step_error_pct"] == 7.5
    (arguments,) = handed
    assert arguments[:5] == (corner, 5, 0.9, 125.0, loop.STEP)
    assert arguments[5] == pytest.approx(98 * PS * 0.8 ** np.arange(10) - 0.5 * PS, abs=1e-18)
    assert arguments[6] == {0.75: 3.22e9, 0.95: 3.18e9}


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
