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


def test_operating_point_does_not_extrapolate_past_a_flat_top():
    # the line through the probes of code 3 crosses at 1.117 V, but the curve is flat above 1.0 V
    at_centre = loop.F_TARGET + GAIN * (0.85 - 1.117)
    point = loop.operating_point(None, curves(bands(at_centre * 1.018 ** 3, top=1.0)))
    assert (3, pytest.approx(1.117, abs=1e-3)) == point.runs[2][:2]
    assert point.code == 5
    assert point.vctrl == pytest.approx(0.85 + (loop.F_TARGET - at_centre / 1.018 ** 2) / GAIN)


@pytest.mark.parametrize("code, crossing", [(6, 0.90), (1, 0.80)])
def test_operating_point_jumps_by_the_band_step(code, crossing):
    at_centre = loop.F_TARGET + GAIN * (0.85 - crossing)
    point = loop.operating_point(None, curves(bands(at_centre * 1.018 ** code)))
    assert point.code == code
    assert point.vctrl == pytest.approx(crossing)
    assert len(point.runs) == 4


def test_operating_point_interpolates_between_runs_beyond_the_probes():
    # the gain doubles above 0.95 V, so the line reaches 1.10 V and the target lies at 1.025 V
    def steepening(vctrl):
        at_probe = loop.F_TARGET - GAIN * 0.15
        return at_probe + GAIN * (vctrl - 0.95) * (2 if vctrl > 0.95 else 1)
    point = loop.operating_point(None, curves({3: steepening}))
    assert point.code == 3
    assert point.vctrl == pytest.approx(1.025)
    assert point.kvco == pytest.approx(2 * GAIN)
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


def test_loop_hands_the_step_series_to_the_model(monkeypatch):
    corner = types.SimpleNamespace(temp=125.0)
    point = loop.OperatingPoint(5, 0.9, loop.F_TARGET, GAIN,
                                [(3, 0.75, 3.3e9), (3, 0.95, 3.25e9), (5, 0.75, 3.22e9), (5, 0.95, 3.18e9)])
    errors = step_errors()
    monkeypatch.setattr(loop, "operating_point", lambda c: point)
    monkeypatch.setattr(loop, "pump_current", lambda c, v: 500e-6)
    monkeypatch.setattr(loop, "filter_impedance", lambda c, code, v: (np.array([1e5, 1e9]), np.array([1e5, 1.0])))
    monkeypatch.setattr(loop.loopgain, "crossover_margin", lambda f, g: (2e6, 65.0))
    monkeypatch.setattr(loop, "closed_loop", lambda c, code, v, f: loop.LoopRun({}, 1.0, 10, 1.0))
    monkeypatch.setattr(loop, "CYCLES", 10)
    monkeypatch.setattr(loop, "evaluate",
                        lambda c, run, kvco: ({"locked": 1}, step_figures(errors, 6, 3, 10)))
    handed = []

    def compare(*arguments):
        handed.append(arguments)
        return 7.5

    figures = loop.loop_figures(corner, compare=compare)
    assert figures["step_error_pct"] == 7.5
    (arguments,) = handed
    assert arguments[:5] == (corner, 5, 0.9, 125.0, loop.STEP)
    assert arguments[5] == pytest.approx(98 * PS * 0.8 ** np.arange(10) - 0.5 * PS, abs=1e-18)
    assert arguments[6] == {0.75: 3.22e9, 0.95: 3.18e9}
