"""Random-jitter estimate: the cores' impulse sensitivity from charge kicks, device noise from .noise at the
cycle's bias points, and the loop's transfers, combined by model/jitter.py."""

import math
import re
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
import tuning
from deck import COIL, BenchError, band_sources, control, oscillator, pwl, run_folder, write_deck
from spice_run import parallel, read_wrdata, run_ngspice_usage

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import jitter  # noqa: E402

N = 32
F_REF = 100e6
F_TARGET = N * F_REF
OFFSETS = np.logspace(4, np.log10(4e7), 241)
REPORTED = (100e3, 1e6, 10e6)
REFERENCE_FLOOR = -150.0

# kick transient
STEPS_PER_CYCLE = 100
# the start pulse brings the swing near its level in about 3 ns; the frequency settles with about 4 ns
# more, which cancels against the reference run
SETTLE = 6e-9
KICKS = 24
# an irrational share of a cycle between kicks spreads their phases evenly
SPACING_CYCLES = 3 + (math.sqrt(5) - 1) / 2
TAIL = 8e-9
# about 3% of the charge on one tank node at its swing
CHARGE = 50e-15
KICK_WIDTH = 4e-12
START_KICK = "pulse(0 1m 0 10p 10p 50p 1)"
# the crossing right after a kick still carries the tank's own amplitude transient
GUARD = 0.35e-9
# after a kick the two cores settle their phase difference and their bias with two time constants, which
# came out near 1 and 5 ns at tt and are fitted here from a grid
TIME_CONSTANTS = np.geomspace(0.5e-9, 20e-9, 14)
HARMONICS = 4

# noise at the bias points
BIAS_POINTS = 12
PINNED = ("i_p", "i_n", "q_p", "q_n", "i_ct", "q_ct", "i_gp", "i_gn", "q_gp", "q_gn")
WEIGHTED = ("i_p", "i_n", "q_p", "q_n", "i_ct", "q_ct")
FLICKER_FREQUENCY = 1e6
GROUPS = ("cross-coupled pair", "split tail", "top current source and bias", "varactors and bank")

# divider and detector: the detector's input inverter at its switching point, with REF's 50 ps ramp;
# the divider's converter and last stage are taken as two more such edges
DETECTOR_RAMP = 50e-12
TIMED_EDGES = 4

TRANSIENT_LIMIT = 900
NOISE_LIMIT = 300


class Usage:
    """CPU seconds of this module's own ngspice runs, which share the process with the bench's other work."""

    def __init__(self):
        self.lock = threading.Lock()
        self.seconds = 0.0

    def run(self, deck, cwd, timeout):
        output, seconds = run_ngspice_usage(deck, cwd, timeout)
        with self.lock:
            self.seconds += seconds
        return output


USAGE = Usage()


@dataclass
class OperatingPoint:
    code: int
    vctrl: float
    temp: float
    current: float
    gain: float
    reset_width: float
    filter: dict
    load_frequency: np.ndarray
    load: np.ndarray


def operating_point(parameters, blocks, widths, temp):
    """Code and VCTRL that put the cores at F_TARGET at temp on the fitted table, with the loop's parts there."""
    t_index = list(parameters.temps).index(temp)
    code, _, failed = parameters.search(temp, F_REF)
    if failed:
        raise BenchError(f"the band search fails for {F_REF / 1e6:g} MHz at {temp:g} C")
    vctrl = parameters.control_voltage(code, temp, F_TARGET)
    if vctrl is None:
        raise BenchError(f"code {code} does not reach {F_TARGET / 1e9:g} GHz at {temp:g} C")
    points = np.asarray(parameters.points, dtype=float)
    curve = np.asarray(parameters.fvco[t_index][code], dtype=float)
    upper = int(np.clip(np.searchsorted(points, vctrl), 1, points.size - 1))
    gain = -(curve[upper] - curve[upper - 1]) / (points[upper] - points[upper - 1])
    if not gain > 0:
        raise BenchError(f"code {code} does not tune between {points[upper - 1]} and {points[upper]} V")
    sink = np.interp(vctrl, points, blocks.isink[t_index])
    source = np.interp(vctrl, points, blocks.isource[t_index])
    nearest = int(np.argmin(np.abs(points - vctrl)))
    return OperatingPoint(int(code), float(vctrl), float(temp), float((sink + source) / 2), float(gain),
                          float(widths[t_index]), dict(blocks.filters[t_index]), np.asarray(blocks.frequency),
                          np.asarray(blocks.load[t_index][nearest]))


