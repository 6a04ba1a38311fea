"""Divider bench: the feedback chain alone, driven as the I tank drives it, counted over the bands."""

from dataclasses import dataclass

import numpy as np

import measure
from deck import BenchError, control, corner_from_env, run_bench, run_folder, write_deck
from spice_run import parallel, read_wrdata, run_ngspice

RATIO = 32
TEMPERATURES = (-40, 125)


@dataclass(frozen=True)
class Tank:
    low: float
    high: float
    swing: float
    common: float


# band ends and the smallest tank swing at each corner, from 16 ns runs of both extracted cores with the top's
# loads on codes 0 and 7 at VCTRL 0.40 and 1.30 V, at -40 and 125 C (the tuning module's points through signoff sim
# outside CI, commit 6d7e7d8). low is code 7 at 1.30 V and high code 0 at 0.40 V, each the further of the two
# temperatures, and swing is the smallest differential peak of the eight points, all at 125 C on code 7, with the
# common mode of that point. The table must be read again when the cores or their loads change.
TANKS = {
    "tt": Tank(low=2.88374e9, high=3.51074e9, swing=0.8074, common=0.6843),
    "ss": Tank(low=2.77468e9, high=3.41511e9, swing=0.7124, common=0.7398),
    "ff": Tank(low=2.99896e9, high=3.61309e9, swing=0.9068, common=0.6488),
    # the crossings that CI does not run (signoff/crossings/pilqa_crossings.toml), from the same runs on that
    # configuration, by the same choice
    "ss_cold": Tank(low=2.77468e9, high=3.41511e9, swing=0.7124, common=0.7398),
    "ff_hot": Tank(low=2.99977e9, high=3.61477e9, swing=0.8838, common=0.6549),
    "ff_rhigh": Tank(low=2.77710e9, high=3.44472e9, swing=0.6695, common=0.6644),
    "ss_rlow": Tank(low=2.99797e9, high=3.58275e9, swing=0.9625, common=0.7252),
}
MARGIN = 0.05

# the chain starts from its operating point with the clock already on, and its first two FB edges come early
# while the TSPC stages and the converter's self-bias settle (regular from about 12 ns at tt), so FB periods
# are judged from START on
START = 15e-9
SWEEP = 240e-9
TOP_HOLD = 30e-9
STEPS_PER_CYCLE = 50
# a period more than a quarter cycle off its ratio is a miscount, as in the loop bench's lock rule. The count is
# fractional because the chain's delay of about 1 ns moves the FB edges by about a cycle against the input edges
# over the sweep, so a count of whole edges would show one false 33. At this sweep rate the delay moves each
# count by 0.04 to 0.07 cycles.
TOLERANCE = 0.25

# only the first stage sees the input's swing, so the sensitivity runs count its output against the input,
# which settles within a few input cycles where FB would need two periods
SENSITIVITY_POINTS = 3
STAGE_RATIO = 2
STAGE_START = 4e-9
STAGE_CYCLES = 48
BISECTIONS = 5

# the bias block adds about half as much again to every time point, so each run takes the block's currents at its
# operating point at the run's temperature, and a current outside this range stops the bench
BIAS_RANGE = (20e-6, 120e-6)

FREE_RUN = 20e-9
FREE_WINDOW = 10e-9
FREE_STEP = 5e-12

# ngspice time limit for a run, a base plus a share for each simulated ns
LIMIT_BASE = 60.0
LIMIT_PER_NS = 2.0
VECTORS = ["v(clk_p)", "v(clk_n)", "v(fb)"]
STAGE_VECTORS = ["v(clk_p)", "v(clk_n)", "v(div1_p)", "v(div1_n)"]
FREE_VECTORS = ["v(div1_p)", "v(div1_n)", "v(fb)"]


def side(temp):
    return "cold" if temp < 0 else "hot"


# counting

def period_counts(input_edges, fb_edges, start, stop):
    """Input cycles in each FB period inside start to stop, with the open spans before the first and after the last.

    The counts are fractional, read from the input edges by interpolation, so that the chain's delay shows as a
    steady fraction and a missed or added input cycle as a whole one. With no FB edge in the window the whole
    window is the span before.
    """
    input_edges = measure.as_increasing(input_edges, "input edges", 2)
    fb_edges = measure.as_increasing(fb_edges, "FB edges", 0)
    if not stop > start:
        raise ValueError(f"empty window {start:.6g} to {stop:.6g} s")
    if start < input_edges[0] or stop > input_edges[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s reaches outside the input edges "
                         f"{input_edges[0]:.6g} to {input_edges[-1]:.6g} s")
    inside = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    if inside.size == 0:
        return np.array([]), float(measure.cycles_between(input_edges, [start, stop])[0]), 0.0
    spans = measure.cycles_between(input_edges, np.concatenate(([start], inside, [stop])))
    return spans[1:-1], float(spans[0]), float(spans[-1])


