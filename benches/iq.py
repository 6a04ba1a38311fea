"""I/Q bench: phase error of the four buffered outputs, the cores started from either sequence."""

import os

import numpy as np

import loop
import measure
from deck import band_sources, control, corner_from_env, oscillator_lines, run_bench, run_folder, write_deck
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
# half this step moved the deviations by under 0.003 degrees at tt
STEP = loop.max_step(loop.REF_RANGE[1] * loop.N)
# the outputs are read over the last 10 ns of each run. From the I-first start they are within 0.03 degrees
# of their settled phases by 50 ns at tt. Turning round from the Q-first start upsets the buffers' duty-cycle
# loops, which take another 50 ns to settle.
RUNS = {"i_first": 60e-9, "q_first": 100e-9}
WINDOW = 5e-9
WINDOWS = 4
# the phases of the last two windows must agree to this, or the run has not settled
SETTLED_DEG = 0.1
# fewest whole cycles in a window, and the least length of the mean phasor of a window's edges
MIN_CYCLES = 8
MIN_COHERENCE = 0.95
# CK90 more than half a cycle after CK0 means that CK90 leads, against the product's sequence
WRONG_WAY_DEG = 180.0
# ngspice time limit, about four times a run at the 10 ms a time point of a loaded machine
RUN_LIMIT = 600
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


def settled_phases(windows, tolerance=SETTLED_DEG):
    """Phases over the last two windows, once every phase of the last two agrees within tolerance."""
    if len(windows) < 2:
        raise ValueError("settling needs at least two windows")
    before, last = np.asarray(windows[-2]), np.asarray(windows[-1])
    # phases near 0 or 360 cannot arise from quadrature clocks, so a plain difference serves
    drift = np.max(np.abs(last - before))
    if drift > tolerance:
        raise ValueError(f"phases still move by {drift:.3f} degrees between the last two windows")
    return list((before + last) / 2), float(drift)


# circuit and runs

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


def sequence_run(corner, code, vctrl, sequence, supplies=False):
    corner = run_folder(corner, sequence)
    name = f"iq_{sequence}"
    run = RUNS[sequence]
    vectors = VECTORS + (SUPPLY_VECTORS if supplies else [])
    body = run_body(corner, code, vctrl, sequence, supplies)
    body += control(f"tran 2p {run} 0 {STEP:.6g}", f"wrdata {name}.txt " + " ".join(vectors))
    deck = write_deck(corner.workdir / f"{name}.sp", f"iq bench, {sequence.replace('_', ' ')}", corner, body,
                      temp=corner.temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=RUN_LIMIT)
    data = read_wrdata(corner.workdir / f"{name}.txt", vectors)
    t = data["time"]
    frequency = measure.mean_frequency(t, data["v(i_p)"] - data["v(i_n)"], 0.0, run - WINDOW, run)
    windows = window_phases(data, corner.vdd, run)
    for index, phases in enumerate(windows):
        print(f"# {sequence} window {index}: " + " ".join(f"{phase:.3f}" for phase in phases))
    phases, drift = settled_phases(windows)
    power = block_power(data, corner.vdd, run - WINDOW, run) if supplies else None
    return frequency, phases, drift, power


def sequence_figures(results):
    figures, errors, wrong = {}, [], 0
    for sequence, (frequency, phases, drift, _) in results.items():
        signed = deviations(phases)
        errors.append(abs(worst(signed)))
        wrong += wrong_way(phases)
        print(f"# {sequence}: {frequency / 1e9:.4f} GHz, phases " + ", ".join(f"{phase:.2f}" for phase in phases)
              + f" degrees, last windows {drift:.3f} degrees apart")
        for (a, b), value in zip(zip(OUTPUTS, OUTPUTS[1:] + OUTPUTS[:1]), signed):
            figures[f"dev_{a}_{b}_{sequence}_deg"] = float(value)
    figures["error_deg"] = max(errors)
    figures["wrong_way_runs"] = wrong
    return figures


def main():
    corner = corner_from_env()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    sequences = SAMPLE_SEQUENCES if sample else SEQUENCES
    if sample:
        print("# mismatch sample: the cores start from the I-first sequence alone, because the Q-first start needs "
              "a run of 100 ns to turn round and settle, which would take a sample from about 1.7 to 3.2 CPU-minutes; "
              "the corner runs start from both")

    # the code and VCTRL at which the loop bench locks at 3.2 GHz, because the outputs are judged where the
    # product runs, and the hold level is on the searched code only before the loop has moved VCTRL
    point = loop.operating_point(run_folder(corner, "operating_point"))
    print(f"# operating point: code {point.code}, VCTRL {point.vctrl:.4f} V at {corner.temp:g} C")

    # the ammeters serve only the corner runs' power figures, so the samples go without them
    results = parallel(lambda sequence: sequence_run(corner, point.code, point.vctrl, sequence,
                                                     supplies=not sample and sequence == SEQUENCES[0]), sequences)
    figures = sequence_figures(dict(zip(sequences, results)))
    figures.update({"code": point.code, "vctrl_v": point.vctrl})
    power = results[0][3]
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
