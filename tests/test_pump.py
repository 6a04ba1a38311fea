import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bands
from deck import BenchError
from pump import (DIVIDER_OUTPUT, EDGE, FIRST_EDGE, HOLD_TIME, REF_CELLS, AtVmid, aligned_run, aligned_samples,
                  balance_gap, charge_per_cycle, current_figures, feedback_driver, finer_step, gain_level, hold_error, hold_run,
                  kit_cells, largest_movement, operating_point, output_skew, pulse_widths, rising_offset, session, spur_dbc,
                  static_offset, tone_amplitude, transition_times, worst)

PS = 1e-12
NS = 1e-9
T_REF = 10 * NS
WEIGHTS = {"v(zero)": 200e-12, "v(pump)": 5.6e-12, "v(vctrl)": 3.0e-12}


def filter_waveforms(charge, cycles=6, points=4000):
    """Filter nodes that gain a fixed charge each cycle, with a ripple on the small nodes."""
    t = np.linspace(0, cycles * T_REF, cycles * points + 1)
    total = sum(WEIGHTS.values())
    level = 0.9 + charge * t / T_REF / total
    ripple = 2e-3 * np.sin(2 * np.pi * t / T_REF) ** 2
    return t, {"v(zero)": level, "v(pump)": level + ripple, "v(vctrl)": level - ripple}


def pulse_train(t, rises, width, edge=20 * PS, vdd=1.8):
    v = np.zeros_like(t)
    for rise in rises:
        v = np.maximum(v, np.interp(t, [rise - edge / 2, rise + edge / 2, rise + width - edge / 2,
                                        rise + width + edge / 2], [0, vdd, vdd, 0], left=0, right=0))
    return v


def test_charge_per_cycle_of_a_known_drift():
    t, nodes = filter_waveforms(-3e-15)
    samples = T_REF * np.arange(1, 6) - 2 * NS
    assert charge_per_cycle(t, nodes, WEIGHTS, 208.6e-12, samples) == pytest.approx(-3e-15, rel=1e-3)

    # a total twice as large reads twice the charge
    assert charge_per_cycle(t, nodes, WEIGHTS, 417.2e-12, samples) == pytest.approx(-6e-15, rel=1e-3)


def test_charge_per_cycle_rejects_bad_input():
    t, nodes = filter_waveforms(1e-15)
    samples = T_REF * np.arange(1, 6) - 2 * NS
    with pytest.raises(ValueError, match="no waveform v\\(zero\\)"):
        charge_per_cycle(t, {key: nodes[key] for key in ("v(pump)", "v(vctrl)")}, WEIGHTS, 1e-10, samples)
    with pytest.raises(ValueError, match="outside"):
        charge_per_cycle(t, nodes, WEIGHTS, 1e-10, samples + 20 * NS)
    with pytest.raises(ValueError, match="at least 2"):
        charge_per_cycle(t, nodes, WEIGHTS, 1e-10, samples[:1])
    with pytest.raises(ValueError, match="positive"):
        charge_per_cycle(t, nodes, WEIGHTS, 0.0, samples)


def test_static_offset_takes_the_side_that_cancels():
    # 5 fC of net charge is taken out by a late FB at the sink current
    assert static_offset(5e-15, 480e-6, 520e-6) == pytest.approx(5e-15 / 520e-6)
    assert static_offset(5e-15, 520e-6, 480e-6) == pytest.approx(5e-15 / 480e-6)
    assert static_offset(-5e-15, 480e-6, 520e-6) == pytest.approx(-5e-15 / 480e-6)
    assert static_offset(-5e-15, 520e-6, 480e-6) == pytest.approx(-5e-15 / 520e-6)
    with pytest.raises(ValueError, match="positive"):
        static_offset(1e-15, -500e-6, 500e-6)


def test_pulse_widths_of_known_pulses():
    t = np.linspace(0, 4 * T_REF, 400001)
    rises = T_REF * np.arange(1, 4)
    up = pulse_train(t, rises, 330 * PS)
    dn = pulse_train(t, rises + 5 * PS, 320 * PS)
    starts = rises - 2 * NS
    assert pulse_widths(t, up, dn, 0.9, starts, 5 * NS) == pytest.approx((330 * PS, 320 * PS), abs=0.05 * PS)
    assert pulse_widths(t, dn, up, 0.9, starts, 5 * NS) == pytest.approx((320 * PS, 330 * PS), abs=0.05 * PS)


