import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from bands import tuning_figures

GHZ = 1e9


def bands(top, step, span, points=5):
    # code 0 is the highest band, frequency falls with vctrl
    starts = top - step * np.arange(8)
    return (starts[:, None] - np.linspace(0, span, points)[None, :]) * GHZ


def test_figures_take_the_worst_temperature():
    cold = bands(4.2, 0.15, 0.2)
    hot = bands(4.08, 0.15, 0.18)
    cold[3] -= 0.04 * GHZ
    for table in ({-40: cold, 125: hot}, {125: hot, -40: cold}):
        figures = tuning_figures(table)
        assert figures["fmin_ghz"] == pytest.approx(2.95)
        assert figures["fmax_ghz"] == pytest.approx(4.08)
        assert figures["overlap_mhz"] == pytest.approx(10)


def test_negative_overlap_is_reported():
    figures = tuning_figures({27: bands(4.0, 0.25, 0.2)})
    assert figures["overlap_mhz"] == pytest.approx(-50)


def test_bad_tables_raise():
    table = bands(4.2, 0.15, 0.2)
    with pytest.raises(ValueError, match="empty"):
        tuning_figures({})
    broken = table.copy()
    broken[2, 1] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tuning_figures({27: broken})
    with pytest.raises(ValueError, match="7 band codes"):
        tuning_figures({27: table[:7]})
    with pytest.raises(ValueError, match="1 vctrl points"):
        tuning_figures({27: table[:, :1]})


# band search, spare and gain

from bands import (band_search, gain_range, level_points, spare_from_levels, spare_share, targets, varactor_spare,
                   vctrl_for, vctrl_from, window_count)

VCTRL = np.array([0.40, 0.535, 0.85, 1.165, 1.30])
TARGET = 3.2e9


def at_vmid(*ppm):
    """Frequencies of codes 0 to 7 at VMID, each given as parts per million off the target."""
    return {code: TARGET * (1 + value * 1e-6) for code, value in enumerate(ppm)}


def test_window_count_floors():
    reference = TARGET / 32
    assert window_count(TARGET, reference) == 1024
    assert window_count(TARGET * (1 - 1e-6), reference) == 1023
    assert window_count(TARGET * (1 + 1.5 / 1024), reference) == 1025


def test_search_walks_the_bits_and_keeps_the_nearer_neighbour():
    # one count is about 977 ppm; code 3 counts 1026, code 4 counts 1023
    frequencies = at_vmid(30000, 20000, 10000, 2500, -600, -10000, -20000, -30000)
    code, count, failed = band_search(frequencies, TARGET)
    assert (code, count, failed) == (4, 1023, False)
    # a code 4 just as far below keeps the search result, code 3
    frequencies[4] = TARGET * (1 - 2.1 * 977e-6)
    assert band_search(frequencies, TARGET)[:2] == (3, 1026)


def test_search_compares_the_slower_neighbour_after_a_high_count():
    frequencies = at_vmid(30000, 20000, 10000, 5000, 3000, 100, -10000, -20000)
    # code 5 counts 1024, its slower neighbour 6 counts 1013
    assert band_search(frequencies, TARGET) == (5, 1024, False)


def test_search_tie_keeps_the_first_result():
    count_ppm = 977e-6
    frequencies = {code: TARGET * (1 + (3.5 - code) * 2 * count_ppm) for code in range(8)}
    # code 3 counts 1027 and code 4 counts 1020: 3 off either way after the flooring
    frequencies[3] = TARGET * (1 + 3.2 * count_ppm)
    frequencies[4] = TARGET * (1 - 2.8 * count_ppm)
    assert band_search(frequencies, TARGET)[:2] == (3, 1027)


def test_search_sets_cal_fail_beyond_twelve_counts():
    frequencies = at_vmid(100000, 90000, 80000, 70000, 60000, 50000, 40000, 30000)
    code, count, failed = band_search(frequencies, TARGET)
    assert code == 7 and count > 1036 and failed