def miscounts(input_edges, fb_edges, start, stop, ratio=RATIO):
    """FB periods that do not hold ratio input cycles, with the counts and the largest distance of a good one.

    An open span at either end of the window longer than a period counts as one more miscount, so a FB that
    stops or never starts is caught.
    """
    counts, before, after = period_counts(input_edges, fb_edges, start, stop)
    wrong = int(np.count_nonzero(np.abs(counts - ratio) >= TOLERANCE))
    wrong += int(before >= ratio + TOLERANCE) + int(after >= ratio + TOLERANCE)
    good = counts[np.abs(counts - ratio) < TOLERANCE]
    spread = float(np.max(np.abs(good - ratio))) if good.size else float("nan")
    return wrong, counts, spread


def steady_miscounts(input_edges, output_edges, start, stop, ratio):
    """miscounts at a steady input, with one more when the periods together slip a quarter cycle or more.

    A stage that runs free near half its clock passes each period's count, but its edges walk against the
    input's, which the sum of the counts shows.
    """
    wrong, counts, _ = miscounts(input_edges, output_edges, start, stop, ratio)
    if counts.size == 0:
        return max(wrong, 1)
    return wrong + int(abs(counts.sum() - ratio * counts.size) >= TOLERANCE)


def chirp_phase(low, high, start, sweep):
    """Input phase in cycles as an ngspice expression: low until start, a linear sweep to high, then high."""
    rate = (high - low) / sweep
    into = f"min(max(time - {start:.9g}, 0), {sweep:.9g})"
    beyond = f"max(time - {start + sweep:.9g}, 0)"
    return f"({low:.9g} * time + {rate / 2:.9g} * {into} * {into} + {rate * sweep:.9g} * {beyond})"


def bisect(divides, high, steps=BISECTIONS):
    """Smallest value above zero at which divides holds, from high down by steps halvings.

    divides must hold at high. Returns the smallest value tried that held and the largest that did not, or zero
    when every value tried held.
    """
    if not high > 0:
        raise ValueError(f"bisection top {high!r}")
    if not divides(high):
        raise BenchError(f"the chain miscounts at the bisection's top, {high * 1e3:.0f} mV")
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        if divides(middle):
            high = middle
        else:
            low = middle
    return high, low


def worst_sensitivity(points):
    """Frequency and swing of the point that needs the largest swing."""
    if not points:
        raise ValueError("no sensitivity points")
    frequency, swing = max(points, key=lambda point: point[1])
    return frequency, swing


# circuit and runs

def tank_for(corner_name):
    if corner_name not in TANKS:
        raise BenchError(f"no tank table for corner {corner_name!r} (known: {', '.join(TANKS)})")
    return TANKS[corner_name]


def bias_lines(vdd):
    """The bias block as in the top, its divider outputs through ammeters, the other outputs on resistive loads."""
    consumers = ("ib_core_i", "ib_core_q", "ib_dummy", "ib_dummy2", "ib_cp")
    return [
        "xbias vdd 0 bias_en ib_core_i ib_core_q bias_div1 bias_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
        *[f"rconsumer_{name} {name} 0 12k" for name in consumers],
        "vmeter_div1 bias_div1 ib_div1 0", "vmeter_div2 bias_div2 ib_div2 0",
        f"vbiasen biasensource 0 {vdd}", "rbiasen biasensource bias_en 1k",
    ]


