"""Model bench: the blocks measured at three temperatures, the real-number model's parameters, and its scenarios."""

import re
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import bands
import loopgain
import measure
import noise
import tuning
from deck import (BenchError, band_sources, compile_icarus, control, corner_from_env, cpu_seconds, oscillator, pwl,
                  run_bench, run_folder, run_tool, write_deck)
from spice_run import parallel, read_wrdata, run_ngspice, workers

ROOT = Path(__file__).resolve().parent.parent
SCENARIO_FILES = ROOT / "model" / "scenario.f"

N = 32
TEMPS = (-40.0, 27.0, 125.0)
VCTRL_POINTS = (0.40, 0.535, 0.85, 1.165, 1.30)
WINDOW = (0.535, 1.165)
CODES = tuple(range(8))
REFERENCE_RANGE = (97.5e6, 102.5e6)
COLD_REFERENCES = (97.5e6, 100e6, 102.5e6)
RAMP_MS = 1.0

# oscillator fit: one code's curve over the control range, and the bank step from three more points
CURVE_CODE = 3
CODE_POINTS = ((0, 0.85), (7, 0.85))
CHECK_POINTS = ((7, 1.30),)
STEP_CHECKS = ((0, 0.40),)
# each point runs this long from its kick and is settled from three windows at its end
POINT_RUN = 16e-9
POINT_WINDOW = 2e-9
DECK_POINTS = 3
# a 0.1 V kick brings the swing to its level within about 5 ns, where a 10 mV kick took up to 20 ns at ss
# and 125 C, so the frequency's own approach (a time constant of about 5 ns) starts at once
KICK = 0.1
STEP_TEMP = 27.0
# gain at each window point, from a secant to a point 30 mV on the side where the gain is lower at the
# window's ends and higher in its middle
GAIN_POINTS = ((0.535, 0.505), (0.85, 0.88), (1.165, 1.195))
MARGIN_TEMPS = (-40.0, 125.0)
# two counts of a 1024-cycle search window
FIT_TOLERANCE = 2e-3

# filter fit
FIT_BAND = (10e3, 200e6)
FILTER_TOLERANCE = 0.01
FILTER_LEVEL = 0.85
# the varactor gates are taken as a capacitance at the loop's crossover
LOAD_FREQUENCY = 2e6

# detector and divider transients
DETECTOR_EDGES = (2e-9, 5e-9)
DETECTOR_STOP = 6.5e-9
DETECTOR_STEP = 10e-12
# the divider follows a source, so its timing error does not build up from cycle to cycle. At tt a 10 ps
# step moved the delay by under 1 ps against 6 ps.
DIVIDER_STEP = 10e-12
# the second fb edge comes 10 ns after the first, which comes within 10 ns
DIVIDER_STOP = 21e-9
TANK_FREQUENCY = 3.2e9
# about the swing of one tank node
TANK_AMPLITUDE = 0.5
TANK_RESISTANCE = 200

# start from rest: the run stops once the swing reaches the tuning module's share of the settled swing
# that the tuning run read on the same code and vctrl, or gives up at the limit
START_LIMIT = 300e-9
# the scenarios need the start only to well within the 320 ns bias settle, so it runs at about 14 steps a
# cycle. At tt the start times moved by 0.3 to 1.0 ns against the 15 ps step.
START_STEP = 25e-12
# the start at a temperature that no scenario starts from is left out of the run and the file
UNMEASURED = "unmeasured"

# time limits a run, several times the longest seen on a loaded machine
DC_LIMIT = 300
TRANSIENT_LIMIT = 600
COMPILE_LIMIT = 120
SCENARIO_LIMIT = 300


class PartClock:
    """Runs a bench's tasks on the worker pool and keeps each part's worker time."""

    def __init__(self):
        self.seconds = {}
        self.lock = threading.Lock()
        self.start = cpu_seconds()

    def run(self, tasks):
        """Results of named (part, function) pairs by name; a task listed earlier starts earlier, so the longest
        go first."""
        def timed(task):
            part, function = tasks[task]
            begin = time.monotonic()
            try:
                return function()
            finally:
                with self.lock:
                    self.seconds[part] = self.seconds.get(part, 0.0) + time.monotonic() - begin

        names = list(tasks)
        return dict(zip(names, parallel(timed, names)))

    def shares(self):
        """CPU time since the clock started, shared out over the parts by their worker time.

        The workers' tools are reaped by one process, which cannot tell whose CPU time it collects, so
        the total is exact and each part's share is in proportion to the time its tasks held a worker.
        """
        total = cpu_seconds() - self.start
        held = sum(self.seconds.values())
        if not held > 0:
            return {}
        return {part: total * seconds / held for part, seconds in self.seconds.items()}

    def line(self, label):
        return f"# {label} " + ", ".join(f"{part} {cpu:.1f} s" for part, cpu in self.shares().items())


# dc and ac characterisation
# each block goes in its own deck, because ngspice's operating point slows down far more than in proportion
# when the copies share one matrix

def run_deck(corner, name, body, timeout):
    path = write_deck(corner.workdir / f"{name}.sp", f"model bench, {name}", corner, body, top=False)
    return run_ngspice(path, corner.workdir, timeout=timeout)


def logic_level(bit):
    return "vdd" if bit else "0"


def pump_copy(name, up=0, dn=0, cp_en=0, hold=0):
    """A pump with its own bias, switched by fixed levels; its output is named NAME_out."""
    lines = [f"xbias_{name} vdd 0 vdd {name}_a {name}_b {name}_c {name}_d {name}_e {name}_f {name}_ib "
             f"{name}_vtail {name}_vmid {name}_vvar bias"]
    lines += [f"rload_{name}_{k} {name}_{k} 0 12k" for k in "abcdef"]
    levels = [logic_level(up), logic_level(not up), logic_level(dn), logic_level(not dn), logic_level(cp_en),
              logic_level(hold)]
    lines.append(f"xcp_{name} vdd 0 {name}_ib {' '.join(levels)} {name}_vmid {name}_out cp")
    return lines


def pump_currents(corner, temps, points, name="pump"):
    """Sink and source currents into an output pinned at each point."""
    # the detector's up output drives the pump's dn input, which switches the sink
    body = [f"vsupply vdd 0 {corner.vdd}", *pump_copy("sink", dn=1, cp_en=1), *pump_copy("source", up=1, cp_en=1),
            f"vpin pin 0 {points[0]}", "vsense_sink pin sink_out 0", "vsense_source pin source_out 0"]
    commands = []
    for t_index, temp in enumerate(temps):
        commands.append(f"option temp={temp:g}")
        for v_index, vctrl in enumerate(points):
            commands += [f"alter vpin dc={vctrl}", "op",
                         f"wrdata {name}_{t_index}_{v_index}.txt v(pin) i(vsense_sink) i(vsense_source)"]
    run_deck(corner, name, body + control(*commands), DC_LIMIT)

    shape = (len(temps), len(points))
    sink, source = np.zeros(shape), np.zeros(shape)
    for t_index, temp in enumerate(temps):
        for v_index, vctrl in enumerate(points):
            data = read_wrdata(corner.workdir / f"{name}_{t_index}_{v_index}.txt",
                               ["i(vsense_sink)", "i(vsense_source)"])
            sink[t_index, v_index] = float(data["i(vsense_sink)"][0])
            source[t_index, v_index] = -float(data["i(vsense_source)"][0])
            if sink[t_index, v_index] <= 0 or source[t_index, v_index] <= 0:
                raise BenchError(f"pump currents have the wrong sign at {temp:g} C and {vctrl} V: sink "
                                 f"{sink[t_index, v_index]:.3e} A, source {source[t_index, v_index]:.3e} A")
    return sink, source


