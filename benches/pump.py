"""Pump bench: detector, pump and filter, with the oscillator gain measured in the same run."""

import os
from pathlib import Path

import numpy as np

import bands
import measure
import stress
import tuning
from deck import (BenchError, band_sources, control, corner_from_env, oscillator, oscillator_lines, pwl, run_bench,
                  run_folder, write_deck)
from spice_run import parallel, read_wrdata, run_ngspice

N = 32
F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
EDGE = 50e-12
# the mismatch samples' band code
SAMPLE_CODE = 3
# the first guess of the gain, only to place the second tuning point
KVCO_GUESS = -350e6
CONTROL_RANGE = (0.40, 1.30)
CONTROL_STEP = 0.05
LOCK_WINDOW = (0.535, 0.85, 1.165)
LOW_SUPPLY = 1.71
EXTREMES = (-40, 125)
# HOLD must settle within 96 cycles of the fastest reference
HOLD_TIME = 96 / 102.5e6
KICK_CYCLES = 10
ALIGNED_CYCLES = 5
# nominal filter capacitors weight the three nodes, and the measured total sets the scale
CHARGE_WEIGHTS = {"v(xfilter.zero)": 200e-12, "v(vcp)": 5.6e-12, "v(vctrl)": 3.0e-12}
RUN_LIMIT = 600


# measurements

def stored_charge(t, nodes, weights, total, samples):
    """Charge held by the filter at each sample time, scaled so that the weights add up to total."""
    samples = measure.as_increasing(samples, "samples", 2)
    if not total > 0:
        raise ValueError(f"total capacitance must be positive, got {total}")
    if samples[0] < t[0] or samples[-1] > t[-1]:
        raise ValueError("a sample falls outside the waveform")
    charge = np.zeros(samples.size)
    for name, weight in weights.items():
        if name not in nodes:
            raise ValueError(f"no waveform {name}")
        charge += weight * np.interp(samples, t, nodes[name])
    return charge * total / sum(weights.values())


def charge_per_cycle(t, nodes, weights, total, samples):
    """Net charge a cycle into the filter, averaged over whole cycles between the first and last sample."""
    charge = stored_charge(t, nodes, weights, total, samples)
    return (charge[-1] - charge[0]) / (charge.size - 1)


def static_offset(charge, source, sink):
    """FB-to-REF offset (FB late positive) at which the net charge a cycle is zero.

    A late FB widens the detector's up pulse, which drives the pump's sink, so a positive charge is
    cancelled by a positive offset at the sink current, and a negative one by a negative offset at the
    source current.
    """
    if not (source > 0 and sink > 0):
        raise ValueError(f"pump currents must be positive, got source {source} and sink {sink}")
    return charge / sink if charge > 0 else charge / source


def tone_amplitude(t, v, frequency, t_from, cycles, points=1000):
    """Amplitude of the component of v at frequency over whole cycles from t_from, drift removed."""
    t, v = measure.as_waveform(t, v)
    if cycles < 1:
        raise ValueError(f"at least one cycle is needed, got {cycles}")
    t_to = t_from + cycles / frequency
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from:.6g} to {t_to:.6g} s reaches outside the waveform")
    grid = t_from + np.arange(cycles * points) / (points * frequency)
    values = np.interp(grid, t, v)
    # the ends are one phase, so the line through them is the drift alone
    drift = np.interp(t_to, t, v) - values[0]
    values = values - drift * (grid - t_from) / (t_to - t_from)
    return float(2 * np.abs(np.mean(values * np.exp(-2j * np.pi * frequency * grid))))


def spur_dbc(kvco, amplitude, f_ref):
    """Reference sideband of a sinusoidal control ripple, narrowband FM."""
    if not (amplitude > 0 and f_ref > 0 and kvco != 0):
        raise ValueError(f"no spur from gain {kvco}, amplitude {amplitude} and reference {f_ref}")
    return 20 * np.log10(abs(kvco) * amplitude / (2 * f_ref))


def output_skew(t, true, complement, level):
    """Delay of each complementary edge after its true edge (rise against fall and fall against rise)."""
    skews = []
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        first = measure.crossings(t, true, level, edge)
        second = measure.crossings(t, complement, level, other)
        if first.size == 0 or first.size != second.size:
            raise ValueError(f"{first.size} {edge} edges against {second.size} complementary {other} edges")
        skew = second - first
        if np.any(np.abs(skew) > 0.5 * np.min(np.diff(first), initial=np.inf)):
            raise ValueError(f"complementary {other} edges do not pair with the {edge} edges")
        skews.append(skew)
    return np.concatenate(skews)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = measure.as_series(values, "values")
    return float(values[np.argmax(np.abs(values))])


def largest_movement(t, v, t_from, t_to):
    """Largest distance of v from its value at t_from, over t_from to t_to."""
    t, v = measure.as_waveform(t, v)
    if not t_to > t_from:
        raise ValueError(f"empty window {t_from:.6g} to {t_to:.6g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from:.6g} to {t_to:.6g} s reaches outside the waveform")
    inside = (t > t_from) & (t < t_to)
    start = np.interp(t_from, t, v)
    values = np.concatenate(([start], v[inside], [np.interp(t_to, t, v)]))
    return float(np.max(np.abs(values - start)))


