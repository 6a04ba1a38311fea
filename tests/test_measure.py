import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (crossings, cycles_between, detector_balance, high_time, lock_report, mean_frequency,
                     phase_errors, time_average)

PS = 1e-12
NS = 1e-9


def sine(frequency, stop, points=200001):
    t = np.linspace(0, stop, points)
    return t, np.sin(2 * np.pi * frequency * t)


def test_crossings_of_a_triangle():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError, match="edge"):
        crossings([0, 1], [0, 1], 0.5, "rising")
    with pytest.raises(ValueError, match="3 points"):
        crossings([0, 1, 2], [0, 1], 0.5, "rise")
    with pytest.raises(ValueError, match="NaN"):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5, "rise")


def test_mean_frequency_of_a_sine():
    t, v = sine(3.2e9, 10 * NS)
    assert mean_frequency(t, v, 0.0, 1 * NS, 9 * NS) == pytest.approx(3.2e9, rel=1e-6)
    with pytest.raises(ValueError, match="2 rising crossings"):
        mean_frequency(t, v, 0.0, 1 * NS, 1.7 * NS)


def test_phase_errors_sign():
    ref = np.arange(5) * 10 * NS
    assert phase_errors(ref, ref + 7 * PS, 10 * NS) == pytest.approx([7 * PS] * 5)
    assert phase_errors(ref, ref - 7 * PS, 10 * NS) == pytest.approx([-7 * PS] * 5)

    # the nearer of two FB edges is taken
    fb = np.array([-3 * NS, 4 * PS, 6 * NS, 10 * NS - 2 * PS])
    assert phase_errors(ref[:2], fb, 10 * NS) == pytest.approx([4 * PS, -2 * PS])


def test_phase_errors_without_partner_raise():
    ref = np.arange(5) * 10 * NS
    fb = np.delete(ref, 3) + 7 * PS
    with pytest.raises(ValueError, match="REF edge 3"):
        phase_errors(ref, fb, 10 * NS)
    with pytest.raises(ValueError, match="fb_edges"):
        phase_errors(ref, [], 10 * NS)


def test_cycles_between_counts_oscillator_periods():
    fast = np.arange(200) * 312.5 * PS
    bounds = 0.1 * NS + np.arange(4) * 10 * NS
    assert cycles_between(fast, bounds) == pytest.approx([32, 32, 32])

    # period 312.5 ps for 16 edges then 625 ps
    slow = np.concatenate((np.arange(16) * 312.5 * PS, 5 * NS + np.arange(40) * 625 * PS))
    assert cycles_between(slow, [0, 5 * NS, 15 * NS]) == pytest.approx([16, 16])


def test_cycles_between_outside_edges_raise():
    edges = np.arange(100) * 312.5 * PS
    with pytest.raises(ValueError, match="outside"):
        cycles_between(edges, [0, 10 * NS, 40 * NS])


def test_high_time_of_a_pulse():
    t = np.array([0, 1.0, 1.01, 1.51, 1.52, 3.0]) * NS
    v = [0, 0, 1.8, 1.8, 0, 0]
    widths = high_time(t, v, 0.9, [0, 1.2 * NS, 0.5 * NS], 1.5 * NS)
    assert widths == pytest.approx(np.array([0.495, 0.315, 0.51]) * NS)
    assert high_time(t, v, 0.9, [1.6 * NS], 1 * NS) == pytest.approx([0])


def test_high_time_outside_waveform_raise():
    t = np.array([0, 1.0, 2.0]) * NS
    with pytest.raises(ValueError, match="outside"):
        high_time(t, [0, 1, 0], 0.5, [1.5 * NS], 1 * NS)


def settled_loop(count=12):
    errors = 64 * 0.5 ** np.arange(count) * PS
    return errors, np.full(count, 32.0), errors / PS


def test_lock_report_locked():
    errors, cycles, correction = settled_loop()
    report = lock_report(errors, cycles, correction)
    assert report["locked"] == 1
    assert report["final_error_ps"] == pytest.approx(64 * 0.5 ** 11)
    assert report["wrong_sign_cycles"] == 0


def test_lock_report_worst_error_keeps_sign():
    errors, cycles, correction = settled_loop()
    errors[-3], errors[-5] = 6 * PS, -9 * PS
    assert lock_report(errors, cycles, np.sign(errors))["worst_error_ps"] == pytest.approx(-9)
    errors[-3], errors[-5] = 9 * PS, -6 * PS
    assert lock_report(errors, cycles, np.sign(errors))["worst_error_ps"] == pytest.approx(9)