# kick transient

def kick_times(frequency, count=KICKS):
    spacing = SPACING_CYCLES / frequency
    return SETTLE + spacing * np.arange(count)


def kick_wave(kicks, charge, stop, width=KICK_WIDTH):
    points = [(0.0, 0.0)]
    for kick in kicks:
        points += [(kick - width / 2, 0.0), (kick, 2 * charge / width), (kick + width / 2, 0.0)]
    points.append((stop, 0.0))
    return pwl(points)


def core_supply(lines):
    """The oscillator's lines with both cores fed through a sense source of their own."""
    moved = [re.sub(r"^(xcore_[iq]) vdd ", r"\1 vdd_core ", line) for line in lines]
    if sum(line != original for line, original in zip(moved, lines)) != 2:
        raise BenchError("the oscillator lines do not hold two cores on vdd")
    return moved + ["vsense_core vdd vdd_core 0"]


SAVED = [f"v({node})" for node in PINNED] + ["i(vsense_core)"]


def kick_run(corner, op, charge, name, kicks, stop, step):
    lines = core_supply(tuning.point_lines(corner, op.code, op.vctrl))
    lines += [f"ikick 0 i_p {START_KICK}", f"iisf 0 i_p {kick_wave(kicks, charge, stop)}",
              ".save " + " ".join(SAVED)]
    lines += control(f"tran 1p {stop:.6g} 0 {step:.6g}", f"wrdata {name}.txt " + " ".join(SAVED))
    deck = write_deck(corner.workdir / f"{name}.sp", f"kicks of {charge * 1e15:g} fC at {op.temp:g} C", corner,
                      lines, temp=op.temp, top=False)
    USAGE.run(deck, corner.workdir, TRANSIENT_LIMIT)
    return read_wrdata(corner.workdir / f"{name}.txt", SAVED)


def tank_crossings(data):
    crossings = {}
    for core in ("i", "q"):
        wave = data[f"v({core}_p)"] - data[f"v({core}_n)"]
        for edge in ("rise", "fall"):
            crossings[(core, edge)] = measure.crossings(data["time"], wave, 0.0, edge)
    return crossings


@dataclass
class Sensitivity:
    coefficients: np.ndarray
    phases: np.ndarray
    steps: np.ndarray
    rms: float
    time_constants: tuple
    frequency: float
    period: float
    kept: int


def read_sensitivity(reference, kicked, kicks, charge, start):
    """Impulse sensitivity of the positive I node from the two runs' crossings after start."""
    before = tank_crossings(reference)
    after = tank_crossings(kicked)
    rises = before[("i", "rise")]
    settled = rises[rises > kicks[-1]]
    if settled.size < 4:
        raise BenchError(f"{settled.size} rising crossings after the last kick")
    period = float(np.mean(np.diff(settled)))
    groups = []
    for core in ("i", "q"):
        times, delays = [], []
        for edge in ("rise", "fall"):
            edges = before[(core, edge)]
            edges = edges[(edges > start) & (edges < reference["time"][-1] - period)]
            times.append(edges)
            delays.append(jitter.paired_delays(edges, after[(core, edge)], period / 4))
        groups.append((np.concatenate(times), np.concatenate(delays)))
    steps, rms, taus = jitter.lasting_steps(groups, kicks, GUARD, TIME_CONSTANTS)
    phases = jitter.kick_phases(kicks, rises, period)
    coefficients, kept = jitter.sensitivity(phases, steps, period, charge, HARMONICS)
    return Sensitivity(coefficients, phases, steps, rms, taus, 1 / period, period, int(kept.sum()))


