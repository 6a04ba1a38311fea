"""I/Q bench: phase error of the four buffered outputs, the cores started from either sequence."""

import itertools
import os
from dataclasses import dataclass

import numpy as np

import bands
import loop
import measure
import tuning
import vco
from deck import (BenchError, band_sources, control, corner_from_env, oscillator_lines, pwl, run_bench, run_folder,
                  write_deck)
from model import hold_buffer
from spice_run import parallel, read_wrdata, run_ngspice

F_TARGET = loop.F_TARGET
OUTPUTS = ("ck0", "ck90", "ck180", "ck270")
VECTORS = [f"v({name})" for name in OUTPUTS] + ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]
SEQUENCES = ("i_first", "q_first")
SAMPLE_SEQUENCES = ("i_first",)
KICKED = {"i_first": ("i_p", "q_p"), "q_first": ("q_p", "i_p")}
# the second core is kicked a quarter period after the first, so each run starts in its own sequence
KICK = "pulse(0 1m {delay:.6e} 10p 10p 50p 1)"
QUARTER = 1 / (4 * F_TARGET)
# The phases need no frequency accuracy, because trapezoidal integration slows both cores alike. At 36.5 steps
# a cycle of 3.28 GHz every phase of the tt corner run moved by 0.02 degrees or less against 52.6 steps, for
# 23% fewer time points. At a whole number of steps a cycle of the high end the time points kept their place
# in its cycle, and its 5 ns windows swung by up to 0.12 degrees (ff, -40 C).
STEP = 1 / (36.5 * loop.REF_RANGE[1] * loop.N)
# The outputs are read over the last 10 ns of each run. From the I-first start a tt sample still moved by
# 0.3 degrees between 40 and 90 ns in windows that agreed within 0.1 degrees from 55 ns on, and at tt the
# Q-first phases fell by 0.3 degrees between 45 and 70 ns, so neither run is shorter than before.
RUNS = {"i_first": 60e-9, "q_first": 100e-9}
WINDOW = 5e-9
WINDOWS = 4
# the phases of the last two windows must agree to this, or the run has not settled
SETTLED_DEG = 0.1
# a run that has not settled is run again to this multiple of its length, and read at the first window end
# past its own at which it has
RUN_ON = 2.0
# fewest whole cycles in a window, and the least length of the mean phasor of a window's edges
MIN_CYCLES = 8
MIN_COHERENCE = 0.95
# CK90 more than half a cycle after CK0 means that CK90 leads, against the product's sequence
WRONG_WAY_DEG = 180.0
# ngspice time limit, about four times a run at the 10 ms a time point of a loaded machine
LIMIT_PER_NS = 10.0
# ends of the lock window, each searched and run at its own temperature from the I-first start
END_TEMPERATURES = (-40, 125)
END_TARGETS = (3.12e9, 3.28e9)
# After a code step at a fixed VCTRL that changes one band bit, every 1 ns window from 1 ns on lay within 0.01%
# of the last 2 ns of a 7 ns hold (ff, both temperatures), so such a step is held 4 ns and read over its last
# 2 ns as it stands. A step that changes two or three bits at once upset the swing by up to 7% at ss, and its
# frequency still moved by 0.03% in the last 2 ns of a 4 ns hold, so it is held 7 ns. The other points are read
# in the oscillator bench's three 2 ns windows.
CODE_HOLD = 4e-9
CARRY_HOLD = tuning.SMALL_STEP_HOLD
CODE_WINDOWS = 2
READ_WIDTH = vco.WINDOW
RUN_NUMBERS = itertools.count()
# supply pins of the deck's blocks, whose currents the corner runs read for the power by block
SUPPLIED = ("xbias", "xcore_i", "xcore_q", "xbuf0", "xbuf90", "xbuf180", "xbuf270", "xdiv1", "xdummy", "xdiv2")
SUPPLY_VECTORS = [f"{name}:vdd#branch" for name in SUPPLIED]


# measurements

def rising_edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