def test_pulse_widths_reject_a_missing_pulse_and_a_short_waveform():
    t = np.linspace(0, 4 * T_REF, 400001)
    rises = T_REF * np.arange(1, 4)
    up = pulse_train(t, rises, 330 * PS)
    dn = pulse_train(t, rises[:2], 320 * PS)
    with pytest.raises(ValueError, match="no up or dn pulse"):
        pulse_widths(t, up, dn, 0.9, rises - 2 * NS, 5 * NS)
    with pytest.raises(ValueError, match="outside"):
        pulse_widths(t, up, up, 0.9, rises + 8 * NS, 5 * NS)


def test_balance_gap_from_the_currents_alone():
    # 1% more source than sink over 400 ps of equal pulses leaves 2 fC, which a 4 ps later FB cancels
    source, sink = 502.5e-6, 497.5e-6
    charge = (source - sink) * 400 * PS
    gap, current = balance_gap(charge, source, sink, 400 * PS, 400 * PS)
    assert gap == pytest.approx(charge / sink)
    assert current == pytest.approx(4 * PS)

    # the same pump with the sink the stronger one sits the other way
    gap, current = balance_gap(-charge, sink, source, 400 * PS, 400 * PS)
    assert gap == pytest.approx(-charge / sink)
    assert current == pytest.approx(-4 * PS)


def test_balance_gap_adds_the_detector_widths():
    # equal currents: a net charge of zero with up 6 ps wider puts the charge balance 6 ps after the detector's
    gap, current = balance_gap(0.0, 500e-6, 500e-6, 326 * PS, 320 * PS)
    assert gap == pytest.approx(6 * PS)
    assert current == pytest.approx(0.0)
    gap, _ = balance_gap(0.0, 500e-6, 500e-6, 320 * PS, 326 * PS)
    assert gap == pytest.approx(-6 * PS)

    # 1 fC more from the source with equal widths is 2 ps of switch offset at 500 uA
    gap, current = balance_gap(1e-15, 500e-6, 500e-6, 320 * PS, 320 * PS)
    assert gap - current == pytest.approx(2 * PS)


def test_balance_gap_rejects_bad_input():
    with pytest.raises(ValueError, match="pulse widths"):
        balance_gap(0.0, 500e-6, 500e-6, 0.0, 320 * PS)
    with pytest.raises(ValueError, match="positive"):
        balance_gap(1e-15, 500e-6, -500e-6, 320 * PS, 320 * PS)


def test_tone_amplitude_picks_the_reference_component():
    t = np.linspace(0, 80 * NS, 80001)
    v = 0.9 + 1e-6 * t / NS + 1e-3 * np.sin(2 * np.pi * 100e6 * t + 0.3) + 4e-3 * np.sin(2 * np.pi * 300e6 * t)
    assert tone_amplitude(t, v, 100e6, 20 * NS, 4) == pytest.approx(1e-3, rel=1e-3)
    assert tone_amplitude(t, v, 300e6, 20 * NS, 12) == pytest.approx(4e-3, rel=1e-3)
    with pytest.raises(ValueError, match="outside"):
        tone_amplitude(t, v, 100e6, 50 * NS, 4)
    with pytest.raises(ValueError, match="NaN"):
        tone_amplitude(t, np.where(t > 30 * NS, np.nan, v), 100e6, 20 * NS, 4)


def test_spur_of_the_architecture_ripple():
    # 4.5 mV of ripple at 350 MHz/V sits at the -42 dBc limit
    assert spur_dbc(-350e6, 4.5e-3, 100e6) == pytest.approx(-42.07, abs=0.01)
    assert spur_dbc(350e6, 9e-3, 100e6) == pytest.approx(-42.07 + 6.02, abs=0.01)
    with pytest.raises(ValueError, match="no spur"):
        spur_dbc(350e6, 0.0, 100e6)


def test_output_skew_pairs_each_edge():
    t = np.linspace(0, 30 * NS, 300001)
    rises = 2 * NS + T_REF * np.arange(3)
    true = pulse_train(t, rises, 300 * PS)
    # the complement falls 3 ps before the true rise and rises 5 ps after the true fall
    complement = 1.8 - pulse_train(t, rises - 3 * PS, 308 * PS)
    skews = output_skew(t, true, complement, 0.9)
    assert skews[:3] == pytest.approx([-3 * PS] * 3, abs=0.05 * PS)
    assert skews[3:] == pytest.approx([5 * PS] * 3, abs=0.05 * PS)
    assert worst(skews) == pytest.approx(5 * PS, abs=0.05 * PS)


