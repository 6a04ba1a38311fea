import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LINEAR = Path(__file__).parent / "cases" / "model_linear.txt"


@pytest.fixture(scope="module")
def scenario(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path_factory.mktemp("model") / "scenario.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-f", "model/scenario.f"], cwd=ROOT, check=True,
                   capture_output=True, timeout=120)
    return image


def run(image, *plusargs, timeout=120):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=timeout)


def expm(matrix):
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(np.ceil(np.log2(norm))) + 4) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for i in range(1, 24):
        term = term @ scaled / i
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def linear_loop(step_ps, cycles, vctrl, fref=100e6, f_mid=3.186e9, gain=-350e6, v_mid=0.85, current=500e-6,
                r1=2400, c1=200e-12, c2=5.6e-12, r3=800, c3=3e-12, reset=300e-12, delay=0.5e-9, ratio=32, settled=3):
    """The loop of model_linear.txt solved by matrix exponentials between detector edges."""
    period = 1 / fref
    g1, g3 = 1 / r1, 1 / r3

    # c1 node, pump node, vctrl, oscillator cycles, one
    def matrix(u):
        m = np.zeros((5, 5))
        m[0, 0], m[0, 1] = -g1 / c1, g1 / c1
        m[1, 0], m[1, 1], m[1, 2], m[1, 4] = g1 / c2, -(g1 + g3) / c2, g3 / c2, u / c2
        m[2, 1], m[2, 2] = g3 / c3, -g3 / c3
        m[3, 2], m[3, 4] = gain, f_mid - gain * v_mid
        return m

    # the scenario's timing: oscillator started at 1 ps, first fb edge on the first ref edge
    first, t = 2 * period, 1e-12
    state = np.array([vctrl, vctrl, vctrl, 0.0, 1.0])
    target = (f_mid + gain * (vctrl - v_mid)) * (first - delay - t)
    refs = [first + k * period - (step_ps * 1e-12 if k >= settled else 0.0) for k in range(settled + cycles + 2)]
    end = refs[settled + cycles] + 0.5 * period
    next_ref, pending, ref_times, fb_times = 0, [], [], []
    up = dn = False
    reset_at = None
    while t < end:
        m = matrix((current if dn else 0.0) - (current if up else 0.0))
        t_next = min([end, refs[next_ref]] + pending[:1] + ([reset_at] if reset_at is not None else []))
        ahead = expm(m * (t_next - t)) @ state
        if ahead[3] >= target:
            low, high = t, t_next
            for _ in range(80):
                middle = 0.5 * (low + high)
                if (expm(m * (middle - t)) @ state)[3] >= target:
                    high = middle
                else:
                    low = middle
            state, t = expm(m * (high - t)) @ state, high
            pending.append(t + delay)
            target += ratio
            continue
        state, t = ahead, t_next
        if reset_at is not None and t == reset_at:
            up = dn = False
            reset_at = None
        elif t == refs[next_ref]:
            ref_times.append(t)
            next_ref += 1
            up = True
        elif pending and t == pending[0]:
            fb_times.append(pending.pop(0))
            dn = True
        if up and dn and reset_at is None:
            reset_at = t + reset
    return np.array([(fb_times[settled + k] - ref_times[settled + k]) * 1e12 for k in range(cycles)])


def step_errors(image, step_ps, cycles, vctrl, fref):
    result = run(image, f"+params={LINEAR}", "+scenario=step", f"+fref={fref!r}", "+code=3", f"+vctrl={vctrl}",
                 "+temp=27", f"+step_ps={step_ps}", f"+cycles={cycles}")
    assert result.returncode == 0, result.stdout + result.stderr
    errors = [line.split() for line in result.stdout.splitlines() if line.startswith("error ")]
    assert [int(fields[1]) for fields in errors] == list(range(cycles))
    return np.array([float(fields[2]) for fields in errors])