def chain_lines(corner, common, swing, phase, currents=None):
    """The two CML stages, converter, TSPC divider and detector as in the top, the clock from an ideal sine.

    The stages' tail references take currents as ideal sources, or the bias block itself when currents is None.
    """
    vdd = corner.vdd
    amplitude = swing / 2
    if currents is None:
        feed = bias_lines(vdd)
    else:
        feed = [f"ifeed_div1 vdd ib_div1 {currents[0]:.6g}", f"ifeed_div2 vdd ib_div2 {currents[1]:.6g}"]
    return [
        *feed,
        "xdiv1 vdd 0 ib_div1 clk_p clk_n div1_p div1_n cml_div2",
        "xdiv2 vdd 0 ib_div2 div1_p div1_n div2_p div2_n cml_div2_slow",
        "xconvert vdd 0 div2_p div2_n clk8 cml2cmos",
        "xdiv8 vdd 0 clk8 fb tspc_div8",
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "vref ref 0 0",
        f"vsupply vdd 0 {vdd}",
        f"bclkp clk_p 0 v = {common:.6g} + {amplitude:.6g} * sin(2 * pi * {phase})",
        f"bclkn clk_n 0 v = {common:.6g} - {amplitude:.6g} * sin(2 * pi * {phase})",
    ]


def limit(run):
    return LIMIT_BASE + LIMIT_PER_NS * run * 1e9


def simulate(corner, name, temp, lines, run, step, vectors):
    body = lines + [".save " + " ".join(vectors)]
    body += control(f"tran {step:.6g} {run:.9g} 0 {step:.6g}", f"wrdata {name}.txt " + " ".join(vectors))
    deck = write_deck(corner.workdir / f"{name}.sp", f"divider bench, {name.replace('_', ' ')}", corner, body,
                      temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=limit(run))
    return corner.workdir / f"{name}.txt"


OUTPUTS = {"fb": VECTORS, "stage": STAGE_VECTORS}


def edges(data, vdd, output="fb"):
    """Rising zero crossings of the differential input, and the output's rising edges: FB's at half supply or the
    first stage's differential zero crossings."""
    if output not in OUTPUTS:
        raise ValueError(f"unknown output {output!r}")
    missing = [name for name in OUTPUTS[output] if name not in data]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the run's data")
    t = data["time"]
    input_edges = measure.crossings(t, data["v(clk_p)"] - data["v(clk_n)"], 0.0, "rise")
    if output == "fb":
        return input_edges, measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    return input_edges, measure.crossings(t, data["v(div1_p)"] - data["v(div1_n)"], 0.0, "rise")


def read_edges(path, vdd, output="fb"):
    return edges(read_wrdata(path, OUTPUTS[output]), vdd, output)


def bias_currents(corner, tank, temp):
    """Currents that the bias block feeds the two stages' tail references at its operating point."""
    name = f"bias_{temp:g}"
    corner = run_folder(corner, name)
    vectors = ["i(vmeter_div1)", "i(vmeter_div2)"]
    body = chain_lines(corner, tank.common, 0.0, "0") + control("op", f"wrdata {name}.txt " + " ".join(vectors))
    deck = write_deck(corner.workdir / f"{name}.sp", f"divider bench, bias at {temp:g} C", corner, body, temp=temp,
                      top=False)
    run_ngspice(deck, corner.workdir, timeout=LIMIT_BASE)
    data = read_wrdata(corner.workdir / f"{name}.txt", vectors)
    currents = tuple(float(data[vector][0]) for vector in vectors)
    for stage, current in zip(("first", "second"), currents):
        if not BIAS_RANGE[0] < current < BIAS_RANGE[1]:
            raise BenchError(f"the bias block feeds the {stage} stage {current * 1e6:.3g} uA at {temp:g} C")
    return currents


def sweep_run(corner, tank, temp, currents):
    """Miscounts over a sweep from 5% below the lowest band to 5% above the highest, at one temperature."""
    low, high = tank.low * (1 - MARGIN), tank.high * (1 + MARGIN)
    name = f"sweep_{side(temp)}"
    corner = run_folder(corner, name)
    run = START + SWEEP + TOP_HOLD
    lines = chain_lines(corner, tank.common, tank.swing, chirp_phase(low, high, START, SWEEP), currents)
    path = simulate(corner, name, temp, lines, run, 1 / (STEPS_PER_CYCLE * high), VECTORS)
    input_edges, fb_edges = read_edges(path, corner.vdd)
    wrong, counts, spread = miscounts(input_edges, fb_edges, START, input_edges[-1])
    return wrong, counts.size, spread


def stage_run(corner, tank, temp, currents, frequency, swing, name):
    """Miscounts of the first stage at one frequency and swing over STAGE_CYCLES input cycles after its start."""
    corner = run_folder(corner, name)
    run = STAGE_START + (STAGE_CYCLES + 2) / frequency
    lines = chain_lines(corner, tank.common, swing, f"({frequency:.9g} * time)", currents)
    path = simulate(corner, name, temp, lines, run, 1 / (STEPS_PER_CYCLE * frequency), STAGE_VECTORS)
    input_edges, stage_edges = read_edges(path, corner.vdd, "stage")
    return steady_miscounts(input_edges, stage_edges, STAGE_START, input_edges[-1], STAGE_RATIO)