@pytest.mark.parametrize("change", ["cycles", "error", "sign"])
def test_lock_report_unlocked(change):
    errors, cycles, correction = settled_loop()
    if change == "cycles":
        cycles[-2] = 31.7
    elif change == "error":
        errors[-1] = -25 * PS
        correction[-1] = -1
    else:
        correction[0] = -correction[0]
    report = lock_report(errors, cycles, correction)
    assert report["locked"] == 0
    assert report["wrong_sign_cycles"] == (1 if change == "sign" else 0)


def test_lock_report_ignores_sign_of_small_errors():
    errors, cycles, correction = settled_loop()
    errors[-1] = 3 * PS
    correction[-1] = -1
    assert lock_report(errors, cycles, correction)["locked"] == 1
    correction[-1] = 0
    errors[-1] = 6 * PS
    assert lock_report(errors, cycles, correction)["wrong_sign_cycles"] == 1


def offset_loop():
    # settles near -6 ps, where a detector with a -10 ps offset still pulses up
    errors = np.concatenate((64 * 0.5 ** np.arange(6), np.full(8, -5.5))) * PS
    return errors, np.full(errors.size, 32.0), errors / PS + 10


def test_lock_report_judges_sign_about_the_balance():
    errors, cycles, correction = offset_loop()
    assert lock_report(errors, cycles, correction)["wrong_sign_cycles"] == 8
    report = lock_report(errors, cycles, correction, balance=-10 * PS)
    assert report["locked"] == 1
    assert report["wrong_sign_cycles"] == 0


def test_lock_report_balance_keeps_wrong_signs():
    errors, cycles, correction = offset_loop()
    correction[1] = -correction[1]
    assert lock_report(errors, cycles, correction, balance=-10 * PS)["wrong_sign_cycles"] == 1
    # a balance of the other sign also makes the settled cycles and the 4 and 2 ps cycles wrong
    assert lock_report(errors, cycles, correction, balance=10 * PS)["wrong_sign_cycles"] == 11


def test_lock_report_balance_outside_the_window_is_not_locked():
    errors, cycles, correction = settled_loop()
    assert lock_report(errors, cycles, correction, balance=21 * PS)["locked"] == 0
    with pytest.raises(ValueError, match="finite"):
        lock_report(errors, cycles, correction, balance=np.nan)


@pytest.mark.parametrize("offset", [-10, 4])
def test_detector_balance_known_answer(offset):
    errors = np.array([100, 60, 30, 12, 3, -2, -8, -11]) * PS
    assert detector_balance(errors, errors - offset * PS) == pytest.approx(offset * PS)
    assert detector_balance(errors[::-1], (errors - offset * PS)[::-1]) == pytest.approx(offset * PS)
    assert detector_balance(errors, 2 * (errors - offset * PS)) == pytest.approx(offset * PS)


def test_detector_balance_bad_input_raise():
    errors = np.array([100, 60, 30, 12]) * PS
    with pytest.raises(ValueError, match="falls"):
        detector_balance(errors, -errors)
    with pytest.raises(ValueError, match="4 errors and 3"):
        detector_balance(errors, errors[:3])
    with pytest.raises(ValueError, match="do not vary"):
        detector_balance(np.full(4, PS), errors)
    with pytest.raises(ValueError, match="NaN"):
        detector_balance(errors, [1, np.nan, 2, 3])


def test_lock_report_bad_input_raise():
    errors, cycles, correction = settled_loop()
    with pytest.raises(ValueError, match="11 cycle counts"):
        lock_report(errors, cycles[1:], correction)
    with pytest.raises(ValueError, match="fewer than the 8"):
        lock_report(errors[:7], cycles[:7], correction[:7])


def test_time_average_of_a_ramp():
    t = np.array([0, 1.0, 3.0, 4.0]) * NS
    v = [0, 1, 3, 4]
    assert time_average(t, v, 0.5 * NS, 3.5 * NS) == pytest.approx(2.0)
    assert time_average(t, [2, 2, 0, 0], 0, 2 * NS) == pytest.approx(1.75)
    with pytest.raises(ValueError, match="outside"):
        time_average(t, v, 0.5 * NS, 5 * NS)