def hold_buffer(corner, temps, name="hold"):
    """Current the hold buffer drives from the ends of the control range, and its level into the filter."""
    low, high = VCTRL_POINTS[0], VCTRL_POINTS[-1]
    body = [f"vsupply vdd 0 {corner.vdd}",
            *pump_copy("low", hold=1), f"vpin_low low_out 0 {low}",
            *pump_copy("high", hold=1), f"vpin_high high_out 0 {high}",
            *pump_copy("level", hold=1), "xfilter_level 0 level_out level_vctrl loop_filter"]
    commands = []
    for t_index, temp in enumerate(temps):
        commands += [f"option temp={temp:g}", "op",
                     f"wrdata {name}_{t_index}.txt v(level_out) i(vpin_low) i(vpin_high)"]
    run_deck(corner, name, body + control(*commands), DC_LIMIT)

    current, level = np.zeros(len(temps)), np.zeros(len(temps))
    for t_index, temp in enumerate(temps):
        data = read_wrdata(corner.workdir / f"{name}_{t_index}.txt", ["v(level_out)", "i(vpin_low)", "i(vpin_high)"])
        up, down = float(data["i(vpin_low)"][0]), -float(data["i(vpin_high)"][0])
        if up <= 0 or down <= 0:
            raise BenchError(f"hold buffer does not drive towards its level at {temp:g} C: "
                             f"{up:.3e} A at {low} V, {-down:.3e} A at {high} V")
        current[t_index] = min(up, down)
        level[t_index] = float(data["v(level_out)"][0])
    return current, level


def filter_and_load(corner, temps, points, code, name="filter"):
    """The filter's own impedances at each temperature, and the admittance of the cores on vctrl at each point."""
    vdd = corner.vdd
    body = [
        f"vsupply vdd 0 {vdd}",
        "xfilter 0 filter_in filter_ctrl loop_filter",
        "* 1 Gohm only sets the dc level",
        f"vlevel level 0 {FILTER_LEVEL}", "rlevel level filter_in 1g",
        "iinject 0 filter_in dc 0 ac 1",
        "xbias vdd 0 vdd ib_core_i ib_core_q f_c f_d f_e f_f f_g vtail f_vmid vvar bias",
        *[f"rload_f_{k} f_{k} 0 12k" for k in "cdefg"],
        *oscillator(),
        *band_sources(code, vdd),
        f"vdrive vctrl 0 dc {points[0]} ac 1",
    ]
    commands = []
    for t_index, temp in enumerate(temps):
        commands.append(f"option temp={temp:g}")
        for v_index, vctrl in enumerate(points):
            commands += [f"alter vdrive dc={vctrl}", "ac dec 20 10k 1g",
                         f"wrdata {name}_{t_index}_{v_index}.txt v(filter_in) v(filter_ctrl) i(vdrive)"]
    run_deck(corner, name, body + control(*commands), DC_LIMIT)

    filters = []
    load = [[None] * len(points) for _ in temps]
    frequency = None
    for t_index in range(len(temps)):
        for v_index in range(len(points)):
            path = corner.workdir / f"{name}_{t_index}_{v_index}.txt"
            data = read_wrdata(path, ["v(filter_in)", "v(filter_ctrl)", "i(vdrive)"])
            if frequency is None:
                frequency = data["frequency"]
            elif data["frequency"].shape != frequency.shape or np.any(data["frequency"] != frequency):
                raise BenchError(f"{path.name}: frequency points differ between runs")
            # the source's current flows out of vctrl into the cores
            load[t_index][v_index] = -data["i(vdrive)"]
            if v_index == 0:
                filters.append(fit_filter(frequency, data["v(filter_in)"], data["v(filter_ctrl)"]))
    return frequency, filters, load


@dataclass
class BlockTables:
    """Pump, hold and filter figures on a grid of temperatures and control voltages."""
    temps: tuple
    points: tuple
    isink: np.ndarray
    isource: np.ndarray
    hold: np.ndarray
    vmid: np.ndarray
    frequency: np.ndarray
    filters: list
    # admittance of the cores' varactor gates on vctrl, by temperature and control voltage
    load: list

    def load_capacitance(self, t_index, v_index, at=LOAD_FREQUENCY):
        admittance = np.interp(at, self.frequency, self.load[t_index][v_index].imag)
        return float(admittance / (2 * np.pi * at))

    def c3(self, t_index, v_index):
        return self.filters[t_index]["c3"] + self.load_capacitance(t_index, v_index)

    def impedance(self, t_index, v_index, frequency):
        """Transimpedance from the pump node to vctrl with the varactor gates as measured."""
        values = self.filters[t_index]
        load = self.load[t_index][v_index]
        # the gates' capacitance and loss are smooth in frequency, so they are interpolated on a log scale
        scale = np.log(self.frequency)
        capacitance = np.interp(np.log(frequency), scale, load.imag / (2 * np.pi * self.frequency))
        conductance = np.interp(np.log(frequency), scale, load.real)
        admittance = conductance + 2j * np.pi * np.asarray(frequency) * capacitance
        return transimpedance(frequency, values["r1"], values["c1"], values["c2"], values["r3"], values["c3"],
                              admittance)


def block_tasks(corner, temps, points, code):
    """The block decks as named (part, function) pairs, each run in a folder of its own, the longest first."""
    return {
        "divider": ("divider", lambda: divider_delays(run_folder(corner, "divider"), temps)),
        "detector": ("detector", lambda: reset_widths(run_folder(corner, "detector"), temps)),
        "pump": ("pump", lambda: pump_currents(run_folder(corner, "pump"), temps, points)),
        "hold": ("pump", lambda: hold_buffer(run_folder(corner, "hold"), temps)),
        "filter": ("filter", lambda: filter_and_load(run_folder(corner, "filter"), temps, points, code)),
    }


def block_results(temps, points, results):
    """The block tables, reset widths and divider delays from the results of block_tasks."""
    isink, isource = results["pump"]
    hold, vmid = results["hold"]
    frequency, filters, load = results["filter"]
    blocks = BlockTables(tuple(temps), tuple(points), isink, isource, hold, vmid, frequency, filters, load)
    return blocks, results["detector"], results["divider"]


# filter fit

def filter_model(f, r1, c1, c2, r3, c3):
    """Input and transfer impedance of the pump node: R1 and C1 in series, C2, and R3 into C3."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    ctrl_ratio = 1 / (1 + s * r3 * c3)
    admittance = s * c1 / (1 + s * r1 * c1) + s * c2 + s * c3 * ctrl_ratio
    z_in = 1 / admittance
    return z_in, z_in * ctrl_ratio


def transimpedance(f, r1, c1, c2, r3, c3, load):
    """Pump node to vctrl, with a measured admittance on vctrl beside C3."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    pump_node = s * c1 / (1 + s * r1 * c1) + s * c2 + 1 / r3
    ctrl_node = 1 / r3 + s * c3 + np.asarray(load, dtype=complex)
    return (1 / r3) / (pump_node * ctrl_node - 1 / r3 ** 2)


def _capacitors(s, admittance, ratio, r1, c1):
    """C2 and C3 by least squares once R1 and C1 are chosen, since the rest is linear in them."""
    rest = admittance - s * c1 / (1 + s * r1 * c1)
    basis = np.column_stack([s, s * ratio])
    matrix = np.vstack([basis.real, basis.imag])
    target = np.concatenate([rest.real, rest.imag])
    weights = 1 / np.abs(np.concatenate([admittance, admittance]))
    solution, *_ = np.linalg.lstsq(matrix * weights[:, None], target * weights, rcond=None)
    return solution