def bias_points(data, period, count=BIAS_POINTS):
    """Pinned node levels at count even phases of the last whole I cycle, with the cores' mean supply current."""
    t = data["time"]
    rises = measure.crossings(t, data["v(i_p)"] - data["v(i_n)"], 0.0, "rise")
    if rises.size < 2:
        raise BenchError("fewer than two rising crossings in the reference run")
    start, end = rises[-2], rises[-1]
    if abs((end - start) / period - 1) > 0.01:
        raise BenchError(f"the last cycle lasts {(end - start) * 1e12:.2f} ps against {period * 1e12:.2f} ps")
    moments = start + (end - start) * np.arange(count) / count
    levels = [{node: float(np.interp(moment, t, data[f"v({node})"])) for node in PINNED} for moment in moments]
    window = (t >= start) & (t <= end)
    current = measure.time_average(t, data["i(vsense_core)"], start, end) if window.sum() > 2 else None
    if current is None or not current > 0:
        raise BenchError(f"the cores draw {current!r} A from their supply")
    phases = 2 * np.pi * np.arange(count) / count
    return phases, levels, float(current)


# noise at the bias points

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def printed_values(path):
    """Vectors that ngspice's print wrote as 'name = value', one each."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise BenchError(f"{path.name}:{number}: not a printed value: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path.name}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value) or value < 0 and name.startswith(("onoise", "inoise")):
            raise BenchError(f"{path.name}:{number}: {name} = {text}")
        if name in values:
            raise BenchError(f"{path.name}: {name} printed twice")
        values[name] = value
    if "onoise_spectrum" not in values:
        raise BenchError(f"{path.name} holds no onoise_spectrum")
    return values


def device_noise(values):
    """Flicker and white density (output units per root Hz) of each device from one noise run's vectors.

    Each device prints its total and its parts; the total is a name that another name extends, and it
    is dropped so that only the parts add up.
    """
    names = [name for name in values if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    if not names:
        raise BenchError("the noise run printed no device contributions")
    parts = [name for name in names if not any(other.startswith(name + ".") or other.startswith(name + "_")
                                               for other in names if other != name)]
    devices = {}
    for name in parts:
        device, part = split_part(name)
        flicker, white = devices.get(device, (0.0, 0.0))
        if "1overf" in part:
            flicker += values[name] ** 2
        else:
            white += values[name] ** 2
        devices[device] = (flicker, white)
    return {device: (math.sqrt(flicker), math.sqrt(white)) for device, (flicker, white) in devices.items()}


def split_part(name):
    """Instance path and noise part of a contribution: onoise.m.xcore_i.xm12.msky130_x.id gives
    ('xcore_i.xm12', 'id'); onoise_r.xcore_i.x5.rbody_thermal gives ('xcore_i.x5', 'rbody_thermal')."""
    body = name[len("onoise."):]
    tokens = body.split(".")
    if len(tokens) < 3 or tokens[0] not in ("m", "r", "d", "q"):
        raise BenchError(f"cannot read the noise vector {name!r}")
    if tokens[0] == "m":
        return ".".join(tokens[1:-2]), tokens[-1]
    return ".".join(tokens[1:-1]), tokens[-1]


def core_groups(netlist):
    """Group of every device of the vco_core subcircuit, by its connections."""
    lines, depth = [], None
    for line in Path(netlist).read_text().lower().splitlines():
        fields = line.split()
        if depth is None:
            if fields[:2] == [".subckt", "vco_core"]:
                depth = 1
            continue
        if fields[:1] == [".subckt"]:
            depth += 1
        elif fields[:1] == [".ends"]:
            depth -= 1
            if depth == 0:
                break
        elif depth == 1 and fields and not fields[0].startswith(("*", "+")):
            lines.append(fields)
    if depth != 0:
        raise BenchError(f"{Path(netlist).name} holds no whole vco_core subcircuit")
    groups = {}
    for fields in lines:
        name = fields[0]
        # wiring capacitors make no noise
        if name.startswith("c"):
            continue
        if fields[-1] == "bank_unit":
            groups[name] = "varactors and bank"
            continue
        model = next((field for field in fields[1:] if field.startswith("sky130_")), None)
        if model is None:
            raise BenchError(f"vco_core device {name} names no kit device")
        if "cap_mim" in model:
            continue
        nodes = fields[1:fields.index(model)]
        if "res_" in model:
            groups[name] = "top current source and bias" if "ct" in nodes else "varactors and bank"
            continue
        if len(nodes) != 4:
            raise BenchError(f"vco_core device {name} has {len(nodes)} terminals")
        drain, gate, source, _ = nodes
        if gate in ("gp", "gn"):
            groups[name] = "split tail"
        elif {drain, gate} == {"outp", "outn"}:
            groups[name] = "cross-coupled pair"
        elif gate == "vctrl" or gate.startswith("band"):
            groups[name] = "varactors and bank"
        else:
            groups[name] = "top current source and bias"
    return groups


def group_of(device, groups):
    top, _, rest = device.partition(".")
    if top == "xbias":
        return "top current source and bias"
    if top in ("xcore_i", "xcore_q"):
        inner = rest.split(".")[0]
        if inner in groups:
            return groups[inner]
    raise BenchError(f"noise from {device}, which belongs to no group")


def noise_lines(corner, op, levels):
    vdd = corner.vdd
    lines = ["xbias vdd 0 vdd ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
             *[f"rconsumer_{name} {name} 0 12k noisy=0"
               for name in ("ib_div1", "ib_div2", "ib_dummy", "ib_dummy2", "ib_cp")],
             *[line for line in oscillator() if line.startswith("xcore_")],
             f"vsupply vdd 0 {vdd}", *band_sources(op.code, vdd), f"vforce vctrl 0 {op.vctrl}",
             "vnoisein noisein 0 dc 0 ac 1"]
    lines += [f"vpin_{node} {node} 0 dc {levels[node]:.9g}" for node in PINNED]
    lines += [f"vweight_{node} weight_{node} 0 dc 0" for node in WEIGHTED]
    # the product is linear in the pin current with the weight's value as its gain, and noiseless
    lines.append("bsense sense 0 v = " + " + ".join(f"v(weight_{node})*i(vpin_{node})" for node in WEIGHTED))
    return lines


def oscillator_noise(corner, op, sensitivity, phases, levels):
    """Per device, at each bias point: the white density of the weighted sense at f0, and the flicker
    density into each tank node at FLICKER_FREQUENCY."""
    # vvar sets the varactors' bias beside vctrl, so its own noise tunes the cores as vctrl's would; its sweep
    # goes first so that its spectrum is the first plot
    commands = ["noise v(vvar) vnoisein dec 10 10k 40meg", "setplot noise1", "wrdata vvar.txt onoise_spectrum"]
    frequency = sensitivity.frequency
    for index, (phase, level) in enumerate(zip(phases, levels)):
        commands += [f"alter vpin_{node} dc={level[node]:.9g}" for node in PINNED]
        weights = jitter.node_weights(sensitivity.coefficients, phase)
        commands += [f"alter vweight_{node} dc={weights[node]:.9g}" for node in WEIGHTED]
        commands += [f"noise v(sense) vnoisein lin 1 {frequency:.9g} {frequency:.9g} 1",
                     f"print all > white_{index}.txt"]
        for node in WEIGHTED:
            commands += [f"alter vweight_{other} dc={1 if other == node else 0}" for other in WEIGHTED]
            commands += [f"noise v(sense) vnoisein lin 1 {FLICKER_FREQUENCY:g} {FLICKER_FREQUENCY:g} 1",
                         f"print all > flicker_{index}_{node}.txt"]
    deck = write_deck(corner.workdir / "oscillator_noise.sp", f"oscillator noise at {op.temp:g} C", corner,
                      noise_lines(corner, op, levels[0]) + control(*commands), temp=op.temp, top=False,
                      noise=True)
    USAGE.run(deck, corner.workdir, NOISE_LIMIT)
    white = [device_noise(printed_values(corner.workdir / f"white_{index}.txt")) for index in range(len(phases))]
    flicker = [{node: device_noise(printed_values(corner.workdir / f"flicker_{index}_{node}.txt"))
                for node in WEIGHTED} for index in range(len(phases))]
    vvar = read_wrdata(corner.workdir / "vvar.txt", ["onoise_spectrum"])
    return white, flicker, (vvar["frequency"], vvar["onoise_spectrum"])


def pump_noise(corner, op):
    """Output noise current density of the pump with both sources on, into a pinned output."""
    import model
    lines = [f"vsupply vdd 0 {corner.vdd}", *model.pump_copy("noise", up=1, dn=1, cp_en=1),
             f"vpin noise_out 0 {op.vctrl}", "hsense sense 0 vpin 1", "vnoisein noisein 0 dc 0 ac 1"]
    lines += control("noise v(sense) vnoisein dec 10 10k 40meg", "setplot noise1", "wrdata pump.txt onoise_spectrum")
    deck = write_deck(corner.workdir / "pump_noise.sp", f"pump noise at {op.temp:g} C", corner, lines,
                      temp=op.temp, top=False, noise=True)
    USAGE.run(deck, corner.workdir, NOISE_LIMIT)
    data = read_wrdata(corner.workdir / "pump.txt", ["onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


def detector_noise(corner, op):
    """Input noise in V rms of the detector's REF inverter with its input at the switching point."""
    vdd = corner.vdd
    lines = [f"vsupply vdd 0 {vdd}", "xpfd vdd 0 ref fb up upb dn dnb pfd",
             f"vref ref 0 dc {vdd / 2:.6g} ac 1", "vfb fb 0 dc 0"]
    lines += control("noise v(xpfd.refb) vref dec 20 1meg 100g", "print inoise_total onoise_total > detector.txt")
    deck = write_deck(corner.workdir / "detector_noise.sp", f"detector noise at {op.temp:g} C", corner, lines,
                      temp=op.temp, top=False, noise=True)
    USAGE.run(deck, corner.workdir, NOISE_LIMIT)
    path = corner.workdir / "detector.txt"
    if not path.is_file():
        raise BenchError("detector.txt was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values.get("inoise_total", 0) > 0:
        raise BenchError(f"the detector noise run printed {values!r}")
    return values["inoise_total"]


def coil_values(path=COIL):
    """Inductance, series and shunt resistance of one primary half of the coil model."""
    text = Path(path).read_text().lower()
    values = {}
    for name in ("lp1", "rp1", "rq1"):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"the coil model holds no {name}")
        values[name] = spice_number(match.group(1))
    return values["lp1"], values["rp1"], values["rq1"]


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