def current_figures(source, sink):
    """Range of both currents and the worst difference between them, as a share of their mean."""
    source = measure.as_series(source, "source")
    sink = measure.as_series(sink, "sink")
    if source.size != sink.size:
        raise ValueError(f"{source.size} source currents against {sink.size} sink currents")
    if np.any(source <= 0) or np.any(sink <= 0):
        raise ValueError("a pump current is zero or has the wrong sign")
    both = np.concatenate((source, sink))
    mismatch = (source - sink) / ((source + sink) / 2)
    return {
        "icp_min_ua": float(both.min() * 1e6),
        "icp_max_ua": float(both.max() * 1e6),
        "updn_mismatch_pct": float(np.max(np.abs(mismatch)) * 100),
    }


# operating point

# each point starts from 0.6 pC into one tank node, which needs no operating point of its own beforehand and
# gives about a third of the final swing, so that the swing settles within 8 ns at ss; the point is read
# over two short windows at its end
KICK = "pulse(0 10m 0 10p 10p 50p 1)"
POINT_RUN = 10e-9
POINT_WINDOW = 2e-9
POINT_LIMIT = 300
# 50 steps a cycle up to 3.3 GHz takes 16% fewer time points than a 5 ps step, and every code that the search
# has visited read 3.27 GHz or less; a faster point is run again at its own step
POINT_STEP = tuning.step_for(3.3e9)
# the gain is read across at least this span
GAIN_SPAN = 0.1


class Tuning:
    """Oscillator frequency at (code, VCTRL) points at the corner temperature, each run once when first asked."""

    def __init__(self, corner):
        self.corner = corner
        self.readings = {}

    def __call__(self, code, vctrl):
        if (code, vctrl) not in self.readings:
            self.readings[code, vctrl] = self.run(code, vctrl, f"tuning_{len(self.readings)}")
        return self.readings[code, vctrl]

    def run(self, code, vctrl, name):
        max_step = POINT_STEP
        reading = self.point(code, vctrl, name, max_step)
        finer = finer_step(reading.means, max_step)
        if finer is not None:
            max_step = finer
            reading = self.point(code, vctrl, name, max_step)
        tuning.check_steps(reading, max_step, f"code {code} at {vctrl:.3f} V")
        return reading.frequency

    def point(self, code, vctrl, name, max_step):
        corner = self.corner
        body = oscillator_lines(corner, corner.vdd) + band_sources(code, corner.vdd)
        body += [f"vforce vctrl 0 {vctrl}", f"ikick 0 i_p {KICK}", ".save " + " ".join(tuning.TANK)]
        body += control(f"tran 2p {POINT_RUN:.6e} 0 {max_step:.6g}", f"wrdata {name}.txt " + " ".join(tuning.TANK))
        path = write_deck(corner.workdir / f"{name}.sp", f"pump bench, oscillator at code {code} and {vctrl:.3f} V",
                          corner, body, top=False)
        run_ngspice(path, corner.workdir, timeout=POINT_LIMIT)
        data = read_wrdata(corner.workdir / f"{name}.txt", tuning.TANK)
        return tuning.read_point(data, POINT_RUN, (code, vctrl), windows=2, width=POINT_WINDOW)


def finer_step(means, max_step):
    """Step that gives the fastest window its 50 steps a cycle, or None when max_step already does."""
    fastest = measure.as_series(means, "window frequencies").max()
    if not (max_step > 0 and fastest > 0):
        raise ValueError(f"no step check for a {max_step!r} s step at {fastest!r} Hz")
    if fastest * max_step * tuning.STEPS_PER_CYCLE <= 1:
        return None
    return tuning.step_for(fastest)


class AtVmid:
    """The codes' frequencies at VMID as the band search asks for them, so that it runs only the codes it visits."""

    def __init__(self, frequency):
        self.frequency = frequency

    def __contains__(self, code):
        return 0 <= code < bands.BAND_CODES

    def __getitem__(self, code):
        return self.frequency(code, bands.VMID)


def gain_level(frequency_at_vmid, target, guess=KVCO_GUESS, span=GAIN_SPAN, limits=bands.VCTRL_RANGE):
    """Second VCTRL for the gain, twice as far from VMID as the expected operating VCTRL and at least span away."""
    if not (np.isfinite(frequency_at_vmid) and frequency_at_vmid > 0):
        raise ValueError(f"frequency at VMID is {frequency_at_vmid!r}")
    offset = 2 * (target - frequency_at_vmid) / guess
    offset = (np.sign(offset) or 1.0) * max(abs(offset), span)
    return float(np.clip(round(bands.VMID + offset, 3), *limits))


def operating_point(corner, frequency=None):
    """Code kept by the band search at VMID, the VCTRL that gives the target on it, and the gain there."""
    frequency = frequency or Tuning(corner)
    readings = {}

    def reading(code, vctrl):
        readings[code, vctrl] = frequency(code, vctrl)
        return readings[code, vctrl]

    code, count, cal_fail = bands.band_search(AtVmid(reading), F_TARGET)
    print("# band search at VMID: " + ", ".join(f"code {key[0]} {value / 1e9:.4f} GHz"
                                                for key, value in sorted(readings.items())))
    if cal_fail:
        raise BenchError(f"the band search keeps code {code} at {count} counts, which sets CAL_FAIL")

    first = reading(code, bands.VMID)
    second = gain_level(first, F_TARGET)
    kvco = (reading(code, second) - first) / (second - bands.VMID)
    if not kvco < 0:
        raise BenchError(f"code {code}: frequency does not fall from {bands.VMID} to {second} V")
    vctrl = bands.VMID + (F_TARGET - first) / kvco
    low, high = bands.VCTRL_RANGE
    if not low <= vctrl <= high:
        raise BenchError(f"code {code} reaches {F_TARGET / 1e9:.2f} GHz only at {vctrl:.3f} V")
    print(f"# gain from code {code} at {bands.VMID} and {second} V: {first / 1e9:.4f} and "
          f"{readings[code, second] / 1e9:.4f} GHz")
    return code, vctrl, kvco