def phase_deg(leading, following, start, stop, minimum=MIN_CYCLES):
    """Mean phase of the following clock's rising edges behind the leading clock's, 0 to 360 degrees.

    Each following edge inside whole cycles of the leading clock between start and stop gives its place in
    that cycle, and the places are averaged as phasors, so a phase near 0 or 360 degrees averages correctly.
    """
    leading = measure.as_increasing(leading, "leading edges")
    following = measure.as_increasing(following, "following edges")
    if not stop > start:
        raise ValueError(f"empty window {start:.6g} to {stop:.6g} s")
    inside = leading[(leading >= start) & (leading <= stop)]
    cycles = inside.size - 1
    if cycles < minimum:
        raise ValueError(f"{max(cycles, 0)} whole cycles between {start:.6g} and {stop:.6g} s, fewer than {minimum}")
    edges = following[(following >= inside[0]) & (following < inside[-1])]
    if abs(edges.size - cycles) > 1:
        raise ValueError(f"{edges.size} following edges in {cycles} cycles of the leading clock")
    index = np.searchsorted(inside, edges, side="right") - 1
    place = (edges - inside[index]) / (inside[index + 1] - inside[index])
    phasor = np.mean(np.exp(2j * np.pi * place))
    if abs(phasor) < MIN_COHERENCE:
        raise ValueError(f"the following edges wander over the cycle (mean phasor {abs(phasor):.3f})")
    return float(np.degrees(np.angle(phasor)) % 360.0)


def successive_phases(edges, start, stop, minimum=MIN_CYCLES):
    """Phase from each output to the next (CK0 to CK90, CK90 to CK180, CK180 to CK270, CK270 to CK0)."""
    missing = [name for name in OUTPUTS if name not in edges]
    if missing:
        raise ValueError(f"no edges of {', '.join(missing)}")
    pairs = zip(OUTPUTS, OUTPUTS[1:] + OUTPUTS[:1])
    return [phase_deg(edges[a], edges[b], start, stop, minimum) for a, b in pairs]


def deviations(phases):
    """Signed deviation of each successive phase from 90 degrees."""
    phases = measure.as_series(phases, "phases", len(OUTPUTS))
    if phases.size != len(OUTPUTS):
        raise ValueError(f"{phases.size} phases, expected {len(OUTPUTS)}")
    if np.any((phases < 0) | (phases >= 360)):
        raise ValueError(f"phases outside 0 to 360 degrees: {phases}")
    return phases - 90.0


def worst(values):
    """The value furthest from zero, with its sign."""
    values = measure.as_series(values, "values")
    return float(values[np.argmax(np.abs(values))])


def wrong_way(phases):
    """Whether CK90 rises more than half a cycle after CK0, that is CK90 leads."""
    return bool(phases[0] > WRONG_WAY_DEG)


def window_phases(data, vdd, stop, width=WINDOW, windows=WINDOWS):
    """Successive phases in equal windows that end at stop, the last window last."""
    t = data["time"]
    edges = {name: rising_edges(t, data[f"v({name})"], vdd / 2) for name in OUTPUTS}
    starts = stop - width * np.arange(windows, 0, -1)
    if starts[0] < t[0] or stop > t[-1] * (1 + 1e-9):
        raise ValueError(f"{windows} windows of {width:.3g} s before {stop:.4g} s do not fit in the run")
    return [successive_phases(edges, start, start + width) for start in starts]


def window_drift(windows):
    """Largest change of any phase between the last two windows."""
    if len(windows) < 2:
        raise ValueError("settling needs at least two windows")
    # phases near 0 or 360 cannot arise from quadrature clocks, so a plain difference serves
    return float(np.max(np.abs(np.asarray(windows[-1]) - np.asarray(windows[-2]))))


def settled_phases(windows, tolerance=SETTLED_DEG):
    """Phases over the last two windows, once every phase of the last two agrees within tolerance."""
    drift = window_drift(windows)
    if drift > tolerance:
        raise ValueError(f"phases still move by {drift:.3f} degrees between the last two windows")
    before, last = np.asarray(windows[-2]), np.asarray(windows[-1])
    return list((before + last) / 2), drift


def run_on_stops(run, bound, step=WINDOW):
    """Window ends from the end of a run to the run-on bound, one step apart."""
    if not (run > 0 and step > 0 and bound >= run):
        raise ValueError(f"no run-on from {run:.4g} to {bound:.4g} s in steps of {step:.4g} s")
    count = int(np.floor((bound - run) / step + 1e-6))
    return [run + k * step for k in range(count + 1)]


def settled_stop(data, vdd, stops, tolerance=SETTLED_DEG):
    """The first stop at which the last two windows agree within tolerance, with those windows and their drift.

    The stop is None when none of them settles, and the windows and drift are then the last stop's.
    """
    if not stops:
        raise ValueError("no stop to read the windows at")
    for stop in stops:
        windows = window_phases(data, vdd, stop)
        drift = window_drift(windows)
        if drift <= tolerance:
            return stop, windows, drift
    return None, windows, drift