def sensitivity(corner, tank, currents, frequency):
    """Smallest differential swing at which the first stage still divides at one frequency, by bisection."""
    trials = iter(range(BISECTIONS + 1))

    def divides(swing):
        name = f"sensitivity_{frequency / 1e6:.0f}_{next(trials)}"
        return stage_run(corner, tank, corner.temp, currents, frequency, swing, name) == 0

    return bisect(divides, tank.swing)


def free_run(corner, tank, temp, currents):
    """Frequency of the first stage's outputs with both clock inputs held at the tank's common mode."""
    name = f"free_{side(temp)}"
    corner = run_folder(corner, name)
    lines = chain_lines(corner, tank.common, 0.0, "0", currents)
    # a start on one master node, because the balanced operating point is a still solution
    lines.append(f".ic v(xdiv1.mp)={corner.vdd - 0.3:.4g}")
    data = read_wrdata(simulate(corner, name, temp, lines, FREE_RUN, FREE_STEP, FREE_VECTORS), FREE_VECTORS)
    return measure.mean_frequency(data["time"], data["v(div1_p)"] - data["v(div1_n)"], 0.0,
                                  FREE_RUN - FREE_WINDOW, FREE_RUN)


def main():
    corner = corner_from_env()
    tank = tank_for(corner.name)
    low, high = tank.low * (1 - MARGIN), tank.high * (1 + MARGIN)
    print(f"# input: differential sine of {tank.swing * 1e3:.0f} mV peak about {tank.common:.3f} V, swept from "
          f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz over {SWEEP * 1e9:.0f} ns after {START * 1e9:.0f} ns at the "
          f"low end, then held {TOP_HOLD * 1e9:.0f} ns at the top")
    figures = {}

    temps = sorted({*TEMPERATURES, corner.temp})
    currents = dict(zip(temps, parallel(lambda temp: bias_currents(corner, tank, temp), temps)))
    for temp in temps:
        print(f"# bias at {temp:g} C: {currents[temp][0] * 1e6:.2f} uA to the first stage, "
              f"{currents[temp][1] * 1e6:.2f} uA to the second")

    results = parallel(lambda temp: sweep_run(corner, tank, temp, currents[temp]), TEMPERATURES)
    for temp, (wrong, periods, spread) in zip(TEMPERATURES, results):
        good = f"good periods within {spread:.3f} cycles of {RATIO}" if np.isfinite(spread) else "no good period"
        print(f"# {temp:g} C: {periods} FB periods judged, {wrong} miscounts, {good}")
        figures[f"miscounts_{side(temp)}"] = wrong
        figures[f"periods_{side(temp)}"] = periods
    figures["miscounts"] = sum(figures[f"miscounts_{side(temp)}"] for temp in TEMPERATURES)

    frees = parallel(lambda temp: free_run(corner, tank, temp, currents[temp]), TEMPERATURES)
    for temp, frequency in zip(TEMPERATURES, frees):
        print(f"# {temp:g} C: first stage free-running at {frequency / 1e9:.4f} GHz out "
              f"({2 * frequency / 1e9:.4f} GHz at its clock)")
        figures[f"free_running_{side(temp)}_ghz"] = frequency / 1e9

    frequencies = np.linspace(low, high, SENSITIVITY_POINTS)
    found = parallel(lambda frequency: sensitivity(corner, tank, currents[corner.temp], frequency), frequencies)
    points = list(zip(frequencies, found))
    for frequency, (swing, failed) in points:
        below = f"not at {failed * 1e3:.0f} mV" if failed > 0 else "and at every smaller swing tried"
        print(f"# sensitivity at {corner.temp:g} C, {frequency / 1e9:.4f} GHz: divides at {swing * 1e3:.0f} mV "
              f"differential peak, {below}")
    points = [(frequency, swing) for frequency, (swing, _) in points]
    frequency, swing = worst_sensitivity(points)
    figures["sensitivity_mv"] = swing * 1e3
    figures["sensitivity_worst_ghz"] = frequency / 1e9
    figures["swing_margin"] = tank.swing / swing
    return figures


if __name__ == "__main__":
    run_bench(main, "divider bench")
