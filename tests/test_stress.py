import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from spice_run import run_ngspice
from stress import Monitor, Netlist, StressError

CASES = Path(__file__).parent / "cases"
TOP = "xa vdd 0 in out pair\n"


def netlist(*extra):
    return Netlist.read([CASES / "stress_cells.spice", TOP, *extra])


def by_path(devices):
    return {device.path: device for device in devices}


def test_hierarchy_is_flattened_as_ngspice_names_nodes():
    devices = by_path(netlist().devices(["xa"]))
    assert sorted(devices) == ["xa.x1.xn", "xa.x1.xp", "xa.x2.xn", "xa.x2.xp", "xa.xhv", "xa.xi.xsw"]
    assert devices["xa.x1.xn"].nodes == {"d": "xa.mid", "g": "in", "s": "0", "b": "0"}
    assert devices["xa.x1.xp"].nodes == {"d": "xa.mid", "g": "in", "s": "vdd", "b": "vdd"}
    assert devices["xa.x1.xp"].model == "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["xa.x2.xn"].nodes == {"d": "out", "g": "xa.mid", "s": "0", "b": "0"}
    assert devices["xa.xi.xsw"].nodes == {"d": "xa.mid", "g": "out", "s": "xa.mid", "b": "0"}
    assert devices["xa.xhv"].thick and not devices["xa.x1.xn"].thick


def test_dotted_path_selects_one_branch():
    devices = by_path(netlist().devices(["xa.x2"]))
    assert sorted(devices) == ["xa.x2.xn", "xa.x2.xp"]
    assert devices["xa.x2.xp"].nodes == {"d": "out", "g": "xa.mid", "s": "vdd", "b": "vdd"}


def test_pairs_skip_shorted_terminals_and_merge_shared_nodes():
    monitor = Monitor(netlist().devices(["xa"]))
    # the switch has drain and source on one node, so it adds only its gate and bulk pairs
    assert ("0", "xa.mid") in monitor.keys
    assert ("xa.mid", "xa.mid") not in monitor.keys
    users = [device.path for device, _ in monitor.pairs[("in", "xa.mid")]]
    assert users == ["xa.x1.xn", "xa.x1.xp"]
    assert "v(0)" not in " ".join(monitor.save_lines())


@pytest.mark.parametrize("sources, instances, message", [
    ([CASES / "stress_cells.spice", TOP], ["xb"], "no instance xb"),
    ([CASES / "stress_cells.spice", TOP], ["xa.x9"], "no instance x9 in xa"),
    ([CASES / "stress_unknown.spice", "xc a b clamp\n"], ["xc"], "no stress rating .*diode_pw2nd_05v5"),
    ([CASES / "stress_cells.spice", "xa vdd 0 in pair\n"], ["xa"], "3 nodes for the 4 ports of pair"),
    ([CASES / "stress_cells.spice", "xa vdd 0 in out missing\n"], ["xa"], "missing is not in the netlist"),
    ([CASES / "stress_open.spice"], ["xa"], "stage has no .ends"),
    ([CASES / "nokit_cells.spice"], ["xa"], "does not exist"),
])
def test_bad_netlists_raise(sources, instances, message):
    with pytest.raises(StressError, match=message):
        Netlist.read(sources).devices(instances)


def output_of(monitor, values):
    return "\n".join(f"stress_{index} = {value:.6e}" for index, value in enumerate(values)) + "\n"


def test_worst_pair_over_runs_in_either_order():
    monitor = Monitor(netlist().devices(["xa.x1", "xa.x2"]))
    count = len(monitor.keys)
    low = [1.0] * count
    high = [1.0] * count
    target = monitor.keys.index(("out", "vdd"))
    high[target] = 1.9
    other = monitor.keys.index(("in", "xa.mid"))
    low[other] = 1.7
    for first, second in (("cold", "hot"), ("hot", "cold")):
        monitor.peaks = {}
        runs = {"cold": low, "hot": high}
        monitor.take(output_of(monitor, runs[first]), first)
        monitor.take(output_of(monitor, runs[second]), [second])
        worst = monitor.worst()
        assert worst.volts == pytest.approx(1.9)
        assert worst.run == "hot"
        assert worst.device.path == "xa.x2.xp"
        assert set(worst.pair) == {"d", "s"}


def test_several_runs_in_one_output():
    monitor = Monitor(netlist().devices(["xa.x1"]))
    count = len(monitor.keys)
    first = [1.0] * count
    second = [1.2] * count
    second[0] = 0.5
    output = output_of(monitor, first) + output_of(monitor, second)
    monitor.take(output, ["code 0", "code 1"])
    assert monitor.peaks[monitor.keys[0]] == (1.0, "code 0")
    assert monitor.peaks[monitor.keys[1]] == (1.2, "code 1")
    with pytest.raises(StressError, match="not printed once for each of 3 runs"):
        monitor.take(output, ["a", "b", "c"])


def test_equal_peaks_keep_the_same_run_in_either_order():
    monitor = Monitor(netlist().devices(["xa.x1", "xa.x2"]))
    values = [1.0] * len(monitor.keys)
    values[monitor.keys.index(("out", "vdd"))] = 1.9
    for order in (("held_cold", "tuning_cold_3"), ("tuning_cold_3", "held_cold")):
        monitor.peaks = {}
        for run in order:
            monitor.take(output_of(monitor, values), run)
        assert monitor.worst().run == "held_cold"
        assert all(run == "held_cold" for _, run in monitor.peaks.values())