def test_output_skew_rejects_unpaired_edges():
    t = np.linspace(0, 30 * NS, 300001)
    rises = 2 * NS + T_REF * np.arange(3)
    true = pulse_train(t, rises, 300 * PS)
    with pytest.raises(ValueError, match="3 rise edges against 2"):
        output_skew(t, true, 1.8 - pulse_train(t, rises[:2], 300 * PS), 0.9)
    with pytest.raises(ValueError, match="do not pair"):
        output_skew(t, true, 1.8 - pulse_train(t, rises + 5 * NS, 300 * PS), 0.9)


def test_worst_keeps_the_sign_in_either_order():
    assert worst([1.0, -3.0, 2.0]) == -3.0
    assert worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(ValueError):
        worst([])


def test_largest_movement_from_the_start_value():
    t = np.linspace(0, 100 * NS, 1001)
    v = 0.85 + 2e-3 * np.exp(-((t - 60 * NS) / (5 * NS)) ** 2) - 1e-3 * (t > 80 * NS)
    assert largest_movement(t, v, 20 * NS, 100 * NS) == pytest.approx(2e-3, rel=1e-3)
    assert largest_movement(t, -v, 20 * NS, 100 * NS) == pytest.approx(2e-3, rel=1e-3)
    assert largest_movement(t, v, 20 * NS, 50 * NS) < 0.5e-3
    with pytest.raises(ValueError, match="outside"):
        largest_movement(t, v, 20 * NS, 120 * NS)


def test_current_figures_in_either_order():
    source = np.array([500e-6, 510e-6, 470e-6])
    sink = np.array([505e-6, 500e-6, 495e-6])
    figures = current_figures(source, sink)
    assert figures["icp_min_ua"] == pytest.approx(470)
    assert figures["icp_max_ua"] == pytest.approx(510)
    assert figures["updn_mismatch_pct"] == pytest.approx(25 / 482.5 * 100)
    swapped = current_figures(sink, source)
    assert swapped == pytest.approx(figures)


def test_current_figures_reject_bad_currents():
    with pytest.raises(ValueError, match="wrong sign"):
        current_figures([500e-6, -1e-6], [500e-6, 500e-6])
    with pytest.raises(ValueError, match="2 source currents against 1"):
        current_figures([500e-6, 500e-6], [500e-6])
    with pytest.raises(ValueError, match="NaN"):
        current_figures([500e-6, np.nan], [500e-6, 500e-6])



def test_band_search_reads_only_the_codes_it_visits():
    # code 3 is the last at or above 3.2 GHz, and code 4 is nearer the target
    table = [3.55e9, 3.48e9, 3.41e9, 3.215e9, 3.195e9, 3.13e9, 3.07e9, 3.01e9]
    asked = []

    def frequency(code, vctrl):
        asked.append((code, vctrl))
        return table[code]

    code, count, cal_fail = bands.band_search(AtVmid(frequency), 3.2e9)
    assert (code, count, cal_fail) == (4, 1022, False)
    assert sorted(set(asked)) == [(2, 0.85), (3, 0.85), (4, 0.85)]
    assert 8 not in AtVmid(frequency) and -1 not in AtVmid(frequency)


def test_gain_level_brackets_the_operating_point():
    # 35 MHz slow at VMID is 0.1 V below it at -350 MHz/V, so the second point is 0.2 V below
    assert gain_level(3.165e9, 3.2e9) == pytest.approx(0.65)
    assert gain_level(3.235e9, 3.2e9) == pytest.approx(1.05)
    # close to the target the span stays 0.1 V, on the side of the target
    assert gain_level(3.199e9, 3.2e9) == pytest.approx(0.75)
    assert gain_level(3.201e9, 3.2e9) == pytest.approx(0.95)
    assert gain_level(3.0e9, 3.2e9) == pytest.approx(0.40)
    with pytest.raises(ValueError, match="frequency at VMID"):
        gain_level(float("nan"), 3.2e9)


def linear_tuning(at_vmid, gain):
    asked = []

    def frequency(code, vctrl):
        asked.append((code, vctrl))
        return at_vmid[code] + gain * (vctrl - 0.85)
    return frequency, asked


def test_operating_point_on_a_straight_curve():
    at_vmid = [3.55e9, 3.48e9, 3.41e9, 3.18e9, 3.12e9, 3.06e9, 3.0e9, 2.94e9]
    frequency, asked = linear_tuning(at_vmid, -300e6)
    code, vctrl, kvco = operating_point(None, frequency)
    assert code == 3
    assert kvco == pytest.approx(-300e6)
    assert vctrl == pytest.approx(0.85 - 20e6 / 300e6)
    assert (3, round(0.85 - 2 * 20e6 / 350e6, 3)) in asked