# the budget

def interpolate(frequency, values, offsets):
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def load_at(op, offsets):
    scale = np.log(op.load_frequency)
    capacitance = np.interp(np.log(offsets), scale, op.load.imag / (2 * np.pi * op.load_frequency))
    conductance = np.interp(np.log(offsets), scale, op.load.real)
    return conductance + 2j * np.pi * offsets * capacitance


def oscillator_sources(sensitivity, white, flicker, groups, temperature, offsets):
    """Free-running phase noise of each oscillator group and of the coil loss."""
    sources = {}
    for group in GROUPS:
        white_density = [math.sqrt(sum(value[1] ** 2 for device, value in point.items()
                                       if group_of(device, groups) == group)) for point in white]
        level = jitter.white_phase_noise(offsets, white_density)
        devices = {device for point in flicker for node in point for device in point[node]
                   if group_of(device, groups) == group}
        for device in devices:
            # each device's flicker is taken into the tank node that carries most of it, with one sign over
            # the cycle, because .noise gives densities without their sign
            carried = {node: sum(point[node].get(device, (0.0, 0.0))[0] ** 2 for point in flicker)
                       for node in WEIGHTED}
            node = max(carried, key=carried.get)
            if carried[node] == 0:
                continue
            phases = sensitivity_phases(len(flicker))
            effective = [jitter.node_weights(sensitivity.coefficients, phase)[node]
                         * point[node].get(device, (0.0, 0.0))[0] for phase, point in zip(phases, flicker)]
            level = level + jitter.flicker_phase_noise(offsets, effective, FLICKER_FREQUENCY)
        sources[group] = level
    inductance, series, shunt = coil_values()
    conductance = jitter.tank_loss_conductance(sensitivity.frequency, inductance, series, shunt)
    current = math.sqrt(4 * jitter.BOLTZMANN * temperature * conductance)
    density = []
    for phase in sensitivity_phases(len(white)):
        weights = jitter.node_weights(sensitivity.coefficients, phase)
        # a half's loss current leaves its node into the centre tap, so it sees half the difference
        # of the two nodes' sensitivities; two halves in each of two cores
        density.append(2 * current * abs(weights["i_p"] - weights["i_n"]) / 2)
    sources["coil loss"] = jitter.white_phase_noise(offsets, density)
    return sources