def test_search_refuses_missing_or_garbled_codes():
    frequencies = at_vmid(3, 2, 1, 0, -1, -2, -3, -4)
    del frequencies[4]
    with pytest.raises(ValueError, match="no frequency for code 4"):
        band_search(frequencies, TARGET)
    frequencies[4] = float("nan")
    with pytest.raises(ValueError, match="code 4"):
        band_search(frequencies, TARGET)


def test_targets_are_one_count_apart():
    values = targets()
    assert values[0] == 3.12e9 and values[-1] == 3.28e9
    steps = np.diff(values)[:-1] / np.array(values[:-2])
    assert np.allclose(steps, 1 / 1024)
    assert len(values) == 53


def curve(top, slope=-0.35e9):
    return top + slope * (VCTRL - 0.40)


def test_vctrl_inside_and_beyond_the_curve():
    frequencies = curve(3.4e9)
    assert vctrl_for(VCTRL, frequencies, 3.4e9 - 0.35e9 * 0.6) == pytest.approx(1.0)
    # 35 MHz above the top lies 0.1 V below the range, 35 MHz below the bottom 0.1 V above it
    assert vctrl_for(VCTRL, frequencies, 3.435e9) == pytest.approx(0.30)
    assert vctrl_for(VCTRL, frequencies, frequencies[-1] - 35e6) == pytest.approx(1.40)


def test_vctrl_on_a_turned_curve():
    frequencies = np.array([3.30, 3.25, 3.20, 3.18, 3.19]) * 1e9
    # 3.185 GHz is crossed twice; the crossing nearer VMID is taken
    assert vctrl_for(VCTRL, frequencies, 3.185e9) == pytest.approx(1.165 - 0.315 * 0.25)
    # below a turned end the target lies a whole range beyond it
    assert vctrl_for(VCTRL, frequencies, 3.17e9) == pytest.approx(2.20)


def test_vctrl_from_takes_the_crossing_nearest_its_start():
    frequencies = np.array([3.30, 3.25, 3.20, 3.18, 3.19]) * 1e9
    assert vctrl_from(VCTRL, frequencies, 3.185e9, 1.25) == pytest.approx(1.165 + 0.135 * 0.5)
    assert vctrl_from(VCTRL, frequencies, 3.185e9, 0.85) == vctrl_for(VCTRL, frequencies, 3.185e9)


def test_vctrl_refuses_garbled_curves():
    with pytest.raises(ValueError, match="NaN"):
        vctrl_for(VCTRL, np.array([3.3, np.nan, 3.2, 3.1, 3.0]) * 1e9, 3.2e9)
    with pytest.raises(ValueError, match="increase"):
        vctrl_for(VCTRL[::-1], curve(3.4e9), 3.2e9)
    with pytest.raises(ValueError, match="frequencies"):
        vctrl_for(VCTRL, curve(3.4e9)[:4], 3.2e9)


def test_spare_share():
    assert spare_share(0.535) == pytest.approx(0.15)
    assert spare_share(1.165) == pytest.approx(0.15)
    assert spare_share(0.85) == pytest.approx(0.5)
    assert spare_share(1.39) == pytest.approx(-0.1)


def tables(shift_cold, shift_hot):
    # codes 45 MHz apart, 315 MHz over the range; code 4 passes 3.2 GHz at VMID
    tops = 3.2e9 + 0.35e9 * 0.45 + 45e6 * (4 - np.arange(8))
    base = np.array([curve(top) for top in tops])
    return {-40: base + shift_cold, 125: base + shift_hot}