def test_operating_point_rejects_a_rising_curve_and_a_failed_search():
    at_vmid = [3.55e9, 3.48e9, 3.41e9, 3.18e9, 3.12e9, 3.06e9, 3.0e9, 2.94e9]
    frequency, _ = linear_tuning(at_vmid, 300e6)
    with pytest.raises(BenchError, match="does not fall"):
        operating_point(None, frequency)
    frequency, _ = linear_tuning([3.35e9, 3.3e9, 3.25e9, 3.15e9, 3.1e9, 3.05e9, 3.0e9, 2.95e9], -300e6)
    with pytest.raises(BenchError, match="CAL_FAIL"):
        operating_point(None, frequency)


def test_finer_step_keeps_fifty_steps_in_the_fastest_window():
    # 5 ps gives a 3.9 GHz window 51 steps a cycle and a 4.1 GHz window 48.8
    assert finer_step([3.9e9, 3.8e9], 5e-12) is None
    assert finer_step([3.8e9, 3.9e9], 5e-12) is None
    assert finer_step([4.1e9, 3.9e9], 5e-12) == pytest.approx(1 / (51 * 4.1e9))
    assert finer_step([3.9e9, 4.1e9], 5e-12) == pytest.approx(1 / (51 * 4.1e9))


def test_finer_step_rejects_bad_input():
    with pytest.raises(ValueError, match="NaN"):
        finer_step([3.2e9, float("nan")], 5e-12)
    with pytest.raises(ValueError, match="at least 1"):
        finer_step([], 5e-12)
    with pytest.raises(ValueError, match="no step check"):
        finer_step([3.2e9], 0.0)
    with pytest.raises(ValueError, match="no step check"):
        finer_step([-3.2e9], 5e-12)


def test_aligned_and_hold_runs_set_the_same_parameters():
    label, aligned, stop, _ = aligned_run("aligned", 1.8, 0.8)
    assert (label, aligned["start_level"], aligned["enable_level"], aligned["hold_level"]) == ("aligned", 0.8, 1.8, 0)
    # the first edges cross mid-supply at FIRST_EDGE, and five cycles fit before the stop
    assert aligned["clock_delay"] + EDGE / 2 == pytest.approx(FIRST_EDGE)
    assert stop == pytest.approx(51 * NS)
    label, hold, stop, _ = hold_run("hold_0", 1.71, 0.0)
    assert (hold["start_level"], hold["enable_level"], hold["hold_level"]) == (0.0, 0, 1.71)
    # REF and FB stay low through the whole HOLD run
    assert stop == pytest.approx(HOLD_TIME) and hold["clock_delay"] > stop
    assert sorted(aligned) == sorted(hold)


def test_session_rejects_runs_that_set_other_parameters():
    runs = [aligned_run("aligned", 1.8, 0.8), ("hold", {"clock_delay": 1e-6}, HOLD_TIME, "5n")]
    with pytest.raises(BenchError, match="run hold sets"):
        session(None, "held", [], runs, ["v(vctrl)"])
    with pytest.raises(BenchError, match="no runs"):
        session(None, "held", [], [], ["v(vctrl)"])


def test_aligned_samples_lead_each_reference_edge():
    samples = aligned_samples()
    assert samples == pytest.approx([10 * NS, 20 * NS, 30 * NS, 40 * NS, 50 * NS])
    edges = FIRST_EDGE + T_REF * np.arange(1, 6)
    assert edges - samples == pytest.approx([2 * NS] * 5)


def test_hold_error_at_the_end_of_the_run():
    t = np.linspace(0, HOLD_TIME, 101)
    vmid = np.full_like(t, 0.846)
    # VCTRL approaches VMID from below and ends 0.3 mV short of it
    vctrl = 0.846 - 0.3e-3 - 0.5 * np.exp(-t / (50 * NS))
    error = hold_error({"time": t, "v(vctrl)": vctrl, "v(vmid)": vmid})
    assert error == pytest.approx(-0.3e-3 - 0.5 * np.exp(-HOLD_TIME / (50 * NS)), abs=1e-9)
    assert hold_error({"time": t, "v(vctrl)": vmid, "v(vmid)": vctrl}) == pytest.approx(-error, abs=1e-9)
    with pytest.raises(ValueError, match="no waveform v\\(vmid\\)"):
        hold_error({"time": t, "v(vctrl)": vctrl})
    with pytest.raises(ValueError, match="before"):
        hold_error({"time": t[:90], "v(vctrl)": vctrl[:90], "v(vmid)": vmid[:90]})



CASES = Path(__file__).parent / "cases"