# circuits

def clock(name, node, vdd, delay, inverted=False):
    """A 50% clock through 100 ohm with 50 ps edges, its first edge starting after delay (seconds or an expression)."""
    delay = delay if isinstance(delay, str) else f"{delay:.6e}"
    low, high = (vdd, 0) if inverted else (0, vdd)
    return [f"v{name} {name}source 0 pulse({low} {high} {delay} {EDGE:.6e} {EDGE:.6e} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})",
            f"r{name} {name}source {node} 100"]


def logic(name, node, wave):
    return [f"v{name} {name}source 0 {wave}", f"r{name} {name}source {node} 1k"]


def step(vdd, at, rising):
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"pwl(0 {low} {at:.6e} {low} {at + 100e-12:.6e} {high})"


def blocks(code, vdd, detector=True):
    """Bias, detector, pump and filter, with both cores on VCTRL, or the pump's inputs held idle."""
    if detector:
        inputs = ["xpfd vdd 0 ref fb up upb dn dnb pfd"]
    else:
        inputs = logic("up", "up", "0") + logic("upb", "upb", f"{vdd}") + logic("dn", "dn", "0") + logic("dnb", "dnb", f"{vdd}")
    return [
        "xbias vdd 0 bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
        *[f"rconsumer_{name} {name} 0 12k"
          for name in ("ib_core_i", "ib_core_q", "ib_div1", "ib_div2", "ib_dummy", "ib_dummy2")],
        # ib grounded, so the cores carry no current, load VCTRL with their varactor gates and never start
        *oscillator("0", "0"),
        # KLU lost the operating point of some ff mismatch samples with the cores idle, where the sparse solver
        # found it, so these decks keep the sparse solver
        ".option sparse",
        *band_sources(code, vdd),
        *inputs,
        "* frequency falls as vctrl rises, so up drives the pump's sink and dn its source",
        "xcp vdd 0 ib_cp dn dnb up upb cp_en hold vmid vcp cp",
        "xfilter 0 vcp vctrl loop_filter",
        f"vsupply vdd 0 {vdd}",
        *logic("biasen", "bias_en", f"{vdd}"),
    ]


# REF and FB drivers

# REF comes through a clock buffer of two kit inverters, as a clock tree would deliver it to the macro
REF_CELLS = ("sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_4")
KIT_CELLS = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
# FB comes through a copy of the divider's last stage: the third flip-flop's output devices, with b3 and q2 on
# one input, the output buffer with its wire estimates, and the divider's local supply
DIVIDER = "tspc_div8"
DIVIDER_OUTPUT = ("xrdrop", "xrbleed", "xcdecap", "xp4c", "xn4c", "xn5c", "xp6", "xn6", "xp7", "xn7", "cwq3", "cwqb",
                  "cwout")
DIVIDER_INPUTS = {"b3": "in", "q2": "in"}
# wire to the pin on REF, and the control logic's load on the FB port as in the loop bench
PIN_LOADS = ("cwireref ref 0 5f", "cloadfb fb 0 5f")