def test_spare_worst_case_in_either_order():
    table = tables(20e6, -20e6)
    vmid = {27: {code: table[-40][code][2] - 20e6 for code in range(8)}}
    worst, results = varactor_spare(VCTRL, table, vmid, (-40, 125))
    assert len(results) == 53
    # near 3.1753 GHz codes 4 and 5 count 1031 and 1017 at 27 C, the tie keeps code 4, and the
    # cold curve, 20 MHz faster, needs 0.85 V + (3.22 - 3.1753) GHz / 0.35 GHz/V
    assert worst.code == 4 and worst.temp == -40 and worst.search_temp == 27
    assert worst.target == pytest.approx(3.1753e9, rel=2e-5)
    assert worst.vctrl == pytest.approx(0.85 + (3.22e9 - worst.target) / 0.35e9)
    assert worst.spare == pytest.approx((1.30 - worst.vctrl) / 0.9)
    swapped = {125: table[125], -40: table[-40]}
    assert varactor_spare(VCTRL, swapped, vmid, (125, -40))[0] == worst


def test_unreachable_target_gives_negative_spare():
    table = tables(0, 0)
    vmid = {27: {code: table[-40][code][2] for code in range(8)}}
    flat = {temp: values.copy() for temp, values in table.items()}
    flat[125][:, 3:] = flat[125][:, 2:3]
    worst, _ = varactor_spare(VCTRL, flat, vmid, (-40, 125))
    assert worst.spare < 0 and worst.temp == 125


def test_spare_needs_every_table():
    with pytest.raises(ValueError, match="no tuning table at 125 C"):
        varactor_spare(VCTRL, {-40: tables(0, 0)[-40]}, {27: {c: 3.2e9 for c in range(8)}}, (-40, 125))


def test_gain_range_takes_magnitudes_in_the_window():
    table = tables(0, 0)
    steep = {temp: values.copy() for temp, values in table.items()}
    steep[125][3, 3] -= 63e6
    steep[-40][4, 3] += 63e6
    low, high = gain_range(VCTRL, steep, [3, 4])
    assert low == pytest.approx(0.15e9)
    assert high == pytest.approx(0.55e9)
    assert gain_range(VCTRL, {125: steep[125], -40: steep[-40]}, [4, 3]) == (low, high)