# code 3 runs at 3.186 GHz at 0.85 V with -350 MHz/V, so each vctrl is settled at its own fref
@pytest.mark.parametrize("step_ps, vctrl, fref", [(100, 0.81, 100e6), (40, 0.70, 3.2385e9 / 32)])
def test_step_follows_the_exact_linear_loop(scenario, step_ps, vctrl, fref):
    cycles = 60
    model = step_errors(scenario, step_ps, cycles, vctrl, fref)
    reference = linear_loop(step_ps, cycles, vctrl, fref=fref)
    # fb late by the step in the first cycle
    assert model[0] == pytest.approx(step_ps, abs=0.01 * step_ps)
    assert np.max(np.abs(model - reference)) < 0.01 * step_ps
    # the loop undershoots by about an eighth of the step before it settles
    assert reference.min() < -0.08 * step_ps


def test_reference_tells_filters_apart():
    reference = linear_loop(100, 60, 0.81)
    assert np.max(np.abs(linear_loop(100, 60, 0.81, c1=400e-12) - reference)) > 2
    assert np.max(np.abs(linear_loop(100, 60, 0.81, current=250e-6) - reference)) > 2


def test_cold_start(scenario):
    result = run(scenario, f"+params={LINEAR}", "+scenario=cold", "+fref=100e6", "+temp=27")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert figures["cold_start_locked"] == "1"
    # bias, hold settle, five search windows and four lock windows
    assert 90 < float(figures["lock_time_us"]) < 100
    assert figures["band"] == "3"


def test_oscillator_that_never_starts(scenario, tmp_path):
    params = tmp_path / "never.txt"
    params.write_text(LINEAR.read_text().replace("start 27 100e-9", "start 27 never"))
    result = run(scenario, f"+params={params}", "+scenario=cold", "+fref=100e6", "+temp=27")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert figures["cold_start_locked"] == "0"
    assert figures["cal_fail"] == "1"
    assert "lock_time_us" not in figures


def edited(tmp_path, old, new):
    text = LINEAR.read_text()
    assert old in text
    path = tmp_path / "edited.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("c2 5.6e-12", "c2 5.6e-12\ncx 1e-12", "unknown key 'cx'"),
    ("r1 27 2400", "r1 27 2k4", "'2k4' is not a number"),
    ("r3 27 800", "r3 27", "r3 takes 2 values, found 1"),
    ("isink 27 500e-6 500e-6 500e-6 500e-6 500e-6", "", "no isink line at 27 C"),
    ("divider_delay 27 0.5e-9", "divider_delay 85 0.5e-9", "temperature 85 is not on the temps line"),
    ("c1 200e-12", "c1 -200e-12", "must be positive"),
])
def test_bad_parameter_files_stop(scenario, tmp_path, old, new, message):
    params = edited(tmp_path, old, new)
    result = run(scenario, f"+params={params}", "+scenario=cold", "+fref=100e6", "+temp=27")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_fvco_line_stops(scenario, tmp_path):
    lines = [line for line in LINEAR.read_text().splitlines() if not line.startswith("fvco 5 ")]
    params = tmp_path / "short.txt"
    params.write_text("\n".join(lines) + "\n")
    result = run(scenario, f"+params={params}", "+scenario=cold", "+fref=100e6", "+temp=27")
    assert result.returncode != 0
    assert "no fvco line for code 5" in result.stdout


@pytest.mark.parametrize("plusargs, message", [
    (["+scenario=cold", "+fref=100e6", "+temp=27"], "+params= is required"),
    ([f"+params={LINEAR}", "+scenario=cold", "+temp=27"], "+fref= is required"),
    ([f"+params={LINEAR}", "+scenario=cold", "+fref=fast", "+temp=27"], "is not a number"),
    ([f"+params={LINEAR}", "+scenario=walk", "+fref=100e6"], "unknown +scenario=walk"),
    ([f"+params={LINEAR}", "+scenario=cold", "+fref=100e6", "+temp=85"], "outside the parameter file"),
    ([f"+params={LINEAR}", "+scenario=ramp", "+fref=100e6", "+start_temp=27", "+ramp_ms=0"], "must be positive"),
    ([f"+params={ROOT / 'absent.txt'}", "+scenario=cold", "+fref=100e6", "+temp=27"], "cannot open"),
])
def test_bad_plusargs_stop(scenario, plusargs, message):
    result = run(scenario, *plusargs)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