def test_runs_taken_on_several_threads_match_one_thread():
    devices = netlist().devices(["xa.x1", "xa.x2"])
    count = len(Monitor(devices).keys)
    # every run has its own peak on each pair, so a lost update would show as a smaller peak or another run
    runs = [(f"run {k:02d}", [1.0 + ((k * 7 + index * 3) % 40) / 100 for index in range(count)]) for k in range(40)]
    alone, shared = Monitor(devices), Monitor(devices)
    for name, values in runs:
        alone.take(output_of(alone, values), name)
    with ThreadPoolExecutor(8) as pool:
        list(pool.map(lambda run: shared.take(output_of(shared, run[1]), run[0]), runs))
    assert shared.peaks == alone.peaks
    assert shared.worst() == alone.worst()


def test_thick_devices_are_judged_by_their_own_rating():
    monitor = Monitor(netlist().devices(["xa"]))
    values = [1.0] * len(monitor.keys)
    # 6 V drain to source is 57% of 10.5 V, 3 V gate to source is 60% of 5 V
    values[monitor.keys.index(("0", "out"))] = 6.0
    values[monitor.keys.index(("0", "in"))] = 3.0
    monitor.take(output_of(monitor, values), "run")
    thick = monitor.worst(thick=True)
    assert thick.device.path == "xa.xhv"
    assert thick.pair == ("g", "s")
    assert thick.share == pytest.approx(0.6)
    # the thin devices on out see 6 V as well, and are judged by volts
    assert monitor.worst().volts == pytest.approx(6.0)


@pytest.mark.parametrize("first, message", [
    (None, "1 of .* not printed once"),
    ("stress_0 = abc", "not a number"),
    ("stress_0 = nan", "is nan"),
])
def test_garbled_output_raises(first, message):
    monitor = Monitor(netlist().devices(["xa"]))
    lines = output_of(monitor, [1.0] * len(monitor.keys)).splitlines()[1:]
    if first:
        lines.insert(0, first)
    with pytest.raises(StressError, match=message):
        monitor.take("\n".join(lines) + "\n", "run")
    with pytest.raises(StressError, match="not printed"):
        monitor.take("", "run")


def cell_monitor(tmp_path, **options):
    shutil.copy(CASES / "stress_devices.spice", tmp_path)
    sources = [tmp_path / "stress_devices.spice", "xu a c ctl cell\n"]
    return Monitor(Netlist.read(sources).devices(["xu"]), **options)


def run_cell(tmp_path, title, drain, saves, commands):
    deck = [
        f"* {title}",
        ".include stress_devices.spice",
        f"v1 a 0 {drain}",
        "v2 c 0 0.2",
        "vctl ctl 0 1.8",
        "xu a c ctl cell",
        *saves,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "tran 5p 3n 0 5p",
        *commands,
        "quit",
        ".endc",
        ".end",
    ]
    (tmp_path / "stress.spice").write_text("\n".join(deck) + "\n")
    run_ngspice("stress.spice", tmp_path, timeout=60)


def test_peaks_from_a_simulation(tmp_path):
    monitor = cell_monitor(tmp_path)
    run_cell(tmp_path, "stress run", "sin(0.5 1 1g)", monitor.save_lines(), monitor.commands("peaks.txt"))
    monitor.take((tmp_path / "peaks.txt").read_text(), "sine")

    # drain swings from -0.5 to 1.5 V under a 1.8 V gate
    worst = monitor.worst()
    assert worst.volts == pytest.approx(2.3, abs=1e-3)
    assert worst.device.path == "xu.xm"
    assert worst.pair == ("d", "g")
    assert monitor.peaks[("a", "c")][0] == pytest.approx(1.3, abs=1e-3)
    assert monitor.peaks[("0", "c")][0] == pytest.approx(0.2, abs=1e-6)
    assert monitor.worst(thick=True) is None


def test_peaks_in_a_window_of_a_simulation(tmp_path):
    late = cell_monitor(tmp_path)
    early = cell_monitor(tmp_path, prefix="early")

    # the drain swings from -0.5 to 1.5 V until 2 ns, then from 0 to 1 V
    run_cell(tmp_path, "windowed stress run", "pwl(0 -0.5 1n 1.5 2n -0.5 2.1n 0 2.6n 1 3n 0.5)", late.save_lines(),
             late.window_commands("late.txt", after=2.1e-9) + early.window_commands("early.txt", before=2.1e-9))
    late.take((tmp_path / "late.txt").read_text(), "late")
    early.take((tmp_path / "early.txt").read_text(), "early")
    # the gate at 1.8 V is then the largest, to the drain at 0 V and to the bulk
    assert late.worst().volts == pytest.approx(1.8, abs=1e-3)
    assert late.peaks[("a", "ctl")][0] == pytest.approx(1.8, abs=2e-3)
    assert early.worst().volts == pytest.approx(2.3, abs=1e-3)
    assert early.worst().pair == ("d", "g")


@pytest.mark.parametrize("after, before, message", [(None, None, "needs a start"), (2e-9, 1e-9, "empty window")])
def test_bad_windows_raise(after, before, message):
    monitor = Monitor(netlist().devices(["xa"]))
    with pytest.raises(StressError, match=message):
        monitor.window_commands("peaks.txt", after=after, before=before)