# choice of the lock window's ends

def end_name(temp, target):
    return f"{vco.side(temp)}_{'low' if target < F_TARGET else 'high'}"


def end_vctrl(code, level, f_level, target, kvco):
    """Control voltage for the target on the line of gain kvco through the code's reading at the hold level."""
    if not kvco < 0:
        raise BenchError(f"gain {kvco!r} Hz/V, which must be negative")
    vctrl = level + (target - f_level) / kvco
    if not bands.VCTRL_RANGE[0] <= vctrl <= bands.VCTRL_RANGE[1]:
        raise BenchError(f"code {code} needs {vctrl:.3f} V for {target / 1e9:.3f} GHz, outside the control range "
                         f"{bands.VCTRL_RANGE[0]} to {bands.VCTRL_RANGE[1]} V, so the loop cannot lock there")
    return vctrl


def holds_for(points):
    """Hold and count of read windows of each point of a stepped run, by the step to it."""
    holds, windows = [tuning.FIRST_HOLD], [tuning.WINDOWS]
    for (code, vctrl), (following, level) in zip(points, points[1:]):
        if abs(following - code) == 1 and level == vctrl:
            holds.append(CODE_HOLD if bin(code ^ following).count("1") == 1 else CARRY_HOLD)
            windows.append(CODE_WINDOWS)
        elif code == following and abs(level - vctrl) <= tuning.SMALL_STEP:
            holds.append(tuning.SMALL_STEP_HOLD)
            windows.append(tuning.WINDOWS)
        else:
            holds.append(tuning.STEP_HOLD)
            windows.append(tuning.WINDOWS)
    return holds, windows


# circuit and runs

@dataclass
class Point:
    name: str
    code: int
    vctrl: float
    temp: float


@dataclass
class Result:
    frequency: float
    phases: list
    drift: float
    stop: float
    power: dict = None


def stepped_points(corner, temp, points, name):
    """Tank frequency of each (code, VCTRL) point in turn, from a single start in one run at tuning.MAX_STEP."""
    corner = run_folder(corner, name)
    points = [(int(code), float(vctrl)) for code, vctrl in points]
    if len(set(points)) != len(points):
        raise BenchError(f"a point is repeated in {points}")
    vdd = corner.vdd
    holds, windows = holds_for(points)
    lines = oscillator_lines(corner, vdd)
    # each band bit is its first level plus a step source that starts at zero, because source stepping failed
    # with the bits as sources of their whole piecewise-linear level
    for k in range(3):
        levels = [vdd * ((code >> k) & 1) for code, _ in points]
        steps = [level - levels[0] for level in levels]
        lines += [f"vband{k} band{k} step{k} {levels[0]}",
                  f"vstep{k} step{k} 0 {pwl(tuning.hold_schedule(steps, holds)[0])}"]
    corners, stops = tuning.hold_schedule([vctrl for _, vctrl in points], holds)
    lines.append(f"vforce vctrl 0 {pwl(corners)}")
    # the tank sits at its own level, so the kick is taken from the operating point
    lines.append(f".ic v(i_p)={tuning.tank_level(corner, temp, lines, name) + vco.KICK}")
    lines.append(".save " + " ".join(tuning.TANK))
    body = lines + control(f"tran 2p {stops[-1]} 0 {tuning.MAX_STEP:.6g}", f"wrdata {name}.txt " + " ".join(tuning.TANK))
    deck = write_deck(corner.workdir / f"{name}.sp", f"iq bench, stepped points at {temp:g} C", corner, body,
                      temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=tuning.limit(stops[-1]))
    data = read_wrdata(corner.workdir / f"{name}.txt", tuning.TANK)
    readings = {}
    for point, stop, count in zip(points, stops, windows):
        readings[point] = tuning.read_point(data, stop, point, windows=count, width=READ_WIDTH)
        tuning.check_steps(readings[point], tuning.MAX_STEP, f"code {point[0]} at {point[1]:.3f} V")
    return readings


def stepped_frequencies(corner, points):
    """Frequencies for loop.operating_point, its points read in one stepped run in place of a run each."""
    name = f"probes_{next(RUN_NUMBERS)}"
    readings = stepped_points(corner, corner.temp, points, name)
    return [readings[(int(code), float(vctrl))].frequency for code, vctrl in points]