def fit_filter(f, z_in, z_ctrl, band=FIT_BAND, tolerance=FILTER_TOLERANCE):
    """R1, C1, C2, R3 and C3 from the measured input and transfer impedance of the pump node."""
    f = measure.as_increasing(f, "f", 8)
    z_in, z_ctrl = np.asarray(z_in, dtype=complex), np.asarray(z_ctrl, dtype=complex)
    if z_in.shape != f.shape or z_ctrl.shape != f.shape:
        raise ValueError("impedances and frequencies differ in length")
    if not (np.all(np.isfinite(z_in)) and np.all(np.isfinite(z_ctrl))) or np.any(z_in == 0):
        raise ValueError("impedances must be finite and nonzero")
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 8:
        raise ValueError(f"fewer than 8 points between {band[0]:.3g} and {band[1]:.3g} Hz")
    f, z_in, z_ctrl = f[inside], z_in[inside], z_ctrl[inside]
    s = 2j * np.pi * f
    ratio = z_ctrl / z_in
    admittance = 1 / z_in

    # R3 C3 from the transfer ratio, then R1 and C1 by Gauss-Newton on a log scale
    tau3 = float(np.median(((1 / ratio - 1) / s).real))
    total = float(np.median((admittance / s).real[:3]))
    resistive = admittance.real.max()
    if not (tau3 > 0 and total > 0 and resistive > 0):
        raise ValueError("the impedances do not look like a passive third-order filter")
    start = np.log([1 / resistive, 0.95 * total])

    def residual(x):
        r1, c1 = np.exp(x)
        c2, c3 = _capacitors(s, admittance, ratio, r1, c1)
        model = s * c1 / (1 + s * r1 * c1) + s * c2 + s * c3 * ratio
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    x = start
    damping = 1e-3
    cost = np.sum(residual(x) ** 2)
    for _ in range(100):
        r = residual(x)
        jacobian = np.column_stack([(residual(x + step) - r) / 1e-6 for step in np.eye(2) * 1e-6])
        normal = jacobian.T @ jacobian
        proposal = x - np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ r)
        new_cost = np.sum(residual(proposal) ** 2)
        if new_cost < cost:
            if cost - new_cost < 1e-14 * max(cost, 1e-30):
                x, cost = proposal, new_cost
                break
            x, cost, damping = proposal, new_cost, damping / 3
        else:
            damping *= 10
            if damping > 1e8:
                break
    r1, c1 = (float(value) for value in np.exp(x))
    c2, c3 = (float(value) for value in _capacitors(s, admittance, ratio, r1, c1))
    if c2 <= 0 or c3 <= 0:
        raise ValueError(f"filter fit gave a capacitance that is not positive: c2 {c2:.3e}, c3 {c3:.3e} F")
    r3 = tau3 / c3
    fitted = dict(r1=r1, c1=c1, c2=c2, r3=r3, c3=c3)
    model_in, model_ctrl = filter_model(f, **fitted)
    miss = max(np.max(np.abs(model_in / z_in - 1)), np.max(np.abs(model_ctrl / z_ctrl - 1)))
    if miss > tolerance:
        raise ValueError(f"filter fit misses the measured impedance by {miss * 100:.1f}% "
                         f"(R1 {r1:.4g}, C1 {c1:.4g}, C2 {c2:.4g}, R3 {r3:.4g}, C3 {c3:.4g})")
    fitted["miss"] = float(miss)
    return fitted


# detector and divider

def reference_wave(edges, vdd, stop, ramp=50e-12, high=1.5e-9):
    points = [(0.0, 0.0)]
    for edge in edges:
        start = edge - ramp / 2
        points += [(start, 0.0), (start + ramp, vdd), (start + high, vdd), (start + high + ramp, 0.0)]
    points.append((stop, 0.0))
    return pwl(points)


def detector_body(corner, temps):
    vdd = corner.vdd
    edges = reference_wave(DETECTOR_EDGES, vdd, DETECTOR_STOP)
    body = [
        f"vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd p_a p_b p_c p_d p_e p_f p_ib p_vtail p_vmid p_vvar bias",
        *[f"rload_p_{k} p_{k} 0 12k" for k in "abcdef"],
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 p_ib dn dnb up upb vdd 0 p_vmid pump_out cp",
        "vpin pump_out 0 0.85",
        f"vref refsource 0 {edges}", "rref refsource ref 100",
        f"vfb fbsource 0 {edges}", "rfb fbsource fb 100",
    ]
    commands = []
    for t_index, temp in enumerate(temps):
        commands += [f"option temp={temp:g}", f"tran 1p {DETECTOR_STOP} 0 {DETECTOR_STEP}",
                     f"wrdata detector_{t_index}.txt v(up) v(dn)"]
    return body + control(*commands)


def divider_body(corner, temps):
    vdd = corner.vdd
    body = [
        f"vsupply vdd 0 {vdd}",
        "xbias vdd 0 vdd d_a d_b ib_div1 ib_div2 d_e d_f d_g d_vtail d_vmid d_vvar bias",
        *[f"rload_d_{k} d_{k} 0 12k" for k in "abefg"],
        f"vtank_p tank_source_p 0 sin({vdd} {TANK_AMPLITUDE} {TANK_FREQUENCY:g} 0 0 0)",
        f"vtank_n tank_source_n 0 sin({vdd} {TANK_AMPLITUDE} {TANK_FREQUENCY:g} 0 0 180)",
        f"rtank_p tank_source_p tank_p {TANK_RESISTANCE}", f"rtank_n tank_source_n tank_n {TANK_RESISTANCE}",
        "xdiv1 vdd 0 ib_div1 tank_p tank_n div1_p div1_n cml_div2",
        "xdiv2 vdd 0 ib_div2 div1_p div1_n div2_p div2_n cml_div2_slow",
        "xconvert vdd 0 div2_p div2_n clk8 cml2cmos",
        "xdiv8 vdd 0 clk8 fb tspc_div8",
        "* the detector's fb input as load",
        "xpfd vdd 0 0 fb load_up load_upb load_dn load_dnb pfd",
        "* a divider started balanced stays at its metastable point",
        f".ic v(xdiv1.mp)={vdd} v(xdiv1.mn)={vdd - 0.3} v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.3}",
    ]
    vectors = "v(tank_p) v(tank_n) v(div1_p) v(div1_n) v(div2_p) v(div2_n) v(clk8) v(fb)"
    commands = []
    for t_index, temp in enumerate(temps):
        commands += [f"option temp={temp:g}", f"tran 2p {DIVIDER_STOP} 0 {DIVIDER_STEP}",
                     f"wrdata divider_{t_index}.txt {vectors}"]
    return body + control(*commands)


def reset_width(t, up, dn, level, edges):
    """Mean width of the up and dn pulses that REF and FB give together, from the later edges."""
    widths = []
    for wave, name in ((up, "up"), (dn, "dn")):
        rises = measure.crossings(t, wave, level, "rise")
        falls = measure.crossings(t, wave, level, "fall")
        for edge in edges:
            rise = rises[(rises > edge - 0.5e-9) & (rises < edge + 2e-9)]
            if rise.size != 1:
                raise ValueError(f"{name}: {rise.size} rising edges after the edge at {edge * 1e9:.1f} ns")
            fall = falls[falls > rise[0]]
            if fall.size == 0 or fall[0] - rise[0] > 2e-9:
                raise ValueError(f"{name}: no reset within 2 ns of the edge at {edge * 1e9:.1f} ns")
            widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