def test_gain_range_refuses_garbled_tables():
    table = tables(0, 0)
    broken = table[125].copy()
    broken[5, 2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        gain_range(VCTRL, {-40: table[-40], 125: broken}, [4, 5])
    with pytest.raises(ValueError, match="shape"):
        gain_range(VCTRL, {-40: table[-40][:7]}, [4])
    with pytest.raises(ValueError, match="outside"):
        gain_range(VCTRL, table, [8])
    with pytest.raises(ValueError, match="no code"):
        gain_range(VCTRL, table, [])
    with pytest.raises(ValueError, match="fewer than 2"):
        gain_range(VCTRL, table, [4], span=(0.60, 0.80))


def level_tables(level):
    """The tables of tables(0, 0) read with the hold level in place of VMID, and the search at that level."""
    points = level_points(VCTRL, level)
    tops = 3.2e9 + 0.35e9 * 0.45 + 45e6 * (4 - np.arange(8))
    table = np.array([curve(top) + 0.35e9 * (VCTRL - np.array(points)) for top in tops])
    searched = {27: {code: table[code][2] for code in range(8)}}
    return {-40: points, 125: points}, {-40: table, 125: table.copy()}, searched


def test_search_at_a_hold_level_below_vmid():
    # at 0.80 V every code runs 17.5 MHz faster than at 0.85 V
    points, table, searched = level_tables(0.80)
    assert table[-40][4][2] == pytest.approx(3.2175e9)
    worst, results = spare_from_levels(points, table, searched, {27: 0.80}, (-40, 125))
    # near 3.1815 GHz code 4 counts 1035 and code 5 counts 1021 at 0.80 V, so code 5 is kept, where the
    # search at 0.85 V keeps code 4 with 1029 counts
    assert results[20][1] == pytest.approx(3.1815e9, rel=2e-5)
    assert results[20][2:] == (5, 1021, False)
    at_vmid = {27: {code: tables(0, 0)[-40][code][2] for code in range(8)}}
    assert varactor_spare(VCTRL, tables(0, 0), at_vmid, (-40, 125))[1][20][2:4] == (4, 1029)
    # near 3.1475 GHz code 5 counts 1032 and code 6 counts 1017, so code 6 is kept, and it needs
    # 0.80 V less (3.1475 - 3.1275) GHz / 0.35 GHz/V
    assert worst.code == 6 and worst.search_temp == 27
    assert worst.target == pytest.approx(3.1475e9, rel=2e-5)
    assert worst.vctrl == pytest.approx(0.80 - (worst.target - 3.1275e9) / 0.35e9)
    assert worst.spare == pytest.approx((worst.vctrl - 0.40) / 0.9)


def test_hot_table_sets_the_worst_spare_in_either_order():
    points, table, searched = level_tables(0.80)
    table[125] -= 20e6
    for extremes in ((-40, 125), (125, -40)):
        worst, _ = spare_from_levels(points, table, searched, {27: 0.80}, extremes)
        assert worst.temp == 125
        assert worst.spare == pytest.approx(min(worst.vctrl - 0.40, 1.30 - worst.vctrl) / 0.9)


@pytest.mark.parametrize("level, message", [
    (None, "not a number"),
    ("0.8x", "not a number"),
    (float("nan"), "outside the lock window"),
    (0.50, "outside the lock window"),
    (1.20, "outside the lock window"),
])
def test_garbled_hold_level_fails(level, message):
    with pytest.raises(ValueError, match=message):
        level_points(VCTRL, level)
    points, table, searched = level_tables(0.80)
    with pytest.raises(ValueError, match=message):
        spare_from_levels(points, table, searched, {27: level}, (-40, 125))


def test_missing_hold_level_fails():
    points, table, searched = level_tables(0.80)
    with pytest.raises(ValueError, match="no hold level at 27 C"):
        spare_from_levels(points, table, searched, {-40: 0.80}, (-40, 125))
    with pytest.raises(ValueError, match="no control voltages for the table at 125 C"):
        spare_from_levels({-40: points[-40]}, table, searched, {27: 0.80}, (-40, 125))
    with pytest.raises(ValueError, match="VMID"):
        level_points((0.40, 0.535, 1.165, 1.30), 0.80)


# band steps

from bands import code_steps


def test_steps_are_shares_of_the_slower_code():
    frequencies = {code: 3.3e9 / 1.02 ** code for code in range(8)}
    frequencies[1] = 3.3e9 / 1.025
    frequencies[2] = frequencies[1] / 1.018
    steps = code_steps({-40: frequencies})[-40]
    assert steps[0] == pytest.approx(0.025)
    assert steps[1] == pytest.approx(0.018)
    assert steps[2] == pytest.approx(1.02 ** 2 / (1.025 * 1.018) * 1.02 - 1)
    assert steps[6] == pytest.approx(0.02)


def test_steps_keep_each_temperature_apart():
    slow = {code: 3.2e9 / 1.019 ** code for code in range(8)}
    fast = {code: 3.4e9 / 1.024 ** code for code in range(8)}
    for order in ({-40: fast, 125: slow}, {125: slow, -40: fast}):
        steps = code_steps(order)
        assert steps[-40] == pytest.approx([0.024] * 7)
        assert steps[125] == pytest.approx([0.019] * 7)


def test_steps_refuse_missing_garbled_or_rising_codes():
    frequencies = {code: 3.3e9 / 1.02 ** code for code in range(8)}
    with pytest.raises(ValueError, match="no search temperature"):
        code_steps({})
    missing = dict(frequencies)
    del missing[5]
    with pytest.raises(ValueError, match="no frequency for code 5"):
        code_steps({27: missing})
    garbled = dict(frequencies)
    garbled[2] = float("nan")
    with pytest.raises(ValueError, match="NaN"):
        code_steps({27: garbled})
    rising = dict(frequencies)
    rising[4] = rising[3] * 1.001
    with pytest.raises(ValueError, match="code 4 is not slower than code 3"):
        code_steps({27: rising})