def edge_train(t, rises, edge, vdd=1.8):
    """A 50% clock of 10 ns period with linear edges of full swing edge, rising through mid-supply at rises."""
    v = np.zeros_like(t)
    for rise in rises:
        fall = rise + T_REF / 2
        v = np.maximum(v, np.interp(t, [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2],
                                    [0, vdd, vdd, 0], left=0, right=0))
    return v


def test_rising_offset_is_positive_for_a_late_fb():
    t = np.linspace(0, 50 * NS, 500001)
    rises = 2 * NS + T_REF * np.arange(5)
    ref = edge_train(t, rises, 30 * PS)
    fb = edge_train(t, rises + 3 * PS, 60 * PS)
    assert rising_offset(t, ref, fb, 0.9, 5 * NS, 45 * NS) == pytest.approx(3 * PS, abs=0.01 * PS)
    assert rising_offset(t, fb, ref, 0.9, 5 * NS, 45 * NS) == pytest.approx(-3 * PS, abs=0.01 * PS)
    # an inverted FB pairs REF's rising edges with its falling ones, half a period away
    with pytest.raises(ValueError, match="apart"):
        rising_offset(t, ref, 1.8 - fb, 0.9, 5 * NS, 45 * NS)


def test_rising_offset_rejects_missing_and_unpaired_edges():
    t = np.linspace(0, 50 * NS, 500001)
    rises = 2 * NS + T_REF * np.arange(5)
    ref = edge_train(t, rises, 30 * PS)
    with pytest.raises(ValueError, match="no rising FB edge"):
        rising_offset(t, ref, np.zeros_like(t), 0.9, 5 * NS, 45 * NS)
    with pytest.raises(ValueError, match="4 REF edges against 3 FB edges"):
        rising_offset(t, ref, edge_train(t, rises[:4], 30 * PS), 0.9, 5 * NS, 45 * NS)
    with pytest.raises(ValueError, match="apart"):
        rising_offset(t, ref, edge_train(t, rises + 2 * NS, 30 * PS), 0.9, 5 * NS, 45 * NS)


def test_transition_times_of_linear_edges():
    t = np.linspace(0, 50 * NS, 500001)
    rises = 2 * NS + T_REF * np.arange(5)
    # 20 to 80% of a linear 50 ps edge is 30 ps, in either direction
    rise, fall = transition_times(t, edge_train(t, rises, 50 * PS), 1.8)
    assert rise == pytest.approx(30 * PS, abs=0.2 * PS) and fall == pytest.approx(30 * PS, abs=0.2 * PS)
    rise, fall = transition_times(t, edge_train(t, rises, 100 * PS), 1.8)
    assert rise == pytest.approx(60 * PS, abs=0.2 * PS)
    with pytest.raises(ValueError, match="no rise"):
        transition_times(t, np.full_like(t, 0.5), 1.8)


def test_kit_cells_are_read_under_the_kit_root():
    lines = kit_cells(REF_CELLS, CASES / "kit")
    assert lines[0].split()[1] == REF_CELLS[0] and lines[-1] == ".ends"
    assert sum(line.startswith(".subckt") for line in lines) == 2
    with pytest.raises(BenchError, match="no subcircuit sky130_fd_sc_hd__clkinv_16"):
        kit_cells(["sky130_fd_sc_hd__clkinv_16"], CASES / "kit")
    with pytest.raises(BenchError, match="no standard-cell netlist"):
        kit_cells(REF_CELLS, CASES)


def test_feedback_driver_copies_the_last_stage():
    lines = feedback_driver(CASES / "divider_stage.spice")
    assert lines[0] == ".subckt fb_driver vdd vss in out" and lines[-1] == ".ends fb_driver"
    devices = {line.split()[0]: line.split() for line in lines[1:-1]}
    assert sorted(devices) == sorted(DIVIDER_OUTPUT)
    # the flip-flop's gates share the input, and the continuation line is kept
    assert devices["xp4c"][:5] == ["xp4c", "q3", "in", "vlocal", "vlocal"]
    assert devices["xrdrop"][:4] == ["xrdrop", "vdd", "vlocal", "vss"]
    assert devices["xn4c"][:5] == ["xn4c", "q3", "in", "n3c", "vss"]
    assert devices["xn5c"][:6] == ["xn5c", "n3c", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "w=5" in devices["xp7"] and "xb2" not in devices
    with pytest.raises(BenchError, match="tspc_div8 has no xp7$"):
        feedback_driver(CASES / "divider_short.spice")
    with pytest.raises(BenchError, match="no subcircuit tspc_div8"):
        feedback_driver(CASES / "kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