def subcircuit(lines, name, where):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise BenchError(f"{where} has no subcircuit {name}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise BenchError(f"{where}: subcircuit {name} has no .ends")
    return lines[start:end + 1]


def kit_cells(names, root=None):
    """Subcircuits of the kit's standard cells, read from the kit under PDK_ROOT."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    path = Path(root).joinpath(*KIT_CELLS)
    if not path.is_file():
        raise BenchError(f"no standard-cell netlist at {path}")
    lines = path.read_text().splitlines()
    return [line for name in names for line in subcircuit(lines, name, path.name)]


def feedback_driver(netlist):
    """Subcircuit fb_driver (vdd vss in out): the divider's last stage, copied from the netlist, with an inverting input."""
    lines = stress.logical_lines(Path(netlist).read_text())
    devices = {line.split()[0]: line.split() for line in subcircuit(lines, DIVIDER, Path(netlist).name)[1:-1]}
    missing = [name for name in DIVIDER_OUTPUT if name not in devices]
    if missing:
        raise BenchError(f"{DIVIDER} has no {', '.join(missing)}")
    body = [" ".join(DIVIDER_INPUTS.get(token, token) for token in devices[name]) for name in DIVIDER_OUTPUT]
    return [".subckt fb_driver vdd vss in out", *body, ".ends fb_driver"]


def driver_cells(corner):
    return kit_cells(REF_CELLS) + feedback_driver(corner.netlist)


def drivers(vdd, delay, lags=(0.0, 0.0)):
    """REF and FB through their drivers into the pins, each source earlier by its driver's lag (REF, FB).

    delay is the sources' start in seconds or a parameter expression, as for clock.
    """
    delay = delay if isinstance(delay, str) else f"{delay:.9e}"
    ref_lag, fb_lag = lags
    return [
        *clock("ref", "refin", vdd, f"{{{delay}-({ref_lag:.6e})}}"),
        f"xrefdrive1 refin 0 0 vdd vdd refmid {REF_CELLS[0]}",
        f"xrefdrive2 refmid 0 0 vdd vdd ref {REF_CELLS[1]}",
        *clock("fb", "fbin", vdd, f"{{{delay}-({fb_lag:.6e})}}", inverted=True),
        "xfbdrive vdd 0 fbin fb fb_driver",
        *PIN_LOADS,
    ]


def rising_offset(t, ref, fb, level, t_from, t_to):
    """Mean delay of FB's rising edges after REF's between t_from and t_to (FB late positive)."""
    edges = {}
    for name, wave in (("REF", ref), ("FB", fb)):
        found = measure.crossings(t, wave, level, "rise")
        edges[name] = found[(found >= t_from) & (found <= t_to)]
        if edges[name].size == 0:
            raise ValueError(f"no rising {name} edge between {t_from:.6g} and {t_to:.6g} s")
    if edges["REF"].size != edges["FB"].size:
        raise ValueError(f"{edges['REF'].size} REF edges against {edges['FB'].size} FB edges")
    offsets = edges["FB"] - edges["REF"]
    if np.any(np.abs(offsets) > 1e-9):
        raise ValueError(f"REF and FB edges lie up to {np.max(np.abs(offsets)) * 1e9:.3g} ns apart")
    return float(np.mean(offsets))


def transition_times(t, v, vdd):
    """Median 20 to 80% rise and fall times."""
    times = []
    for edge, first, second in (("rise", 0.2, 0.8), ("fall", 0.8, 0.2)):
        start = measure.crossings(t, v, first * vdd, edge)
        end = measure.crossings(t, v, second * vdd, edge)
        if start.size == 0 or end.size == 0:
            raise ValueError(f"no {edge} through 20 and 80% of {vdd} V")
        after = np.searchsorted(end, start)
        paired = after < end.size
        if not np.any(paired):
            raise ValueError(f"no {edge} through 20 and 80% of {vdd} V")
        times.append(float(np.median(end[after[paired]] - start[paired])))
    return tuple(times)


def driver_lags(corner):
    """Delay of each driver from its source's mid-swing to its pin's, and the REF driver's output resistance at
    mid-supply, pulling up and down.

    The run holds the aligned run's devices in the same order, so that a mismatch sample draws the same values
    for them, and the band code, an ideal source, does not change the draw.
    """
    vdd = corner.vdd
    # two spare output inverters held at mid-supply, placed last, give the pulling resistance
    body = held_circuit(corner, SAMPLE_CODE, (0.0, 0.0))
    body += [f"xpullup 0 0 0 vdd vdd pullup {REF_CELLS[1]}", f"vpullup pullup 0 {vdd / 2}",
             f"xpulldown vdd 0 0 vdd vdd pulldown {REF_CELLS[1]}", f"vpulldown pulldown 0 {vdd / 2}"]
    label, parameters, _, _ = aligned_run("lags", vdd, bands.VMID)
    vectors = ["v(ref)", "v(fb)", "i(vpullup)", "i(vpulldown)"]
    data = session(corner, "lags", body, [(label, parameters, FIRST_EDGE + 1.5 * T_REF, "20p")], vectors)[label]
    t = data["time"]

    # the second edge, once the drivers have left their operating point
    source = FIRST_EDGE + T_REF
    lags = []
    for name in ("v(ref)", "v(fb)"):
        edges = measure.crossings(t, data[name], vdd / 2, "rise")
        edges = edges[edges > source - T_REF / 2]
        if edges.size != 1:
            raise BenchError(f"{edges.size} rising edges of {name} in the second cycle of the lag run")
        lags.append(float(edges[0] - source))
    resistance = [vdd / 2 / abs(data[name][-1]) for name in ("i(vpullup)", "i(vpulldown)")]
    edges = {name: transition_times(t, data[f"v({name})"], vdd) for name in ("ref", "fb")}
    print(f"# REF from {REF_CELLS[0]} and {REF_CELLS[1]} ({resistance[0]:.0f} ohm up, {resistance[1]:.0f} ohm down "
          f"at mid-supply), FB from a copy of the divider's last stage; 20 to 80% rise and fall at the pins: "
          + ", ".join(f"{name.upper()} {rise * 1e12:.1f} and {fall * 1e12:.1f} ps" for name, (rise, fall) in edges.items())
          + f"; lags {lags[0] * 1e12:.1f} and {lags[1] * 1e12:.1f} ps")
    return tuple(lags)


def stress_monitor(corner, body, instances):
    """Peak voltage across every transistor under the instances of a deck's body."""
    netlist = stress.Netlist.read([corner.netlist, "\n".join(body)])
    return stress.Monitor(netlist.devices(instances))


def watch(monitor, name, vectors):
    """Deck lines and control lines that keep the vectors and write the run's peaks, if monitored."""
    if monitor is None:
        return [], []
    return monitor.save_lines() + [".save " + " ".join(vectors)], monitor.commands(f"{name}.stress")


def take(monitor, corner, name):
    if monitor is None:
        return
    path = corner.workdir / f"{name}.stress"
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    monitor.take(path.read_text(), name)


def simulate(corner, name, body, vectors):
    path = write_deck(corner.workdir / f"{name}.sp", f"pump bench, {name}", corner, body, top=False)
    output = run_ngspice(path, corner.workdir, timeout=RUN_LIMIT)
    return read_wrdata(corner.workdir / f"{name}.txt", vectors), output


# the default reltol leaves about 5 fC a cycle from the integration alone, against a net charge under 1 fC
RELTOL = ".option reltol=1e-4"


def transient(corner, name, body, stop, max_step, vectors, monitor=None):
    saves, peaks = watch(monitor, name, vectors)
    body = body + [RELTOL] + saves
    body += control(f"tran 2p {stop:.6e} 0 {max_step}", f"wrdata {name}.txt " + " ".join(vectors), *peaks)
    data, _ = simulate(corner, name, body, vectors)
    take(monitor, corner, name)
    return data


def session(corner, name, body, runs, vectors, monitor=None):
    """Transients of one circuit in one ngspice run, as runs of (label, parameters, stop, max_step).

    Every run sets the same parameters and rebuilds the circuit before its transient, so that each starts
    from its own operating point. The waveforms come back by label.
    """
    if not runs:
        raise BenchError(f"{name}: no runs")
    names = list(runs[0][1])
    commands = []
    for label, parameters, stop, max_step in runs:
        if sorted(parameters) != sorted(names):
            raise BenchError(f"{name}: run {label} sets {sorted(parameters)}, not {sorted(names)}")
        commands += [f"alterparam {key}={value:.9g}" for key, value in parameters.items()]
        commands += ["reset", f"tran 2p {stop:.6e} 0 {max_step}", f"wrdata {label}.txt " + " ".join(vectors)]
        commands += watch(monitor, label, vectors)[1]
    saves, _ = watch(monitor, name, vectors)
    defaults = ".param " + " ".join(f"{key}={value:.9g}" for key, value in runs[0][1].items())
    path = write_deck(corner.workdir / f"{name}.sp", f"pump bench, {name}", corner,
                      [defaults, *body, RELTOL, *saves, *control(*commands)], top=False)
    run_ngspice(path, corner.workdir, timeout=RUN_LIMIT * len(runs))
    waves = {}
    for label, _, _, _ in runs:
        waves[label] = read_wrdata(corner.workdir / f"{label}.txt", vectors)
        take(monitor, corner, label)
    return waves


# pump current, mismatch and dump node
# a DC sweep of the pinned output falls back to gmin stepping at most points, so the output is ramped
# slowly up and down instead, and each figure is the mean of the two ramps to cancel the buffer's lag
RAMP_RATE = 1e5
RAMP_SETTLE = 200e-9


def output_ramp():
    low, high = CONTROL_RANGE
    span = (high - low) / RAMP_RATE
    points = [(0, low), (RAMP_SETTLE, low), (RAMP_SETTLE + span, high), (2 * RAMP_SETTLE + span, high),
              (2 * RAMP_SETTLE + 2 * span, low)]
    return pwl(points), 2 * RAMP_SETTLE + 2 * span


def ramp_times(levels):
    """Times at which the output ramp passes each level, going up and coming down."""
    low, high = CONTROL_RANGE
    levels = np.asarray(levels, dtype=float)
    if np.any(levels < low - 1e-9) or np.any(levels > high + 1e-9):
        raise BenchError(f"levels {levels} fall outside the control range {low} to {high} V")
    span = (high - low) / RAMP_RATE
    return RAMP_SETTLE + (levels - low) / RAMP_RATE, 2 * RAMP_SETTLE + span + (high - levels) / RAMP_RATE


def dc_lines(vdd, wave):
    return [
        "xbias vdd 0 bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
        *[f"rconsumer_{name} {name} 0 12k"
          for name in ("ib_core_i", "ib_core_q", "ib_div1", "ib_div2", "ib_dummy", "ib_dummy2")],
        "xcp vdd 0 ib_cp up upb dn dnb cp_en hold vmid out cp",
        f"vsupply vdd 0 {vdd}",
        f"vbiasen bias_en 0 {vdd}", f"vcpen cp_en 0 {vdd}", "vhold hold 0 0",
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        f"vout out 0 {wave}",
    ]


def switch_states(vdd):
    """Alter commands for the source alone, both switches on, and neither, at supply vdd.

    The sink is taken as the difference of the first two, because with the sink alone the buffer must
    take the whole source current from the dump node, which then rails.
    """
    commands = {}
    for state, up, dn in (("source", vdd, 0), ("both", vdd, vdd), ("idle", 0, 0)):
        commands[state] = [f"alter vsupply dc={vdd}", f"alter vbiasen dc={vdd}", f"alter vcpen dc={vdd}",
                           f"alter vup dc={up}", f"alter vupb dc={vdd - up}",
                           f"alter vdn dc={dn}", f"alter vdnb dc={vdd - dn}"]
    return commands


# the currents alone need no idle run, which only gives the dump node's error
CURRENT_STATES = ("source", "both")
ALL_STATES = CURRENT_STATES + ("idle",)


def pump_sweeps(corner, cases, watched=False):
    """Pump output current and dump node, output pinned, at the levels of each case.

    A case is (label, supply, temperature, levels, states). The current is positive when the pump drives
    the pinning source. Each state gives the mean of the up and down ramps.
    """
    wave, stop = output_ramp()
    body = dc_lines(corner.vdd, wave)
    monitor = stress_monitor(corner, body, ["xcp"]) if watched else None
    vectors = ["i(vout)", "v(xcp.dump)"]
    commands = []
    files = []
    for label, supply, temperature, levels, states in cases:
        alters_by_state = switch_states(supply)
        for state in states:
            if state not in alters_by_state:
                raise BenchError(f"no switch state {state!r}")
            alters = alters_by_state[state]
            name = f"ramp_{label}_{state}"
            saves, peaks = watch(monitor, name, vectors)
            commands += [f"option temp={temperature:g}", *alters, f"tran 10n {stop:.6e} 0 100n",
                         f"wrdata {name}.txt " + " ".join(vectors), *peaks]
            files.append((label, state, name, levels))
    path = write_deck(corner.workdir / "ramp.sp", "pump bench, pump current", corner,
                      body + saves + control(*commands), top=False)
    run_ngspice(path, corner.workdir, timeout=RUN_LIMIT)

    results = {}
    for label, state, name, levels in files:
        data = read_wrdata(corner.workdir / f"{name}.txt", ["i(vout)", "v(xcp.dump)"])
        up, down = ramp_times(levels)
        figures = {"vctrl": np.asarray(levels, dtype=float)}
        for key, vector in (("current", "i(vout)"), ("dump", "v(xcp.dump)")):
            values = data[vector]
            figures[key] = (np.interp(up, data["time"], values) + np.interp(down, data["time"], values)) / 2
        results[label, state] = figures
        take(monitor, corner, name)
    return results, monitor


# filter capacitance

def filter_capacitance(corner, code, levels, frequency=1e3):
    """Capacitance at the pump node at each VCTRL level, from its admittance at a low frequency."""
    vdd = corner.vdd
    # the detector's latches have no preferred state at DC, so the pump's inputs are held idle here
    body = blocks(code, vdd, detector=False)
    body += logic("cpen", "cp_en", f"{vdd}") + logic("hold", "hold", "0")
    # 10 Mohm only sets the DC level against the pump's leakage
    body += [f"vlevel level 0 {levels[0]}", "rlevel level vcp 10meg", "iprobe 0 vcp dc 0 ac 1"]
    commands = []
    for k, level in enumerate(levels):
        commands += [f"alter vlevel dc={level}", f"ac lin 1 {frequency:g} {frequency:g}",
                     f"wrdata capacitance_{k}.txt v(vcp)"]
    path = write_deck(corner.workdir / "capacitance.sp", "pump bench, filter capacitance", corner,
                      body + control(*commands), top=False)
    run_ngspice(path, corner.workdir, timeout=RUN_LIMIT)
    capacitance = []
    for k in range(len(levels)):
        impedance = read_wrdata(corner.workdir / f"capacitance_{k}.txt", ["v(vcp)"])["v(vcp)"][0]
        value = (1 / impedance).imag / (2 * np.pi * frequency)
        if not 100e-12 < value < 1e-9:
            raise BenchError(f"capacitance at the pump node reads {value:.4g} F at {levels[k]} V")
        capacitance.append(value)
    return capacitance


# transient runs

CHARGE_VECTORS = list(CHARGE_WEIGHTS)
DETECTOR_VECTORS = ["v(up)", "v(upb)", "v(dn)", "v(dnb)"]
HOLD_VECTORS = ["v(vctrl)", "v(vmid)"]
HELD_VECTORS = CHARGE_VECTORS + DETECTOR_VECTORS + ["v(vmid)"]
ALIGNED_VECTORS = HELD_VECTORS + ["v(ref)", "v(fb)"]
# REF and FB rise through mid-supply together here
FIRST_EDGE = 2e-9
# the detector's flip-flops have no preferred state at DC, so a and e are set low, the state that REF and FB
# leave them in after a reset, because an operating point with up or dn asserted put one current on the
# filter and railed the dump node, which took about 100 ns to recover
DETECTOR_RESET = "v(xpfd.a)=0 v(xpfd.e)=0"


def held_circuit(corner, code, lags):
    """The blocks and drivers with the clock delay, CP_EN, HOLD and the filter's starting level set by parameters."""
    vdd = corner.vdd
    body = blocks(code, vdd) + driver_cells(corner) + drivers(vdd, "clock_delay", lags)
    body += logic("cpen", "cp_en", "{enable_level}") + logic("hold", "hold", "{hold_level}")
    body.append(f".ic v(vctrl)={{start_level}} v(vcp)={{start_level}} v(xfilter.zero)={{start_level}} {DETECTOR_RESET}")
    return body


def aligned_run(label, vdd, vctrl):
    """REF and FB aligned into the enabled pump, the filter starting at VCTRL."""
    parameters = {"clock_delay": FIRST_EDGE - EDGE / 2, "enable_level": vdd, "hold_level": 0, "start_level": vctrl}
    return label, parameters, ALIGNED_CYCLES * T_REF + 1e-9, "100p"


def hold_run(label, vdd, start):
    """HOLD from VCTRL at start, over 96 cycles of the fastest reference."""
    # REF and FB stay low until after the run, because en keeps both switch pairs on the dump node during HOLD
    parameters = {"clock_delay": 2 * HOLD_TIME, "enable_level": 0, "hold_level": vdd, "start_level": start}
    return label, parameters, HOLD_TIME, "5n"


def hold_label(start):
    return f"hold_{start:g}".replace(".", "p")


def aligned_samples():
    # two ns ahead of each REF edge, where the pulses have long died away
    return FIRST_EDGE - 2e-9 + T_REF * np.arange(1, ALIGNED_CYCLES + 1)


def hold_error(data):
    """VCTRL less VMID at the end of a HOLD run."""
    for name in HOLD_VECTORS:
        if name not in data:
            raise ValueError(f"no waveform {name}")
    t, vctrl = measure.as_waveform(data["time"], data["v(vctrl)"])
    _, vmid = measure.as_waveform(t, data["v(vmid)"])
    if t[-1] < HOLD_TIME * (1 - 1e-9):
        raise ValueError(f"the HOLD run ends at {t[-1]:.4g} s, before {HOLD_TIME:.4g} s")
    return float(np.interp(HOLD_TIME, t, vctrl) - np.interp(HOLD_TIME, t, vmid))


def handover_run(corner, code, lags, monitor=None):
    """HOLD falls and CP_EN rises together one cycle after REF and FB start aligned, as at the end of a band search."""
    vdd = corner.vdd
    enable = FIRST_EDGE + T_REF + 1e-9
    body = blocks(code, vdd) + driver_cells(corner) + drivers(vdd, FIRST_EDGE - EDGE / 2, lags)
    body += logic("cpen", "cp_en", step(vdd, enable, rising=True))
    body += logic("hold", "hold", step(vdd, enable, rising=False))
    body.append(f".ic {DETECTOR_RESET}")
    stop = enable + KICK_CYCLES * T_REF
    # the kick is read in millivolts, where a 300 ps step limit reads the same as 100 ps to 0.1 uV
    data = transient(corner, "handover", body, stop, "300p", HOLD_VECTORS, monitor)
    return largest_movement(data["time"], data["v(vctrl)"], enable, stop)


# figures

def static_error(data, capacitance, source, sink, vdd):
    """Offset at which the net charge a cycle is zero, from a run with REF and FB aligned.

    The drivers leave the pins a few picoseconds apart, so their measured offset is added.
    """
    samples = aligned_samples()
    charge = charge_per_cycle(data["time"], data, CHARGE_WEIGHTS, capacitance, samples)
    pins = rising_offset(data["time"], data["v(ref)"], data["v(fb)"], vdd / 2, samples[0], samples[-1])
    return static_offset(charge, source, sink) + pins, pins


def pulse_widths(t, up, dn, level, starts, window):
    """Mean high times of the detector's up and dn outputs over the windows that begin at starts."""
    widths = [measure.high_time(t, wave, level, starts, window) for wave in (up, dn)]
    if any(np.any(width <= 0) for width in widths):
        raise ValueError("a window holds no up or dn pulse")
    return tuple(float(np.mean(width)) for width in widths)


def balance_gap(charge, source, sink, up_width, dn_width):
    """FB offset from the detector's balance to the charge balance, and the share of it that the currents give.

    The detector's balance is the offset at which its up and dn pulses are equally wide, and the charge
    balance the offset at which the net charge a cycle is zero, both FB late positive. The currents' share
    is the source against sink current over the pulses' overlap; the rest comes from the switches' timing
    and charge injection.
    """
    if not (up_width > 0 and dn_width > 0):
        raise ValueError(f"pulse widths must be positive, got up {up_width} and dn {dn_width}")
    gap = static_offset(charge, source, sink) + (up_width - dn_width)
    current = (source - sink) / ((source + sink) / 2) * (up_width + dn_width) / 2
    return gap, current


def pump_currents(results, label):
    source = results[label, "source"]["current"]
    sink = source - results[label, "both"]["current"]
    return source, sink


def together(*tasks):
    """Run the tasks on the worker pool, each a function of no arguments, and return their results in order."""
    return parallel(lambda task: task(), tasks)


def sample_run(corner):
    print("# mismatch sample: static_ps alone, the worst over the lock window's ends and centre "
          f"({', '.join(f'{level:g}' for level in LOCK_WINDOW)} V), which bounds it wherever the band search "
          "leaves VCTRL; the cores are on code 3, whose bank hardly changes their load on VCTRL")
    code = SAMPLE_CODE
    vdd = corner.vdd
    (results, _), capacitance, lags = together(
        lambda: pump_sweeps(run_folder(corner, "ramps"), [("corner", vdd, corner.temp, LOCK_WINDOW, CURRENT_STATES)]),
        lambda: filter_capacitance(run_folder(corner, "capacitance"), code, LOCK_WINDOW),
        lambda: driver_lags(run_folder(corner, "lags")))
    source, sink = pump_currents(results, "corner")

    # each level in a deck of its own, so that every deck holds the same devices in the same order
    def aligned(k):
        run = aligned_run(f"aligned_{k}", vdd, LOCK_WINDOW[k])
        folder = run_folder(corner, f"aligned_{k}")
        return session(folder, f"aligned_{k}", held_circuit(corner, code, lags), [run], ALIGNED_VECTORS)[run[0]]

    waves = parallel(aligned, range(len(LOCK_WINDOW)))
    offsets = []
    for k, level in enumerate(LOCK_WINDOW):
        offset, pins = static_error(waves[k], capacitance[k], source[k], sink[k], vdd)
        offsets.append(offset)
        print(f"# static error {offset * 1e12:.2f} ps at {level:g} V, pins {pins * 1e12:.2f} ps apart")
    return {"static_ps": abs(worst(offsets)) * 1e12}


def control_levels():
    low, high = CONTROL_RANGE
    count = int(round((high - low) / CONTROL_STEP)) + 1
    return list(np.round(low + CONTROL_STEP * np.arange(count), 6))


def corner_run(corner):
    vdd = corner.vdd
    levels = control_levels()
    cases = [(f"t{temperature:g}".replace("-", "m"), LOW_SUPPLY, temperature, levels, ALL_STATES)
             for temperature in EXTREMES]

    # the operating point, and meanwhile the runs that do not need it
    def ramps_and_lags():
        return pump_sweeps(run_folder(corner, "ramps"), cases, watched=True), driver_lags(run_folder(corner, "lags"))

    (code, vctrl, kvco), ((results, ramp_monitor), lags) = together(
        lambda: operating_point(run_folder(corner, "tuning")), ramps_and_lags)
    print(f"# operating point: code {code}, VCTRL {vctrl:.4f} V, gain {kvco / 1e6:.1f} MHz/V at {corner.temp:g} C")
    figures = {"code": code, "vctrl_v": vctrl, "kvco_mhz_per_v": kvco / 1e6}

    # current, matching and dump node at the low supply
    sources, sinks, errors = [], [], []
    for label, _, temperature, _, _ in cases:
        source, sink = pump_currents(results, label)
        sources.append(source)
        sinks.append(sink)
        errors.append(results[label, "idle"]["dump"] - results[label, "idle"]["vctrl"])
        print(f"# {temperature:g} C at {LOW_SUPPLY} V: source {source.min() * 1e6:.1f} to {source.max() * 1e6:.1f} uA, "
              f"sink {sink.min() * 1e6:.1f} to {sink.max() * 1e6:.1f} uA, dump error {worst(errors[-1]) * 1e3:.2f} mV")
    figures.update(current_figures(np.concatenate(sources), np.concatenate(sinks)))
    figures["dump_error_mv"] = abs(worst(np.concatenate(errors))) * 1e3

    # the runs at the operating point, each watched by a monitor of its own
    held = held_circuit(corner, code, lags)
    monitors = [stress_monitor(corner, held, ["xpfd", "xcp", "xfilter"]) for _ in range(3)]
    starts = (0.0, vdd)
    holds = [hold_run(hold_label(start), vdd, start) for start in starts]
    aligned, hold_waves, kick, capacitance, (at_corner, _) = together(
        lambda: session(run_folder(corner, "aligned"), "aligned", held, [aligned_run("aligned", vdd, vctrl)],
                        ALIGNED_VECTORS, monitors[0])["aligned"],
        lambda: session(run_folder(corner, "hold"), "hold", held, holds, HELD_VECTORS, monitors[1]),
        lambda: handover_run(run_folder(corner, "handover"), code, lags, monitors[2]),
        lambda: filter_capacitance(run_folder(corner, "capacitance"), code, [vctrl])[0],
        lambda: pump_sweeps(run_folder(corner, "ramp_corner"), [("corner", vdd, corner.temp, [vctrl], CURRENT_STATES)]))

    # static error, ripple and the detector's skew from the aligned run
    source, sink = pump_currents(at_corner, "corner")
    samples = aligned_samples()
    static, pins = static_error(aligned, capacitance, source[0], sink[0], vdd)
    ripple = tone_amplitude(aligned["time"], aligned["v(vctrl)"], F_REF, samples[1], ALIGNED_CYCLES - 2)
    skews = {}
    for true, complement in (("up", "upb"), ("dn", "dnb")):
        values = output_skew(aligned["time"], aligned[f"v({true})"], aligned[f"v({complement})"], vdd / 2)
        skews[true] = worst(values)
    print(f"# static offset {static * 1e12:.2f} ps (FB late positive, pins {pins * 1e12:.2f} ps apart) into "
          f"{capacitance * 1e12:.1f} pF, ripple {ripple * 1e6:.1f} uV at {F_REF / 1e6:g} MHz; complement after true "
          f"output: upb {skews['up'] * 1e12:.1f} ps, dnb {skews['dn'] * 1e12:.1f} ps")

    # where the pump's charge balance lies from the detector's
    charge = charge_per_cycle(aligned["time"], aligned, CHARGE_WEIGHTS, capacitance, samples)
    up_width, dn_width = pulse_widths(aligned["time"], aligned["v(up)"], aligned["v(dn)"], vdd / 2, samples[:-1],
                                      T_REF / 2)
    gap, current = balance_gap(charge, source[0], sink[0], up_width, dn_width)
    print(f"# charge balance {gap * 1e12:.2f} ps from the detector's balance: {current * 1e12:.2f} ps from source "
          f"{source[0] * 1e6:.2f} against sink {sink[0] * 1e6:.2f} uA at {vctrl:.4f} V, {(gap - current) * 1e12:.2f} ps "
          f"from the switches' timing and charge injection; up {up_width * 1e12:.1f} ps and dn "
          f"{dn_width * 1e12:.1f} ps wide with the pins aligned")
    figures.update({
        "static_ps": abs(static) * 1e12,
        "spur_dbc": spur_dbc(kvco, ripple, F_REF),
        "skew_ps": abs(worst(list(skews.values()))) * 1e12,
        "balance_gap_ps": abs(gap) * 1e12,
        "gap_current_ps": current * 1e12,
        "gap_switching_ps": (gap - current) * 1e12,
        "width_difference_ps": (up_width - dn_width) * 1e12,
    })

    # hand-over from HOLD and settling in HOLD
    figures["kick_mv"] = kick * 1e3
    settled = {start: hold_error(hold_waves[label]) for start, (label, _, _, _) in zip(starts, holds)}
    print("# VCTRL less VMID after HOLD: " + ", ".join(f"{error * 1e3:.3f} mV from {start:g} V"
                                                       for start, error in settled.items()))
    figures["hold_error_mv"] = abs(worst(list(settled.values()))) * 1e3

    # device stress over every run but the tuning points
    every = [*monitors, ramp_monitor]
    highest = max((monitor.worst() for monitor in every), key=lambda found: found.volts)
    print(f"# largest device voltage: {highest.describe()}")
    for found in (monitor.worst(thick=True) for monitor in every):
        if found is not None:
            print(f"# thick oxide: {found.describe()}")
    figures["stress_v"] = highest.volts
    return figures


def main():
    corner = corner_from_env()
    return sample_run(corner) if os.environ.get("SIGNOFF_SEED") else corner_run(corner)


if __name__ == "__main__":
    run_bench(main, "pump bench")