def code_table(corner, temp, level):
    """Frequency of every band code at the hold level, codes stepped from the fastest in one run."""
    points = [(code, level) for code in range(bands.BAND_CODES)]
    readings = stepped_points(corner, temp, points, f"codes_{vco.side(temp)}")
    return {code: readings[(code, level)].frequency for code, level in points}


def run_body(corner, code, vctrl, sequence, supplies=False):
    vdd = corner.vdd
    first, second = KICKED[sequence]
    lines = oscillator_lines(corner, vdd) + band_sources(code, vdd) + [f"vforce vctrl 0 {vctrl}"]
    lines += [f"ikick_first 0 {first} {KICK.format(delay=0)}", f"ikick_second 0 {second} {KICK.format(delay=QUARTER)}"]
    if supplies:
        # ammeters on the blocks' first pin (vdd), which change no node of the circuit
        lines.append(".probe " + " ".join(f"i({name}:1)" for name in SUPPLIED))
    return lines + [".save " + " ".join(VECTORS)]


def block_power(data, vdd, start, stop):
    """Mean supply power of each block over a window, from the currents into its vdd pin."""
    power = {}
    for name, vector in zip(SUPPLIED, SUPPLY_VECTORS):
        if vector not in data:
            raise ValueError(f"no supply current {vector}")
        power[name] = vdd * measure.time_average(data["time"], data[vector], start, stop)
        if not power[name] > 0:
            raise ValueError(f"{name} draws {power[name] * 1e3:.3g} mW from the supply")
    return power


def simulate(corner, point, sequence, run, name, supplies):
    vectors = VECTORS + (SUPPLY_VECTORS if supplies else [])
    body = run_body(corner, point.code, point.vctrl, sequence, supplies)
    body += control(f"tran 2p {run} 0 {STEP:.6g}", f"wrdata {name}.txt " + " ".join(vectors))
    title = f"iq bench, {sequence.replace('_', ' ')} at code {point.code}, {point.vctrl:.4f} V, {point.temp:g} C"
    deck = write_deck(corner.workdir / f"{name}.sp", title, corner, body, temp=point.temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=LIMIT_PER_NS * run * 1e9)
    return read_wrdata(corner.workdir / f"{name}.txt", vectors)


def run_on(simulate_to, vdd, run, label, bound_share=RUN_ON):
    """Data of a run that settled, its stop, windows and drift; an unsettled run is run again to the bound.

    simulate_to(length, rerun) runs the deck to length and returns its data.
    """
    data = simulate_to(run, False)
    stop, windows, drift = settled_stop(data, vdd, [run])
    if stop is not None:
        return data, stop, windows, drift
    bound = bound_share * run
    print(f"# {label}: phases still move by {drift:.3f} degrees at {run * 1e9:g} ns, run on to {bound * 1e9:g} ns")
    data = simulate_to(bound, True)
    stop, windows, drift = settled_stop(data, vdd, run_on_stops(run, bound))
    if stop is None:
        raise BenchError(f"{label}: phases still move by {drift:.3f} degrees between the last two windows at "
                         f"{bound * 1e9:g} ns, the end of its run-on")
    print(f"# {label}: settled at {stop * 1e9:g} ns")
    return data, stop, windows, drift


def sequence_run(corner, point, sequence, label, supplies=False):
    corner = run_folder(corner, label)
    name = f"iq_{sequence}"

    def simulate_to(length, rerun):
        return simulate(corner, point, sequence, length, f"{name}_on" if rerun else name, supplies)

    data, stop, windows, _ = run_on(simulate_to, corner.vdd, RUNS[sequence], label)
    t = data["time"]
    frequency = measure.mean_frequency(t, data["v(i_p)"] - data["v(i_n)"], 0.0, stop - WINDOW, stop)
    for index, phases in enumerate(windows):
        print(f"# {label} window {index}: " + " ".join(f"{phase:.3f}" for phase in phases))
    phases, drift = settled_phases(windows)
    power = block_power(data, corner.vdd, stop - WINDOW, stop) if supplies else None
    return Result(frequency, phases, drift, stop, power)