def latest_before(edges, moment, name):
    earlier = edges[edges < moment]
    if earlier.size == 0:
        raise ValueError(f"no {name} edge before {moment * 1e9:.3f} ns")
    return earlier[-1]


def divider_delay(t, tank, div1, div2, clk8, fb, vdd, ratio=N):
    """Tank edge to FB edge, traced back stage by stage from the last FB edge.

    Each stage is taken to switch within half a period of its input, or within a whole one for the
    divide-by-8, which acts on rising edges only.
    """
    fb_rises = measure.crossings(t, fb, vdd / 2, "rise")
    fb_falls = measure.crossings(t, fb, vdd / 2, "fall")
    tank_edges = measure.crossings(t, tank, 0.0, "rise")
    if fb_rises.size == 0 or fb_falls.size == 0:
        raise ValueError(f"{fb_rises.size} rising and {fb_falls.size} falling FB edges, at least one of each needed")
    # the count is taken over the last half period, because the divide-by-8 can toggle once from its
    # operating point before its first clock edge; the chain's delay still drifts by tens of ps while
    # its bias settles, and a miscount is a whole cycle
    counted = np.interp([fb_rises[-1], fb_falls[-1]], tank_edges, np.arange(tank_edges.size))
    if abs(abs(counted[1] - counted[0]) - ratio / 2) > 0.5:
        raise ValueError(f"FB half period holds {abs(counted[1] - counted[0]):.2f} tank cycles, not {ratio / 2:g}")

    def both(wave, level):
        return np.sort(np.concatenate([measure.crossings(t, wave, level, "rise"),
                                       measure.crossings(t, wave, level, "fall")]))

    moment = fb_rises[-1]
    moment = latest_before(measure.crossings(t, clk8, vdd / 2, "rise"), moment, "clk8")
    moment = latest_before(both(div2, 0.0), moment, "second divide-by-2")
    moment = latest_before(both(div1, 0.0), moment, "first divide-by-2")
    moment = latest_before(both(tank, 0.0), moment, "tank")
    return float(fb_rises[-1] - moment)


def reset_widths(corner, temps):
    vdd = corner.vdd
    run_deck(corner, "detector", detector_body(corner, temps), TRANSIENT_LIMIT)
    widths = []
    for t_index in range(len(temps)):
        data = read_wrdata(corner.workdir / f"detector_{t_index}.txt", ["v(up)", "v(dn)"])
        widths.append(reset_width(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, DETECTOR_EDGES[1:]))
    return np.array(widths)


def divider_delays(corner, temps):
    vdd = corner.vdd
    run_deck(corner, "divider", divider_body(corner, temps), TRANSIENT_LIMIT)
    delays = []
    names = ["v(tank_p)", "v(tank_n)", "v(div1_p)", "v(div1_n)", "v(div2_p)", "v(div2_n)", "v(clk8)", "v(fb)"]
    for t_index in range(len(temps)):
        data = read_wrdata(corner.workdir / f"divider_{t_index}.txt", names)
        delays.append(divider_delay(data["time"], data["v(tank_p)"] - data["v(tank_n)"],
                                    data["v(div1_p)"] - data["v(div1_n)"], data["v(div2_p)"] - data["v(div2_n)"],
                                    data["v(clk8)"], data["v(fb)"], vdd))
    return np.array(delays)


# oscillator

def tuning_points(with_step, curve_code=CURVE_CODE):
    """The curve code at every control point, the points that set the code step where it is measured,
    and the checks."""
    points = [(curve_code, v) for v in VCTRL_POINTS] + (list(CODE_POINTS + STEP_CHECKS) if with_step else [])
    points += list(CHECK_POINTS)
    return list(dict.fromkeys(points))


@dataclass
class CodeStep:
    """f(c, v) = f_k(v) + (b0 d + q d^2) (f_k(v) / reference)^3, with d = c - k, at a curve code k whose
    frequency at vmid is reference where the step is measured."""
    b0: float
    q: float
    reference: float

    def factor(self, code, frequency, curve_code=CURVE_CODE):
        """Gain of a code against the curve code's at the same vctrl, where the curve runs at frequency."""
        steps = code - curve_code
        return 1 + 3 * (self.b0 * steps + self.q * steps ** 2) * frequency ** 2 / self.reference ** 3


def code_step(measured, curve, curve_code, points):
    vmid = points[2]
    rows, values = [], []
    for code, vctrl in CODE_POINTS:
        if vctrl != vmid:
            raise ValueError(f"the step point {code} at {vctrl} V is not at {vmid} V")
        step = code - curve_code
        rows.append([step, step * step])
        values.append(measured[(code, vctrl)] - curve[2])
    rows = np.array(rows, dtype=float)
    scale = np.abs(rows).max(axis=0)
    if np.any(scale == 0) or np.linalg.cond(rows / scale) > 1e6:
        raise ValueError(f"the points {CODE_POINTS} do not set the code step")
    b0, q = np.linalg.solve(rows, np.array(values))
    return CodeStep(float(b0), float(q), float(curve[2]))


def fit_tuning(measured, step=None, curve_code=CURVE_CODE, points=VCTRL_POINTS, tolerance=FIT_TOLERANCE):
    """Frequency of every code at every control point, from the curve code's measured curve.

    Each bank bit adds a fixed capacitance, which moves the frequency as its cube, so the code step
    measured at vmid is carried along the curve and to another temperature as the cube of the curve
    code's frequency. Without step, the step is fitted from CODE_POINTS and checked at STEP_CHECKS as
    well. measured maps (code, vctrl) to Hz. Returns the table (code by point), the relative miss at
    each check point and the code step; a miss over the tolerance raises.
    """
    checks = list(CHECK_POINTS) + (list(STEP_CHECKS) if step is None else [])
    needed = [(curve_code, v) for v in points] + (list(CODE_POINTS) if step is None else []) + checks
    missing = [point for point in needed if point not in measured]
    if missing:
        raise ValueError(f"no measured frequency at {missing}")
    for point, value in measured.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"frequency at {point} is not a positive number: {value}")
        if point[1] not in points:
            raise ValueError(f"measured point {point[1]} V is not a control point of the table")

    curve = np.array([measured[(curve_code, v)] for v in points])
    if step is None:
        step = code_step(measured, curve, curve_code, points)
    steps = np.array(CODES)[:, None] - curve_code
    table = curve[None, :] + (step.b0 * steps + step.q * steps ** 2) * (curve[None, :] / step.reference) ** 3
    if np.any(np.diff(table, axis=0) >= 0):
        raise ValueError("the fitted frequency does not fall as the code rises")

    misses = {point: table[point[0], points.index(point[1])] / measured[point] - 1 for point in checks}
    worst = max(misses, key=lambda point: abs(misses[point]))
    if abs(misses[worst]) > tolerance:
        raise ValueError(f"tuning fit misses code {worst[0]} at {worst[1]} V by {misses[worst] * 100:.2f}%, "
                         f"more than {tolerance * 100:.2f}%")
    return table, misses, step


# band search and loop margin, on the model's own interpolation

def curve_value(points, values, v):
    return float(np.interp(v, points, values))