def sensitivity_phases(count):
    return 2 * np.pi * np.arange(count) / count


def budget(op, sensitivity, white, flicker, vvar, pump, detector_sigma, power, groups, temperature,
           offsets=OFFSETS):
    """Output phase noise by source through the closed loop, the jitter, and the oscillator's own figures."""
    free = oscillator_sources(sensitivity, white, flicker, groups, temperature, offsets)
    free["varactor bias (vvar)"] = jitter.control_to_phase(offsets, interpolate(*vvar, offsets), op.gain)
    impedance = jitter_impedance(op, offsets)
    open_loop = jitter.loop_gain(offsets, impedance, op.current, op.gain, N)
    high = np.abs(jitter.oscillator_transfer(open_loop)) ** 2
    low = np.abs(jitter.reference_transfer(open_loop, N)) ** 2

    closed = {name: level * high for name, level in free.items()}
    values = op.filter
    r1_density, r3_density = jitter.filter_noise_voltages(offsets, values["r1"], values["c1"], values["c2"],
                                                          values["r3"], values["c3"], load_at(op, offsets),
                                                          temperature)
    closed["filter R1"] = jitter.control_to_phase(offsets, r1_density, op.gain) * high
    closed["filter R3"] = jitter.control_to_phase(offsets, r3_density, op.gain) * high
    duty = op.reset_width * F_REF
    pump_density = interpolate(*pump, offsets) * math.sqrt(duty)
    closed["pump"] = (2 * np.pi * pump_density / op.current) ** 2 / 2 * low
    closed["divider and detector"] = jitter.sampled_jitter_noise(offsets, detector_sigma, F_REF) * TIMED_EDGES * low
    closed["reference"] = np.full(offsets.shape, 10 ** (REFERENCE_FLOOR / 10)) * low

    total = sum(closed.values())
    carrier = sensitivity.frequency
    jitter_s = jitter.integrated_jitter(offsets, total, carrier)
    shares = {name: jitter.integrated_jitter(offsets, level, carrier) ** 2 / jitter_s ** 2 for name, level in
              closed.items()}
    oscillator = sum(free.values())
    fom = jitter.figure_of_merit(at(offsets, oscillator, 1e6), carrier, power)
    cores = oscillator - free["varactor bias (vvar)"]
    fom_cores = jitter.figure_of_merit(at(offsets, cores, 1e6), carrier, power)
    return dict(free=free, closed=closed, total=total, jitter=jitter_s, shares=shares, oscillator=oscillator,
                fom=fom, fom_cores=fom_cores, offsets=offsets, open_loop=open_loop)