def sequence_figures(results):
    """Signed deviations of each run, and the worst deviation and the wrong-way runs over all of them."""
    figures, errors, wrong = {}, [], 0
    for label, result in results.items():
        signed = deviations(result.phases)
        errors.append(abs(worst(signed)))
        wrong += wrong_way(result.phases)
        print(f"# {label}: {result.frequency / 1e9:.4f} GHz at the bench's step, phases " + ", ".join(f"{phase:.2f}" for phase in result.phases)
              + f" degrees at {result.stop * 1e9:g} ns, last windows {result.drift:.3f} degrees apart")
        for (a, b), value in zip(zip(OUTPUTS, OUTPUTS[1:] + OUTPUTS[:1]), signed):
            figures[f"dev_{a}_{b}_{label}_deg"] = float(value)
    figures["error_deg"] = max(errors)
    figures["wrong_way_runs"] = wrong
    return figures


def end_points(levels, tables, kvco):
    """The code that the band search keeps for each end of the lock window at each temperature, and its VCTRL.

    The VCTRL lies on the line of the operating point's gain through the kept code's reading at the hold level.
    A secant of each kept code's own gain, probed in a stepped run a temperature, moved it by 0.3 to 14 mV at ff
    (at most 0.13% of frequency) for a tenth of a corner run's time points.
    """
    points = []
    for temp in END_TEMPERATURES:
        for target in END_TARGETS:
            code, count, failed = bands.band_search(tables[temp], target)
            vctrl = end_vctrl(code, levels[temp], tables[temp][code], target, kvco)
            print(f"# {end_name(temp, target)}: the search for {target / 1e9:.2f} GHz at {temp:g} C keeps code {code} "
                  f"at {count} counts" + (" (CAL_FAIL)" if failed else "")
                  + f", {tables[temp][code] / 1e9:.4f} GHz at the hold level {levels[temp]:.4f} V, so {vctrl:.4f} V")
            points.append(Point(end_name(temp, target), code, vctrl, temp))
    return points


def main():
    corner = corner_from_env()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    sequences = SAMPLE_SEQUENCES if sample else SEQUENCES
    if sample:
        print("# mismatch sample: the cores start from the I-first sequence alone, at the operating point alone, "
              "because the Q-first start and the lock window's ends would take a sample from about 11,000 to "
              "77,000 time points; the corner runs start from both and run the ends")

    # the code and VCTRL at which the loop bench locks at 3.2 GHz, by its rule, because the outputs are judged
    # where the product runs; both probes of a code are read in one stepped run, which costs half as much
    jobs = [lambda: loop.operating_point(run_folder(corner, "operating_point"), frequency_at=stepped_frequencies)]
    if not sample:
        _, measured = hold_buffer(run_folder(corner, "hold"), END_TEMPERATURES)
        levels = vco.hold_levels(measured, END_TEMPERATURES)
        jobs += [lambda temp=temp: code_table(corner, temp, levels[temp]) for temp in END_TEMPERATURES]
    found, *tables = parallel(lambda job: job(), jobs)
    point = Point("operating", found.code, found.vctrl, corner.temp)
    print(f"# operating point: code {point.code}, VCTRL {point.vctrl:.4f} V at {corner.temp:g} C")

    # the ammeters serve only the corner runs' power figures, so the samples go without them
    runs = [(point, sequence, sequence, not sample and sequence == SEQUENCES[0]) for sequence in sequences]
    if not sample:
        tables = dict(zip(END_TEMPERATURES, tables))
        for temp in END_TEMPERATURES:
            print(f"# codes at the hold level {levels[temp]:.4f} V at {temp:g} C: "
                  + " ".join(f"{tables[temp][code] / 1e9:.4f}" for code in range(bands.BAND_CODES)) + " GHz")
        ends = end_points(levels, tables, found.kvco)
        runs += [(end, "i_first", end.name, False) for end in ends]
    results = parallel(lambda run: sequence_run(corner, *run), runs)
    figures = sequence_figures({label: result for (_, _, label, _), result in zip(runs, results)})
    figures.update({"code": point.code, "vctrl_v": point.vctrl})
    if not sample:
        for end in ends:
            figures[f"code_{end.name}"] = end.code
            figures[f"vctrl_{end.name}_v"] = end.vctrl
    power = results[0].power
    if power is not None:
        print(f"# power by block over the last {WINDOW * 1e9:g} ns of the {SEQUENCES[0].replace('_', '-')} run, "
              "from the current into each block's vdd pin (the bias block's includes the reference currents it "
              "delivers to the others)")
        for name, value in power.items():
            figures[f"power_{name[1:]}_mw"] = value * 1e3
        figures["power_mw"] = sum(power.values()) * 1e3
    return figures


if __name__ == "__main__":
    run_bench(main, "iq bench")