@dataclass
class Parameters:
    temps: tuple
    points: tuple
    fvco: np.ndarray          # temperature, code, point
    isink: np.ndarray         # temperature, point
    isource: np.ndarray
    reset: np.ndarray
    hold: np.ndarray
    vmid: np.ndarray
    r1: np.ndarray
    r3: np.ndarray
    c1: float
    c2: float
    c3: float
    start: list               # seconds, None for never, or UNMEASURED
    divider_delay: np.ndarray

    def at_temp(self, values, temp):
        """Linear in temperature, as in the model."""
        values = np.asarray(values, dtype=float)
        if len(self.temps) == 1:
            return values[0]
        index = min(int(np.searchsorted(self.temps, temp, side="right")) - 1, len(self.temps) - 2)
        index = max(index, 0)
        weight = (temp - self.temps[index]) / (self.temps[index + 1] - self.temps[index])
        weight = min(max(weight, 0.0), 1.0)
        return (1 - weight) * values[index] + weight * values[index + 1]

    def search(self, temp, reference):
        """Code kept by the band search with HOLD at the hold level, its count and whether it fails."""
        vmid = self.at_temp(self.vmid, temp)
        fvco = self.at_temp(self.fvco, temp)
        return bands.band_search({code: curve_value(self.points, fvco[code], vmid) for code in CODES}, N * reference)

    def control_voltage(self, code, temp, frequency):
        """VCTRL that puts the code at the frequency, or None when the curve does not reach it."""
        curve = self.at_temp(self.fvco, temp)[code]
        if not curve[-1] <= frequency <= curve[0]:
            return None
        # frequency falls as vctrl rises
        return float(np.interp(frequency, curve[::-1], np.array(self.points)[::-1]))


def search_temps(temps, step=5.0):
    return np.unique(np.concatenate([np.arange(temps[0], temps[-1], step), [temps[-1]]]))


def references(step=0.01e6):
    return np.arange(REFERENCE_RANGE[0], REFERENCE_RANGE[1] + step / 2, step)


def kept_codes(parameters):
    """Every code that the band search keeps at some temperature and reference frequency."""
    codes = set()
    for temp in search_temps(parameters.temps):
        for reference in references():
            code, _, failed = parameters.search(temp, reference)
            if not failed:
                codes.add(code)
    return sorted(codes)


@dataclass
class MarginCase:
    margin: float
    crossover: float
    code: int
    vctrl: float
    temp: float
    gain: float
    current: float


def local_gains(measured, curve_code=CURVE_CODE):
    """The curve code's gain at each window point, from the secant to its gain point."""
    gains = {}
    for vctrl, other in GAIN_POINTS:
        for point in ((curve_code, vctrl), (curve_code, other)):
            if point not in measured:
                raise ValueError(f"no measured frequency at {point}")
        gain = (measured[(curve_code, other)] - measured[(curve_code, vctrl)]) / (other - vctrl)
        if not gain < 0:
            raise ValueError(f"frequency does not fall between {vctrl} and {other} V")
        gains[vctrl] = float(-gain)
    return gains


def loop_margin(blocks, codes, gains, code_factor, frequency=None):
    """Worst phase margin over the codes, the window points and the temperatures of gains.

    gains maps a temperature to the curve code's gain at each window point; another code's gain is
    that times code_factor(code, temp, vctrl), the derivative of the tuning fit. blocks gives the pump
    current and the filter with its load at the same points.
    """
    if frequency is None:
        frequency = np.logspace(4, 9, 501)
    if not codes:
        raise BenchError("the band search keeps no code at any temperature and reference frequency")
    cases = []
    for temp, table in gains.items():
        t_index = blocks.temps.index(temp)
        for vctrl, curve_gain in table.items():
            v_index = blocks.points.index(vctrl)
            current = (blocks.isink[t_index, v_index] + blocks.isource[t_index, v_index]) / 2
            impedance = blocks.impedance(t_index, v_index, frequency)
            for code in codes:
                gain = curve_gain * code_factor(code, temp, vctrl)
                if not gain > 0:
                    raise BenchError(f"code {code} does not tune at {vctrl} V and {temp:g} C")
                open_loop = loopgain.open_loop(frequency, impedance, current, gain, N)
                crossover, margin = loopgain.crossover_margin(frequency, open_loop)
                cases.append(MarginCase(margin, crossover, code, float(vctrl), temp, gain, current))
    if not cases:
        raise BenchError("no margin case: no gain was measured")
    return min(cases, key=lambda case: case.margin)


def ramp_reference(parameters, start_temp):
    """Reference frequency whose search at start_temp leaves VCTRL nearest an end of the control range
    somewhere along the ramp, with the code and the VCTRL span it needs."""
    low, high = parameters.points[0], parameters.points[-1]
    worst = None
    for reference in references():
        code, _, failed = parameters.search(start_temp, reference)
        if failed:
            continue
        levels = [parameters.control_voltage(code, temp, N * reference) for temp in search_temps(parameters.temps)]
        room = -1.0 if None in levels else min(min(levels) - low, high - max(levels))
        span = None if None in levels else (min(levels), max(levels))
        if worst is None or room < worst[0]:
            worst = (room, float(reference), code, span)
    return worst


# parameter file

def number_text(value):
    return f"{value:.9e}"


def parameter_lines(parameters, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"n {N}",
              "temps " + " ".join(f"{temp:g}" for temp in parameters.temps),
              "vctrl " + " ".join(f"{v:g}" for v in parameters.points)]
    for t_index, temp in enumerate(parameters.temps):
        for code in CODES:
            values = parameters.fvco[t_index][code]
            lines.append(f"fvco {code} {temp:g} " + " ".join(number_text(value) for value in values))
    for t_index, temp in enumerate(parameters.temps):
        lines.append(f"isink {temp:g} " + " ".join(number_text(value) for value in parameters.isink[t_index]))
        lines.append(f"isource {temp:g} " + " ".join(number_text(value) for value in parameters.isource[t_index]))
        lines.append(f"reset {temp:g} {number_text(parameters.reset[t_index])}")
        lines.append(f"hold {temp:g} {number_text(parameters.hold[t_index])}")
        lines.append(f"vmid {temp:g} {number_text(parameters.vmid[t_index])}")
        lines.append(f"r1 {temp:g} {number_text(parameters.r1[t_index])}")
        lines.append(f"r3 {temp:g} {number_text(parameters.r3[t_index])}")
        start = parameters.start[t_index]
        if start is None:
            lines.append(f"start {temp:g} never")
        elif start == UNMEASURED:
            lines.append(f"start {temp:g} {UNMEASURED}")
        else:
            lines.append(f"start {temp:g} {number_text(start)}")
        lines.append(f"divider_delay {temp:g} {number_text(parameters.divider_delay[t_index])}")
    lines += [f"c1 {number_text(parameters.c1)}", f"c2 {number_text(parameters.c2)}",
              f"c3 {number_text(parameters.c3)}"]
    return lines


def write_parameters(path, parameters, comments=()):
    Path(path).write_text("\n".join(parameter_lines(parameters, comments)) + "\n")
    return Path(path)


# scenarios in icarus

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def compile_scenarios(workdir):
    return compile_icarus(SCENARIO_FILES, Path(workdir) / "scenario.vvp", COMPILE_LIMIT)