def jitter_impedance(op, offsets):
    import model
    values = op.filter
    return model.transimpedance(offsets, values["r1"], values["c1"], values["c2"], values["r3"], values["c3"],
                                load_at(op, offsets))


def at(offsets, level, frequency):
    return float(np.exp(np.interp(np.log(frequency), np.log(offsets), np.log(level))))


def dbc(value):
    return 10 * math.log10(value)


def write_spectra(path, result):
    names = list(result["closed"])
    lines = ["offset total oscillator " + " ".join(name.replace(" ", "_") for name in names)]
    for index, offset in enumerate(result["offsets"]):
        row = [offset, result["total"][index], result["oscillator"][index] * np.abs(
            jitter.oscillator_transfer(result["open_loop"][index])) ** 2]
        row += [result["closed"][name][index] for name in names]
        lines.append(" ".join(f"{value:.6e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def jitter_figures(corner, op, charge=CHARGE, kicks=KICKS, steps=STEPS_PER_CYCLE):
    """jitter_ps and fom_db with the comment lines that name them estimates."""
    begin = USAGE.seconds
    times = kick_times(F_TARGET, kicks)
    stop = times[-1] + TAIL
    step = 1 / (steps * F_TARGET)

    def first(task):
        if task == "reference":
            return kick_run(run_folder(corner, "reference"), op, 0.0, "reference", times, stop, step)
        if task == "kicked":
            return kick_run(run_folder(corner, "kicked"), op, charge, "kicked", times, stop, step)
        if task == "pump":
            return pump_noise(run_folder(corner, "pump"), op)
        return detector_noise(run_folder(corner, "detector"), op)

    reference, kicked, pump, detector_input = parallel(first, ["reference", "kicked", "pump", "detector"])
    sensitivity = read_sensitivity(reference, kicked, times, charge, SETTLE - 1e-9)
    phases, levels, current = bias_points(reference, sensitivity.period)
    white, flicker, vvar = oscillator_noise(run_folder(corner, "oscillator"), op, sensitivity, phases, levels)
    groups = core_groups(corner.netlist)
    power = current * corner.vdd
    sigma = detector_input / (corner.vdd / DETECTOR_RAMP)
    temperature = op.temp + 273.15
    result = budget(op, sensitivity, white, flicker, vvar, pump, sigma, power, groups, temperature)
    write_spectra(corner.workdir / "phase_noise.txt", result)
    cpu = USAGE.seconds - begin

    offsets = result["offsets"]
    lines = [
        "jitter_ps and fom_db are estimates, because ngspice has no periodic noise analysis and its devices are "
        "silent in a transient: the cores' impulse sensitivity comes from charge kicks and their noise from "
        ".noise at bias points pinned from the same cycle",
        f"operating point code {op.code}, vctrl {op.vctrl:.4f} V, {op.temp:g} C, f0 {sensitivity.frequency / 1e9:.4f} "
        f"GHz, cores' own supply {power * 1e3:.2f} mW, pump {op.current * 1e6:.1f} uA, gain {op.gain / 1e6:.1f} MHz/V",
        f"{kicks} kicks of {charge * 1e15:g} fC into i_p, {sensitivity.kept} kept, {steps} steps a cycle, against an "
        "unkicked run; "
        f"lasting steps fitted with transients of {sensitivity.time_constants[0] * 1e9:.2f} and "
        f"{sensitivity.time_constants[1] * 1e9:.2f} ns, residual {sensitivity.rms * 1e15:.1f} fs rms; "
        f"sensitivity mean {sensitivity.coefficients[0]:.3e} rad/C, first harmonic "
        f"{math.hypot(*sensitivity.coefficients[1:3]):.3e} rad/C",
        f"{len(phases)} bias points over one cycle; white noise at f0 through the weighted sense of the pinned tank "
        f"nodes, flicker at {FLICKER_FREQUENCY / 1e6:g} MHz node by node; the other nodes' sensitivities follow from "
        "i_p's by the cores' symmetry",
        "assumed: the loads on the tanks add no noise; each device's flicker enters one tank node with one sign; "
        "coil loss from the pi model's resistors at f0; pump noise with both sources on, times the share of the "
        f"REF period they are on ({op.reset_width * 1e12:.0f} ps); divider and detector as {TIMED_EDGES} edges of the "
        f"detector's input inverter ({sigma * 1e15:.1f} fs rms each); reference at {REFERENCE_FLOOR:g} dBc/Hz",
        "oscillator alone: L " + ", ".join(f"{dbc(at(offsets, result['oscillator'], f)):.1f} dBc/Hz at "
                                             f"{f / 1e6:g} MHz" for f in REPORTED),
        f"oscillator figure of merit {result['fom']:.1f} dB with vvar's noise, {result['fom_cores']:.1f} dB without",
        "closed loop: L " + ", ".join(f"{dbc(at(offsets, result['total'], f)):.1f} dBc/Hz at {f / 1e6:g} MHz"
                                      for f in REPORTED),
        "share of the jitter: " + ", ".join(f"{name} {share * 100:.1f}%" for name, share in
                                            sorted(result["shares"].items(), key=lambda item: -item[1])),
        f"jitter runs cpu {cpu:.1f} s",
    ]
    figures = {"jitter_ps": result["jitter"] * 1e12, "fom_db": result["fom"]}
    return figures, lines