def run_scenario(image, params, scenario, reference, **plusargs):
    if not Path(image).is_file():
        raise BenchError(f"no compiled scenario at {image}")
    if not Path(params).is_file():
        raise BenchError(f"no parameter file at {params}")
    command = ["vvp", "-n", str(image), f"+params={params}", f"+scenario={scenario}", f"+fref={reference!r}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    return run_tool(command, Path(params).parent, SCENARIO_LIMIT)


def scenario_figures(text, required):
    """The figures a scenario prints; every required one must be there, once, as a number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"the scenario printed {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"the scenario printed {name} = {value!r}, not a number") from None
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"the scenario printed no {', '.join(missing)}")
    return figures


STEP_LINE = re.compile(r"^error (\d+) (\S+)$")


def step_errors(text, cycles):
    """Phase error in seconds for each REF cycle of a step scenario's output."""
    errors = []
    for line in text.splitlines():
        match = STEP_LINE.match(line.strip())
        if not match:
            continue
        index, value = int(match.group(1)), match.group(2)
        if index != len(errors):
            raise BenchError(f"step scenario printed cycle {index} where cycle {len(errors)} was due")
        try:
            errors.append(float(value) * 1e-12)
        except ValueError:
            raise BenchError(f"step scenario printed {value!r} for cycle {index}") from None
    if len(errors) != cycles:
        raise BenchError(f"step scenario printed {len(errors)} cycles, not {cycles}")
    return np.array(errors)


def check_step_cycle(model_errors, step):
    """The first cycle after the step must show the step, before the loop has acted on it."""
    if not 0.8 * step <= model_errors[0] <= 1.2 * step:
        raise BenchError(f"the model's first cycle after a {step * 1e12:.1f} ps step shows "
                         f"{model_errors[0] * 1e12:.1f} ps, so its step landed in another cycle")


def step_error_pct(transistor_errors, model_errors, step):
    """Largest difference in phase error per REF cycle, as a share of the step in percent."""
    transistor = measure.as_series(transistor_errors, "transistor errors")
    model = measure.as_series(model_errors, "model errors")
    if transistor.size != model.size:
        raise ValueError(f"{transistor.size} transistor cycles against {model.size} model cycles")
    if not step > 0:
        raise ValueError(f"step must be positive, got {step}")
    return float(np.max(np.abs(transistor - model)) / step * 100)


# the model bench

def tuning_tasks(corner, t_index, points, steps, label):
    """Points at one temperature shared into decks of about equal time points, as named tasks and their loads.

    A deck holds at least DECK_POINTS points where there are that many, because each deck loads the netlist
    and finds the tank's level in a run of its own.
    """
    temp = TEMPS[t_index]
    count = min(workers(), max(1, len(points) // DECK_POINTS))
    groups, loads = [[] for _ in range(count)], [0.0] * count
    for point in sorted(points, key=lambda point: steps[point]):
        k = loads.index(min(loads))
        groups[k].append(point)
        loads[k] += POINT_RUN / steps[point]
    tasks = {}
    for k, group in enumerate(groups):
        name = f"tuning_{t_index}_{label}{k}"
        group_steps = {point: steps[point] for point in group}
        tasks[name] = (loads[k], ("oscillator tuning", lambda group=group, name=name, group_steps=group_steps:
                                  frequencies(run_folder(corner, name), temp, group, name=name, steps=group_steps)))
    return tasks


def stepped_tasks(corner, t_index, points, steps, label):
    """Points at one temperature as one stepped run a code, at the step of its fastest point, as named tasks
    and their loads."""
    temp = TEMPS[t_index]
    tasks = {}
    for code in sorted({code for code, _ in points}):
        vctrls = sorted(vctrl for other, vctrl in points if other == code)
        holds = tuning.step_holds(vctrls)
        step = min(steps[(code, vctrl)] for vctrl in vctrls)
        name = f"tuning_{t_index}_{label}{code}"
        tasks[name] = (sum(holds) / step, ("oscillator tuning", lambda code=code, vctrls=vctrls, holds=holds,
                                           step=step, name=name: tuning.stepped_holds(
                                               run_folder(corner, name), temp, code, vctrls, holds, name=name,
                                               step=step, width=POINT_WINDOW, kick=KICK)))
    return tasks


def longest_first(weighted):
    """Named tasks in order of their loads, largest first."""
    return {name: task for name, (_, task) in sorted(weighted.items(), key=lambda item: -item[1][0])}


@dataclass
class Oscillator:
    """Tuning tables, check misses and gains fitted from the readings, and the start times."""
    tables: np.ndarray
    misses: list
    step: CodeStep
    gains: dict
    starts: list


def fit_readings(temp, readings, step):
    """Table and check misses at one temperature, the code step, and the gains where the margin is taken."""
    extra = [(CURVE_CODE, other) for _, other in GAIN_POINTS]
    measured = {point: reading.frequency for point, reading in readings.items() if point not in extra}
    try:
        table, misses, step = fit_tuning(measured, step)
        gains = None
        if temp in MARGIN_TEMPS:
            # the two points of a secant share their approach, which cancels between their last windows,
            # while each point's extrapolation can move it by 0.02%, a tenth of a 30 mV secant
            gains = local_gains({point: reading.last for point, reading in readings.items()})
    except ValueError as error:
        raise BenchError(f"at {temp:g} C: {error}") from None
    return table, misses, step, gains


def measure_corner(corner, start_temps, clock):
    """Block tables, reset widths, divider delays, the fitted oscillator and the compiled scenarios.

    The tuning points at STEP_TEMP bound every other point's time step, so the runs go in three rounds:
    the blocks with the lowest code's points at STEP_TEMP, then the other codes there with the start point at
    the other temperatures, then the other temperatures' points with the starts from rest. At STEP_TEMP each
    code's points are one stepped run, because no secant is taken there.
    """
    if STEP_TEMP not in TEMPS:
        raise BenchError(f"{STEP_TEMP:g} C is not among the temperatures")
    step_index = TEMPS.index(STEP_TEMP)
    others = [t_index for t_index in range(len(TEMPS)) if t_index != step_index]
    start_point = (tuning.START_CODE, tuning.START_VCTRL)
    extra = [(CURVE_CODE, other) for _, other in GAIN_POINTS]
    points = {t_index: tuning_points(t_index == step_index) + (extra if TEMPS[t_index] in MARGIN_TEMPS else [])
              for t_index in range(len(TEMPS))}
    if any(start_point not in listed for listed in points.values()):
        raise BenchError(f"code {start_point[0]} at {start_point[1]} V is not read, so the start has no swing")
    readings = {t_index: {} for t_index in range(len(TEMPS))}

    def take(results):
        for name, result in results.items():
            if name.startswith("tuning_"):
                readings[int(name.split("_")[1])].update(result)

    # blocks and the lowest code, at the fixed step
    lowest = [point for point in points[step_index] if point[0] == min(code for code, _ in points[step_index])]
    weighted = stepped_tasks(corner, step_index, lowest, dict.fromkeys(lowest, tuning.MAX_STEP), "a")
    work = block_tasks(corner, TEMPS, VCTRL_POINTS, CURVE_CODE)
    tasks = {"divider": work.pop("divider"), **longest_first(weighted), **work,
             "compile": ("model", lambda: compile_scenarios(run_folder(corner, "scenarios").workdir))}
    results = clock.run(tasks)
    image = results["compile"]
    blocks, widths, delays = block_results(TEMPS, VCTRL_POINTS, results)
    take(results)

    # the rest at STEP_TEMP, and the start point elsewhere
    known = dict(readings[step_index])
    rest = [point for point in points[step_index] if point not in known]
    weighted = stepped_tasks(corner, step_index, rest, bounded_steps(rest, known), "b")
    for t_index in others:
        weighted.update(tuning_tasks(corner, t_index, [start_point], bounded_steps([start_point], known), "b"))
    take(clock.run(longest_first(weighted)))
    tables, misses, gains = [None] * len(TEMPS), [None] * len(TEMPS), {}
    tables[step_index], misses[step_index], step, gain = fit_readings(STEP_TEMP, readings[step_index], None)
    if gain is not None:
        gains[STEP_TEMP] = gain

    # the other temperatures, and the starts from rest
    known = dict(readings[step_index])
    weighted = {}
    for t_index in others:
        rest = [point for point in points[t_index] if point not in readings[t_index]]
        weighted.update(tuning_tasks(corner, t_index, rest, bounded_steps(rest, known), "c"))
    tasks = longest_first(weighted)
    for t_index, temp in enumerate(TEMPS):
        if temp in start_temps:
            name = f"start_{t_index}"
            swing = readings[t_index][start_point].swing
            tasks[name] = ("oscillator start", lambda temp=temp, name=name, swing=swing:
                           start_time(run_folder(corner, name), temp, swing, name=name))
    results = clock.run(tasks)
    take(results)
    for t_index in others:
        temp = TEMPS[t_index]
        tables[t_index], misses[t_index], _, gain = fit_readings(temp, readings[t_index], step)
        if gain is not None:
            gains[temp] = gain
    starts = [results.get(f"start_{t_index}", UNMEASURED) for t_index in range(len(TEMPS))]
    return blocks, widths, delays, Oscillator(np.array(tables), misses, step, gains, starts), image


def frequencies(corner, temp, points, name="tuning", steps=None):
    """Frequency of each (code, vctrl) point from the tuning module, run for POINT_RUN from a KICK and
    read in windows of POINT_WINDOW, which a point settles within at every corner."""
    return tuning.frequencies(corner, temp, points, name=name, run=POINT_RUN, steps=steps, width=POINT_WINDOW,
                              kick=KICK)


def bounded_steps(points, known):
    """Time step of each point from the slowest read point that is at least as fast, or the fixed step.

    Frequency falls as the code and vctrl rise, so a read point on a code and vctrl no higher bounds the
    point's frequency at its own temperature. known maps (code, vctrl) to readings at the step
    temperature, and the tuning module's 2% margin covers the few tenths of a percent that the other
    temperatures move, which its own step check confirms on every point.
    """
    steps = {}
    for code, vctrl in points:
        bounds = []
        for (other_code, other_vctrl), reading in known.items():
            fastest = max(reading.means)
            if not (np.isfinite(fastest) and fastest > 0):
                raise BenchError(f"code {other_code} at {other_vctrl} V: window means {reading.means!r}")
            if other_code <= code and other_vctrl <= vctrl:
                bounds.append(fastest)
        steps[(code, vctrl)] = tuning.step_for(min(bounds)) if bounds else tuning.MAX_STEP
    return steps


def start_time(corner, temp, settled_swing, name="start"):
    """The oscillator bench's start from rest, at the coarser START_STEP."""
    return tuning.start_to_swing(corner, temp, settled_swing, name=name, run=START_LIMIT, step=START_STEP)


def block_parameters(blocks, fvco, widths, delays, starts, c3):
    filters = blocks.filters
    return Parameters(
        temps=tuple(blocks.temps), points=tuple(blocks.points), fvco=np.asarray(fvco),
        isink=blocks.isink, isource=blocks.isource, reset=np.asarray(widths), hold=blocks.hold, vmid=blocks.vmid,
        r1=np.array([values["r1"] for values in filters]), r3=np.array([values["r3"] for values in filters]),
        c1=float(np.mean([values["c1"] for values in filters])), c2=float(np.mean([values["c2"] for values in filters])),
        c3=float(c3), start=list(starts), divider_delay=np.asarray(delays))


def model_figures(corner):
    clock = PartClock()
    # the cold start runs at the corner's temperature and the ramps start from both ends
    if corner.temp not in TEMPS:
        raise BenchError(f"the corner's {corner.temp:g} C is not among the bench's temperatures")
    start_temps = {TEMPS[0], TEMPS[-1], corner.temp}
    blocks, widths, delays, oscillator, image = measure_corner(corner, start_temps, clock)
    fvco, misses, step, gains, starts = (oscillator.tables, oscillator.misses, oscillator.step, oscillator.gains,
                                         oscillator.starts)
    vmid_index = VCTRL_POINTS.index(0.85)
    c3 = np.mean([blocks.c3(t_index, vmid_index) for t_index in range(len(TEMPS))])
    parameters = block_parameters(blocks, fvco, widths, delays, starts, c3)

    worst_miss = max(((abs(miss), point, temp) for temp, table in zip(TEMPS, misses) for point, miss in table.items()))
    c3_all = [blocks.c3(t, v) for t in range(len(TEMPS)) for v in range(len(VCTRL_POINTS))]
    notes = [
        f"model parameters at corner {corner.name}, {corner.vdd:g} V, from block runs at "
        + ", ".join(f"{temp:g}" for temp in TEMPS) + " C",
        "measured: pump sink and source currents into a pinned output at each vctrl point, hold current and level, "
        "filter R and C from its impedances, varactor gate load on vctrl, detector reset width, divider delay, "
        f"oscillator frequency at {len(tuning_points(True))} points at {STEP_TEMP:g} C and "
        f"{len(tuning_points(False)) + len(GAIN_POINTS)} at the others, each run {POINT_RUN * 1e9:g} ns from a {KICK:g} V kick, and "
        f"its start from rest at " + ", ".join(f"{temp:g}" for temp in sorted(start_temps))
        + f" C, to {tuning.START_SHARE:g} of the swing read on code {tuning.START_CODE} at {tuning.START_VCTRL} V",
        f"fitted: fvco of every code from code {CURVE_CODE}'s measured curve and a bank step measured at {STEP_TEMP:g} C "
        f"and {VCTRL_POINTS[2]} V, carried along the curve and across temperature as the cube of its frequency, "
        f"worst check miss "
        f"{worst_miss[0] * 100:.3f}% at code {worst_miss[1][0]}, {worst_miss[1][1]} V, {worst_miss[2]:g} C; "
        f"c1 and c2 averaged over temperature; c3 is the filter's own plus the varactor gates at {LOAD_FREQUENCY / 1e6:g} "
        f"MHz at vmid, averaged over temperature ({min(c3_all) * 1e12:.2f} to {max(c3_all) * 1e12:.2f} pF over the table)",
    ]
    path = write_parameters(corner.workdir / "model_params.txt", parameters, notes)
    for note in notes:
        print(f"# {note}")
    for t_index, temp in enumerate(TEMPS):
        start = starts[t_index]
        print(f"# {temp:g} C: code 0 {fvco[t_index][0][0] / 1e9:.4f} to {fvco[t_index][0][-1] / 1e9:.4f} GHz, "
              f"code 7 {fvco[t_index][7][0] / 1e9:.4f} to {fvco[t_index][7][-1] / 1e9:.4f} GHz, "
              f"pump {blocks.isink[t_index].min() * 1e6:.0f} to {blocks.isource[t_index].max() * 1e6:.0f} uA, "
              f"hold {blocks.hold[t_index] * 1e6:.0f} uA at {blocks.vmid[t_index]:.4f} V, "
              f"R1 {parameters.r1[t_index]:.0f}, R3 {parameters.r3[t_index]:.0f} ohm, "
              f"reset {widths[t_index] * 1e12:.0f} ps, divider {delays[t_index] * 1e12:.0f} ps, "
              + ("never starts" if start is None else "start not run" if start == UNMEASURED
                 else f"start {start * 1e9:.1f} ns"))

    # loop margin and scenarios
    curve_index = {(temp, vctrl): fvco[TEMPS.index(temp)][CURVE_CODE][VCTRL_POINTS.index(vctrl)]
                   for temp in gains for vctrl in gains[temp]}

    def margin():
        codes = kept_codes(parameters)
        worst = loop_margin(blocks, codes, gains, lambda code, temp, vctrl: step.factor(code, curve_index[(temp, vctrl)]))
        return codes, worst

    def cold(reference):
        text = run_scenario(image, path, "cold", reference, temp=f"{corner.temp:g}")
        result = scenario_figures(text, ["cold_start_locked", "band", "cal_fail"])
        if result["cold_start_locked"]:
            result = scenario_figures(text, ["cold_start_locked", "band", "cal_fail", "lock_time_us"])
        return result

    def ramp(start_temp):
        choice = ramp_reference(parameters, start_temp)
        reference = choice[1] if choice else 100e6
        text = run_scenario(image, path, "ramp", reference, start_temp=f"{start_temp:g}", ramp_ms=RAMP_MS)
        result = scenario_figures(text, ["ramp_locked", "band"])
        if result["ramp_locked"]:
            result = scenario_figures(text, ["ramp_locked", "band", "ramp_losses", "ramp_error_ps"])
        return choice, reference, result

    ramp_temps = (TEMPS[0], TEMPS[-1])
    tasks = {f"ramp_{index}": ("model", lambda temp=temp: ramp(temp)) for index, temp in enumerate(ramp_temps)}
    tasks.update({f"cold_{index}": ("model", lambda reference=reference: cold(reference))
                  for index, reference in enumerate(COLD_REFERENCES)})
    tasks["margin"] = ("margin", margin)
    operating = noise.operating_point(parameters, blocks, widths, corner.temp)
    tasks = {"jitter": ("jitter", lambda: noise.jitter_figures(run_folder(corner, "jitter"), operating)), **tasks}
    results = clock.run(tasks)

    codes, worst = results["margin"]
    print(f"# codes the band search can keep: {', '.join(map(str, codes))}")
    for temp, table in gains.items():
        print(f"# code {CURVE_CODE} gain at {temp:g} C between last windows: "
              + ", ".join(f"{gain / 1e6:.0f} MHz/V at {vctrl} V" for vctrl, gain in table.items()))
    print(f"# worst margin {worst.margin:.1f} degrees on code {worst.code} at {worst.vctrl} V and {worst.temp:g} C, "
          f"crossover {worst.crossover / 1e6:.2f} MHz, gain {worst.gain / 1e6:.0f} MHz/V, pump {worst.current * 1e6:.0f} uA")
    figures = {"margin_deg": worst.margin}

    cold_results = [results[f"cold_{index}"] for index in range(len(COLD_REFERENCES))]
    for reference, result in zip(COLD_REFERENCES, cold_results):
        print(f"# cold start at {corner.temp:g} C and {reference / 1e6:g} MHz: locked "
              f"{int(result['cold_start_locked'])}, band {int(result['band'])}"
              + (f", {result['lock_time_us']:.2f} us" if "lock_time_us" in result else ""))
    figures["cold_start_locked"] = min(int(result["cold_start_locked"]) for result in cold_results)
    if figures["cold_start_locked"]:
        figures["lock_time_us"] = max(result["lock_time_us"] for result in cold_results)

    ramps = []
    for index, start_temp in enumerate(ramp_temps):
        choice, reference, result = results[f"ramp_{index}"]
        span = choice[3] if choice else None
        print(f"# ramp from {start_temp:g} C at {reference / 1e6:.2f} MHz, code {int(result['band'])}"
              + (f", VCTRL {span[0]:.3f} to {span[1]:.3f} V in the table" if span else "")
              + (f": {int(result['ramp_losses'])} losses, {result['ramp_error_ps']:.2f} ps"
                 if result["ramp_locked"] else ": not locked before the ramp"))
        ramps.append(result)
    if all(result["ramp_locked"] for result in ramps):
        figures["ramp_losses"] = max(int(result["ramp_losses"]) for result in ramps)
        figures["ramp_error_ps"] = max(result["ramp_error_ps"] for result in ramps)
    else:
        print("# a ramp did not lock before it started, so no ramp figures are printed")

    jitter_figures, jitter_lines = results["jitter"]
    for line in jitter_lines:
        print(f"# {line}")
    figures.update(jitter_figures)

    print(clock.line("cpu by part, shared out by worker time:"))
    return figures


# comparison with the transistor loop

STEP_SPAN = 0.05


def step_comparison(corner, code, vctrl, temp, step_s, transistor_errors, tuning_readings=None):
    """Largest difference between the transistor and model phase errors after the same step, in percent of it.

    tuning_readings maps vctrl to Hz on the code at temp, from the same run; unless they surround vctrl,
    two points STEP_SPAN either side of it are measured instead.
    """
    errors = measure.as_series(transistor_errors, "transistor errors")
    clock = PartClock()
    corner = run_folder(corner, "step")
    given = sorted(float(v) for v in (tuning_readings or {}))
    tasks = {}
    if len(given) < 2 or not given[0] < vctrl < given[-1]:
        points = (round(vctrl - STEP_SPAN, 4), round(vctrl + STEP_SPAN, 4))
        tasks["tuning"] = ("oscillator tuning", lambda: frequencies(run_folder(corner, "tuning"), temp,
                                                                    [(code, v) for v in points], name="step_tuning"))
    else:
        points = tuple(given)
    work = block_tasks(corner, (temp,), points, code)
    tasks = {"divider": work.pop("divider"), **tasks, **work,
             "compile": ("model", lambda: compile_scenarios(run_folder(corner, "scenarios").workdir))}
    results = clock.run(tasks)
    if "tuning" in results:
        tuning_readings = {v: results["tuning"][(code, v)].frequency for v in points}
    curve = np.array([tuning_readings[v] for v in points])

    # the reference is the code's own frequency at vctrl, so the model starts settled; it is rounded to
    # whole kHz and the curve moved with it, because the step scenario sets its step at the instant it
    # schedules the next REF edge and some periods resolve that tie after the edge
    reference = round(curve_value(points, curve, vctrl) / N, -3)
    move = N * reference - curve_value(points, curve, vctrl)
    curve = curve + move

    blocks, widths, delays = block_results((temp,), points, results)
    c3 = np.interp(vctrl, points, [blocks.c3(0, v_index) for v_index in range(len(points))])
    parameters = block_parameters(blocks, np.array([[curve] * len(CODES)]), widths, delays, [None], c3)
    notes = [
        f"step comparison at corner {corner.name}, code {code}, {vctrl:.4f} V, {temp:g} C",
        f"only code {code} is measured, and the step scenario reads no other code, so every code carries its curve",
        f"the curve is moved by {move / 1e3:+.1f} kHz to meet 32 times the reference",
        "the step scenario starts the oscillator in lock, so no start time is measured",
    ]
    path = write_parameters(corner.workdir / "step_params.txt", parameters, notes)

    text = clock.run({"step": ("model", lambda: run_scenario(
        results["compile"], path, "step", reference, code=code, vctrl=f"{vctrl:.6f}", temp=f"{temp:g}",
        step_ps=f"{step_s * 1e12:.4f}", cycles=errors.size))})["step"]
    model = step_errors(text, errors.size)
    check_step_cycle(model, step_s)
    error = step_error_pct(errors, model, step_s)
    worst = int(np.argmax(np.abs(errors - model)))
    print(f"# model step: {model[0] * 1e12:.1f} ps in cycle 0, {model[-1] * 1e12:.1f} ps in cycle {errors.size - 1}; "
          f"largest difference {(errors[worst] - model[worst]) * 1e12:.1f} ps in cycle {worst}")
    print(clock.line("model step cpu by part, shared out by worker time:"))
    return error


def main():
    run_bench(lambda: model_figures(corner_from_env()), "model bench")


if __name__ == "__main__":
    main()
