"""Model and loop benches: the real-number model at the corner, or the loop through a phase step in the
specification's two runs, compared with the model on the same step."""

import itertools
import sys
import threading
import time
from dataclasses import dataclass, field

import numpy as np

import loopgain
import measure
import model
import pump as pump_bench
import stress
from deck import (COIL, TOP, BenchError, band_sources, control, corner_from_env, oscillator, oscillator_lines,
                  run_bench, run_folder, write_deck)
from spice_run import parallel, read_wrdata, run_ngspice_usage, run_stats, workers

N = 32
F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
REF_RANGE = (97.5e6, 102.5e6)
PRESET_CODE = 3
STEP = 100e-12
# REF cycles after the step in the settling run and in the transistor run; a linear loop at the tt figures
# still holds 9.4 ps of the step 40 cycles after it and 0.5 ps after 150
CYCLES = 200
TRANSISTOR_CYCLES = 10
# the settling run rests when each of its last REST_CYCLES errors lies within REST of the detector's balance
REST_CYCLES = 8
REST = 2e-12
# pump on and REF aligned with FB for this many cycles before the step, the last few judged for quiet
LOCK_CYCLES = 1
QUIET_CYCLES = 1
STEPS_PER_CYCLE = 50
VCTRL_PROBES = (0.75, 0.95)
# the settling run's gain is a secant this wide about the operating point, because the tuning curve is
# S-shaped and the local gain reached 1.36 times the secant through the probes
LOCAL_SPAN = 0.03
# a line through the probes is trusted this far outside them, because tuning curves flatten near their top
REACH = 0.1
BAND_STEP = 0.018
CODE_TRIES = 4
# 15% of the control range spare at each end
WINDOW = (0.535, 1.165)
# the cores are started by 60 fC into one tank node, which needs no knowledge of the tank's level at rest
KICK = "pulse(0 1m 0 10p 10p 50p 1)"
# the second half of the run is measured, which reads 0.02 to 0.06% below the same cores from 16 to 32 ns
OSCILLATOR_RUN = 24e-9
# the transistor run keeps the pump off until here, then aligns REF with the FB edges before it; the cores'
# start pulls VCTRL down by 30 to 50 mV, which returns through R1 with a time constant near 20 ns, and REF
# takes FB's period at the probe, which at 100 ns is within 0.5 ps of its settled value
PROBE = 100e-9
EDGE = 50e-12
# the settling run has no tank, so its step only has to put two points on every 50 ps edge
SETTLING_STEP = 25e-12
SETTLING_START = 3e-9
# VCTRL carries the varactor gates' harmonics of the tank, so it is read as its mean over whole oscillator
# cycles that end at the REF edge
AVERAGED_CYCLES = 8
RIPPLE_HARMONICS = (2, 4)
# the ripple is read over the lock cycle before the step, once the pump pulse has settled
RIPPLE_SETTLE = 2e-9
# the divider's delay and FB's edge come from the transistor run before an early probe, once the cores have
# reached their swing (within about 10 ns of the kick at tt), so that the settling run can start while the
# rest of that run goes on
DIVIDER_PROBE = 50e-9
DIVIDER_WINDOW = 3 * T_REF
# device stress is judged from here on; before it the cores start from their kick and the detector, left free
# at the operating point, resolves a state that no power-up gives it
STRESS_FROM = 10e-9
# ngspice time limits, about twice the longest run seen on a loaded machine
LOOP_LIMIT = 2400
SETTLING_LIMIT = 2400
OSCILLATOR_LIMIT = 600
SMALL_LIMIT = 120
RUN_NUMBERS = itertools.count()


@dataclass
class OperatingPoint:
    code: int
    vctrl: float
    frequency: float
    kvco: float
    runs: list = field(default_factory=list)


def simulate(corner, name, body, vectors, top=True, limit=SMALL_LIMIT):
    path = write_deck(corner.workdir / f"{name}.sp", f"loop bench, {name}", corner, body, top=top)
    output, cpu = run_ngspice_usage(path, corner.workdir, timeout=limit)
    (corner.workdir / f"{name}.log").write_text(output)
    print(f"# {name}: operating point {stepping(output)}")
    data = read_wrdata(corner.workdir / f"{name}.txt", vectors)
    return data, output, cpu


def stepping(output):
    """How ngspice reached the operating point, from its notes."""
    if "Starting source stepping" in output:
        return "by source stepping"
    if "gmin stepping" in output:
        return "by gmin stepping"
    return "direct"


def max_step(frequency):
    return 1 / (STEPS_PER_CYCLE * frequency)


def oscillator_frequency(corner, code, vctrl):
    """Tank frequency at one (code, VCTRL) point over the second half of a short run, with the top's loads."""
    name = f"oscillator_{next(RUN_NUMBERS)}"
    corner = run_folder(corner, name)
    body = oscillator_lines(corner, corner.vdd) + band_sources(code, corner.vdd)
    body += [f"vforce vctrl 0 {vctrl}", f"ikick 0 i_p {KICK}"]
    body += control(f"tran 2p {OSCILLATOR_RUN} 0 {max_step(REF_RANGE[1] * N):.4g}",
                    f"wrdata {name}.txt v(i_p) v(i_n)")
    data, _, _ = simulate(corner, name, body, ["v(i_p)", "v(i_n)"], top=False, limit=OSCILLATOR_LIMIT)
    tank = data["v(i_p)"] - data["v(i_n)"]
    return measure.mean_frequency(data["time"], tank, 0.0, OSCILLATOR_RUN / 2, OSCILLATOR_RUN)


def oscillator_frequencies(corner, points):
    """Tank frequency at each (code, VCTRL) point, the points side by side."""
    return parallel(lambda point: oscillator_frequency(corner, *point), points)


def local_gain(code, vctrl, f_low, f_high):
    """Secant gain over LOCAL_SPAN centred on the operating point, from runs at its two ends."""
    return slope(code, vctrl - LOCAL_SPAN / 2, f_low, vctrl + LOCAL_SPAN / 2, f_high)


def operating_point(corner, frequency_at=oscillator_frequencies):
    """Code and VCTRL for the target inside the lock window, and the gain there.

    The preset code is tried first, and another code is chosen from the band step. A VCTRL outside
    the probes' reach is run before it is used, and the target is then taken only between two runs.
    """
    runs = []

    def run(*points):
        frequencies = frequency_at(corner, list(points))
        runs.extend((code, vctrl, frequency) for (code, vctrl), frequency in zip(points, frequencies))
        return frequencies

    low, high = VCTRL_PROBES
    code = PRESET_CODE
    for _ in range(CODE_TRIES):
        f_low, f_high = run((code, low), (code, high))
        kvco = slope(code, low, f_low, high, f_high)
        vctrl = low + (F_TARGET - f_low) / kvco
        if low - REACH <= vctrl <= high + REACH and WINDOW[0] <= vctrl <= WINDOW[1]:
            return OperatingPoint(code, vctrl, F_TARGET, kvco, runs)

        # code 0 is the fastest band, so a band too fast needs a higher code
        codes = int(round(np.log((f_low + f_high) / 2 / F_TARGET) / np.log(1 + BAND_STEP)))
        following = min(max(code + codes, 0), 7)

        # a code that the band step names is tried before any run past the probes, because such a
        # target sits near the flat end of this code's curve; the curve flattens towards both ends of the
        # control range, so a line that leaves the window before the target shows a code that cannot reach it
        if following == code and WINDOW[0] <= vctrl <= WINDOW[1]:
            near, f_near = (high, f_high) if vctrl > high else (low, f_low)
            (f_far,) = run((code, vctrl))
            if min(f_far, f_near) <= F_TARGET <= max(f_far, f_near):
                kvco = slope(code, near, f_near, vctrl, f_far)
                return OperatingPoint(code, near + (F_TARGET - f_near) / kvco, F_TARGET, kvco, runs)
        if following == code:
            following = min(max(code + (1 if vctrl > high else -1), 0), 7)
        if following == code:
            break
        code = following
    tried = ", ".join(f"code {c} at {v:.3f} V: {f / 1e9:.4f} GHz" for c, v, f in runs)
    raise BenchError(f"no code reaches {F_TARGET / 1e9:.2f} GHz inside {WINDOW[0]} to {WINDOW[1]} V ({tried})")


def slope(code, v1, f1, v2, f2):
    kvco = (f2 - f1) / (v2 - v1)
    if not kvco < 0:
        raise BenchError(f"code {code}: frequency does not fall with VCTRL "
                         f"({f1 / 1e9:.4f} GHz at {v1:.3f} V, {f2 / 1e9:.4f} GHz at {v2:.3f} V)")
    return kvco


def pump_current(corner, vctrl):
    """Pump up and down currents into a pinned output at the operating VCTRL."""
    vdd = corner.vdd
    currents = {}
    for name, up, dn in (("up", vdd, 0), ("dn", 0, vdd)):
        body = [
            "xbias vdd 0 vdd ib1 ib2 ib3 ib4 ib5 ib6 ibcp vtail vmid vvar bias",
            "* consumers of the other bias outputs",
            *[f"rconsumer{k} ib{k} 0 12k" for k in range(1, 7)],
            "xcp vdd 0 ibcp up upb dn dnb vdd 0 vmid out cp",
            f"vsupply vdd 0 {vdd}",
            f"vup up 0 {up}", f"vupb upb 0 {vdd - up}",
            f"vdn dn 0 {dn}", f"vdnb dnb 0 {vdd - dn}",
            f"vout out 0 {vctrl}",
            *control("op", f"wrdata pump_{name}.txt i(vout)"),
        ]
        data, _, _ = simulate(corner, f"pump_{name}", body, ["i(vout)"], top=False)
        currents[name] = float(data["i(vout)"][0])
    # current into the pinned source: the up current enters it, the down current leaves it
    if currents["up"] <= 0 or currents["dn"] >= 0:
        raise BenchError(f"pump currents have the wrong sign: up {currents['up']:.3e} A, dn {currents['dn']:.3e} A")
    return (currents["up"] - currents["dn"]) / 2


def filter_impedance(corner, code, vctrl):
    """Transimpedance from the pump node to VCTRL, with both cores loading VCTRL."""
    vdd = corner.vdd
    body = [
        "xbias vdd 0 vdd ibi ibq ib3 ib4 ib5 ib6 ib7 vtail vmid vvar bias",
        *[f"rconsumer{k} ib{k} 0 12k" for k in range(3, 8)],
        *oscillator("ibi", "ibq"),
        "xfilter 0 pump vctrl loop_filter",
        f"vsupply vdd 0 {vdd}",
        *band_sources(code, vdd),
        "* the pump's output resistance is left out; 1 Gohm only sets the DC level",
        f"vlevel level 0 {vctrl}", "rlevel level pump 1g",
        "iinject 0 pump dc 0 ac 1",
        *control("ac dec 40 10k 1g", "wrdata impedance.txt v(vctrl)"),
    ]
    data, _, _ = simulate(corner, "impedance", body, ["v(vctrl)"], top=False)
    return data["frequency"], data["v(vctrl)"]


def stimulus(vdd, first=1e6, period=10.0, step_at=1e6, cp_on=1e6):
    """REF and CP_EN for the closed-loop run, timed by DC sources that the run sets at the probe.

    Times are held in ns as volts. REF is low until a quarter period before its first edge, rises
    through vdd/2 at every edge with 50 ps ramps, and moves STEP earlier after the step time, which
    falls in its low half.
    """
    edge = EDGE * 1e9
    step = STEP * 1e9
    phase = f"(time*1e9 - v(ref_first) + {step}*(time*1e9 > v(ref_step) ? 1 : 0)) / v(ref_period)"
    fraction = f"({phase} - floor({phase}))"
    centred = f"({fraction} > 0.75 ? {fraction} - 1 : {fraction})"
    level = (f"min(1, max(0, min({centred}*v(ref_period)/{edge} + 0.5, "
             f"(0.5 - {centred})*v(ref_period)/{edge} + 0.5)))")
    return [
        "* REF timing, set at the probe",
        f"vref_first ref_first 0 {first:.9g}", f"vref_period ref_period 0 {period:.9g}",
        f"vref_step ref_step 0 {step_at:.9g}", f"vcp_on cp_on 0 {cp_on:.9g}",
        f"bref refsource 0 v = {vdd} * ({phase} > -0.25 ? {level} : 0)",
        "rref refsource ref 100",
        f"bcpen cpensource 0 v = {vdd} * min(1, max(0, (time*1e9 - v(cp_on)) / 0.1))",
        "rcpen cpensource cp_en 1k",
    ]


def top_lines(corner, code, vctrl):
    vdd = corner.vdd
    lines = [
        "xtop vdd 0 ref ck0 ck90 ck180 ck270 fb band0 band1 band2 cp_en hold bias_en vctrl pilqa",
        f"vsupply vdd 0 {vdd}",
        "* serializer clock inputs and control logic",
        "cload0 ck0 0 50f", "cload90 ck90 0 50f", "cload180 ck180 0 50f", "cload270 ck270 0 50f",
        "cloadfb fb 0 5f",
        *stimulus(vdd),
        "vhold holdsource 0 0", "rhold holdsource hold 1k",
        f"vbiasen biasensource 0 {vdd}", "rbiasen biasensource bias_en 1k",
    ]
    for k in range(3):
        lines += [f"vband{k} band{k}source 0 {vdd * ((code >> k) & 1)}", f"rband{k} band{k}source band{k} 1k"]
    # the detector is left free at the start, because up and dn held low fought its outputs and stopped
    # source stepping at ff; the first REF edge resets it before the pump is enabled
    lines += [f".ic v(vctrl)={vctrl} v(xtop.vcp)={vctrl}", f"ikick 0 xtop.i_p {KICK}"]
    # with the dummy's copy of both divider stages the top's transient operating point at ff failed in source
    # stepping on either solver; 1 TOhm from every node to ground, about 2 pA a node, lets source stepping finish
    return lines + [".option rshunt=1e12"]


def alignment(vdd, cycles):
    """Control lines that take the FB period at the probe and set REF, CP_EN and the step from it."""
    half = vdd / 2
    since = (PROBE - 3.1 * T_REF) * 1e9
    # the first REF edge is the next FB edge at least 1 ns after the probe, so REF is still low when the
    # run resumes there
    return [
        f"meas tran fb_first when v(fb)={half} rise=1 td={since:.4f}n",
        f"meas tran fb_third when v(fb)={half} rise=3 td={since:.4f}n",
        "let period = (fb_third - fb_first) / 2 * 1e9",
        "let first = fb_third * 1e9 + period",
        f"if first < {PROBE * 1e9 + 1:.4f}",
        "let first = first + period",
        "end",
        "let cp_on = first + 0.5 * period",
        f"let step_at = first + {LOCK_CYCLES + 0.75} * period",
        f"let finish = (first + {LOCK_CYCLES + cycles + 1.3} * period - {STEP * 1e9}) * 1e-9",
        "echo \"alignment period $&period ns, first REF edge $&first ns\"",
        "alter vref_period dc = $&period",
        "alter vref_first dc = $&first",
        "alter vcp_on dc = $&cp_on",
        "alter vref_step dc = $&step_at",
        "stop when time = $&finish",
        "resume",
    ]


@dataclass
class LoopRun:
    data: dict
    cpu_seconds: float
    points: int
    wall_seconds: float
    output: str = ""


LOOP_VECTORS = ["v(ref)", "v(fb)", "v(xtop.i_p)", "v(xtop.i_n)", "v(xtop.up)", "v(xtop.dn)", "v(xtop.vcp)",
                "v(vctrl)", "i(vsupply)"]
# the divider chain from the tank to FB
CHAIN_VECTORS = ["v(xtop.i_p)", "v(xtop.i_n)", "v(xtop.div1_p)", "v(xtop.div1_n)", "v(xtop.div2_p)",
                 "v(xtop.div2_n)", "v(xtop.clk8)", "v(fb)"]
SETTLING_VECTORS = ["v(ref)", "v(fb)", "v(advance)", "v(up)", "v(dn)", "v(vcp)", "v(vctrl)", "v(xfilter.zero)"]
# nominal filter capacitors, which weight the nodes of the stored charge; the varactor gates are added to C3
FILTER_WEIGHTS = {"v(xfilter.zero)": 200e-12, "v(vcp)": 5.6e-12, "v(vctrl)": 0.5e-12}
# the stored charge is read this long before each REF edge, after the last pulse has ended
CHARGE_LEAD = 0.5e-9
PROBE_DATA = "probe.txt"
PROBE_DONE = "probe.done"
# the settling run waits for the transistor run's probe, checking once a second
PROBE_POLL = 1.0


def timed(corner, name, body, vectors, limit):
    wall = time.monotonic()
    data, output, cpu = simulate(corner, name, body, vectors, limit=limit)
    wall = time.monotonic() - wall
    return LoopRun(data, cpu, run_stats(output)["time_points"], wall, output)


def top_monitor(corner, body):
    """Peak voltage across every transistor of the top."""
    netlist = stress.Netlist.read([corner.netlist, COIL, TOP, "\n".join(body)])
    return stress.Monitor(netlist.devices(["xtop"]))


def closed_loop(corner, code, vctrl, frequency, monitor=None, start=None, cycles=TRANSISTOR_CYCLES):
    """Whole transistor top: pump off until the probe, then REF aligned with FB and the pump on, then the step.

    The divider chain is written out at DIVIDER_PROBE, before the probe.
    """
    # a generous end, because the run itself stops after the last REF cycle
    bound = PROBE + (LOCK_CYCLES + cycles + 4) / REF_RANGE[0]
    body = top_lines(corner, code, vctrl)
    saved = sorted(set(LOOP_VECTORS + CHAIN_VECTORS) - {"i(vsupply)"})
    body += [".save i(vsupply) " + " ".join(saved)]
    if monitor:
        body += monitor.save_lines()
    body += control(f"stop when time = {DIVIDER_PROBE}",
                    f"stop when time = {PROBE}",
                    f"tran 2p {bound:.6g} 0 {max_step(frequency * 1.01):.4g}",
                    f"wrdata {PROBE_DATA} " + " ".join(CHAIN_VECTORS),
                    f"print length(time) > {PROBE_DONE}",
                    "resume",
                    *alignment(corner.vdd, cycles),
                    "rusage all",
                    "wrdata loop.txt " + " ".join(LOOP_VECTORS),
                    *(monitor.window_commands("loop.stress", after=STRESS_FROM) if monitor else []),
                    *(start.window_commands("start.stress", before=STRESS_FROM) if start else []))
    run = timed(corner, "loop", body, LOOP_VECTORS, LOOP_LIMIT)
    if monitor:
        monitor.take(read_text(corner.workdir / "loop.stress"), "transistor run")
    if start:
        start.take(read_text(corner.workdir / "start.stress"), "transistor run's start")
    return run


def read_text(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    return path.read_text()


def await_probe(folder, finished, polls=int(LOOP_LIMIT / PROBE_POLL), vectors=CHAIN_VECTORS, poll=PROBE_POLL):
    """The transistor run's divider chain up to the probe, once it is written."""
    for _ in range(polls):
        if (folder / PROBE_DONE).is_file():
            return read_wrdata(folder / PROBE_DATA, vectors)
        if finished.is_set():
            raise BenchError(f"the transistor run ended without writing {PROBE_DONE}")
        finished.wait(poll)
    raise BenchError(f"no {PROBE_DONE} from the transistor run after {polls} polls")


def divider_view(data, vdd, stop=DIVIDER_PROBE):
    """Divider delay at the last FB edge before stop, by the model bench's rule, and FB's edge before stop."""
    t = data["time"]
    inside = (t >= stop - DIVIDER_WINDOW) & (t <= stop)
    window = {name: values[inside] for name, values in data.items()}
    if measure.crossings(window["time"], window["v(fb)"], vdd / 2, "rise").size == 0:
        raise BenchError(f"no FB edge between {(stop - DIVIDER_WINDOW) * 1e9:.2f} and {stop * 1e9:.2f} ns")
    upto = t <= stop
    delay = model.divider_delay(t[upto], (data["v(xtop.i_p)"] - data["v(xtop.i_n)"])[upto],
                                (data["v(xtop.div1_p)"] - data["v(xtop.div1_n)"])[upto],
                                (data["v(xtop.div2_p)"] - data["v(xtop.div2_n)"])[upto],
                                data["v(xtop.clk8)"][upto], data["v(fb)"][upto], vdd)
    if not 0 < delay < T_REF / 2:
        raise BenchError(f"divider delay of {delay * 1e12:.1f} ps")
    return delay, edge_time(window["time"], window["v(fb)"], vdd)


def edge_time(t, v, vdd):
    """Full swing of a linear ramp with the median 20 to 80% rise time of v."""
    low = measure.crossings(t, v, 0.2 * vdd, "rise")
    high = measure.crossings(t, v, 0.8 * vdd, "rise")
    before = np.searchsorted(low, high) - 1
    rises = high[before >= 0] - low[before[before >= 0]]
    if rises.size == 0:
        raise BenchError("no rising edge crosses 20% and then 80% of the supply")
    rise = float(np.median(rises))
    if not 0 < rise < 1e-9:
        raise BenchError(f"20 to 80% rise of {rise * 1e12:.1f} ps")
    return rise / 0.6


def gate_load(corner, code, vctrl, frequency=model.LOAD_FREQUENCY):
    """Capacitance of both cores' varactor gates on VCTRL at the operating point."""
    sweep, _, load = model.filter_and_load(corner, (corner.temp,), (vctrl,), code, name="gates")
    capacitance = np.interp(frequency, sweep, load[0][0].imag) / (2 * np.pi * frequency)
    if not 0 < capacitance < 100e-12:
        raise BenchError(f"varactor gate load of {capacitance * 1e12:.3g} pF on VCTRL at {vctrl:.3f} V")
    return float(capacitance)


def behavioural_oscillator(vctrl, kvco, load):
    """Phase lead on a grid at the target frequency, in ps on node advance, from a line through vctrl."""
    return [
        f"cgates vctrl 0 {load:.6g}",
        f"badvance 0 advance i = {kvco:.9g} * (v(vctrl) - {vctrl:.9g}) / {F_TARGET:.9g}",
        "cadvance advance 0 1p",
        "rdrift advance 0 1e12",
    ]


def behavioural_divider(vdd, first, period, edge, delay=0.0):
    """FB from the phase on node advance: rising at first plus whole periods less the lead, in ns.

    The lead reaches FB delay seconds late, through a matched line.
    """
    lead = "v(advance)"
    lines = []
    if delay > 0:
        lead = "v(late)"
        lines = ["bcopy copy 0 v = 2 * v(advance)", "rcopy copy line 50",
                 f"tdivider line 0 late 0 z0=50 td={delay:.6g}", "rlate late 0 50"]
    phase = f"(time*1e9 + {lead}*1e-3 - {first:.9g}) / {period:.9g}"
    fraction = f"({phase} - floor({phase}))"
    centred = f"({fraction} > 0.75 ? {fraction} - 1 : {fraction})"
    level = (f"min(1, max(0, min({centred}*{period:.9g}/{edge:.6g} + 0.5, "
             f"(0.5 - {centred})*{period:.9g}/{edge:.6g} + 0.5)))")
    return lines + [f"bfb fbsource 0 v = {vdd} * {level}", "rfb fbsource fb 100", "cloadfb fb 0 5f"]


def settling_lines(corner, vctrl, kvco, load, edge, delay):
    """Bias, detector, pump and filter on transistors around a behavioural oscillator and divider.

    REF starts one period after FB's first edge, in lock.
    """
    vdd = corner.vdd
    period = N / F_TARGET * 1e9
    fb_first = SETTLING_START * 1e9
    first = fb_first + period
    consumers = ("ib_core_i", "ib_core_q", "ib_div1", "ib_div2", "ib_dummy", "ib_dummy2")
    return [
        "xbias vdd 0 bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
        *[f"rconsumer_{name} {name} 0 12k" for name in consumers],
        "xpfd vdd 0 ref fb up upb dn dnb pfd",
        "xcp vdd 0 ib_cp dn dnb up upb cp_en hold vmid vcp cp",
        "xfilter 0 vcp vctrl loop_filter",
        f"vsupply vdd 0 {vdd}",
        "* behavioural oscillator and divider",
        *behavioural_oscillator(vctrl, kvco, load),
        *behavioural_divider(vdd, fb_first, period, edge * 1e9, delay),
        *stimulus(vdd, first=first, period=period, step_at=first + (LOCK_CYCLES + 0.75) * period,
                  cp_on=first + 0.5 * period),
        "vhold holdsource 0 0", "rhold holdsource hold 1k",
        f"vbiasen biasensource 0 {vdd}", "rbiasen biasensource bias_en 1k",
        f".ic v(vctrl)={vctrl} v(vcp)={vctrl} v(advance)=0",
        "* the pump's net charge a cycle needs this tolerance at a 25 ps step",
        ".option reltol=1e-4",
    ]


def settling_run(corner, vctrl, kvco, load, edge, delay, cycles=CYCLES):
    period = N / F_TARGET
    finish = SETTLING_START + (LOCK_CYCLES + cycles + 2.3) * period - STEP
    body = settling_lines(corner, vctrl, kvco, load, edge, delay)
    body += control(f"tran 2p {finish:.6g} 0 {SETTLING_STEP:.4g}", "rusage all",
                    "wrdata settling.txt " + " ".join(SETTLING_VECTORS))
    return timed(corner, "settling", body, SETTLING_VECTORS, SETTLING_LIMIT)


def behavioural_cycles(t, advance, frequency, bounds):
    """Oscillator cycles between bounds, from the phase lead in ps on a grid at frequency."""
    t, advance = measure.as_waveform(t, advance)
    bounds = measure.as_increasing(bounds, "bounds", 2)
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError("bounds fall outside the waveform")
    lead = np.interp(bounds, t, advance) * 1e-12
    return frequency * np.diff(bounds + lead)


def cycle_average(t, v, edges, at, count=AVERAGED_CYCLES):
    """Mean of v over the count whole cycles between edges that end at the last edge at or before each time."""
    t, v = measure.as_waveform(t, v)
    edges = measure.as_increasing(edges, "edges", 2)
    at = measure.as_series(at, "at")
    if count < 1:
        raise ValueError(f"at least one cycle is needed, got {count}")
    last = np.searchsorted(edges, at, side="right") - 1
    if np.any(last < count):
        raise ValueError(f"fewer than {count} whole cycles end before {at[np.argmax(last < count)]:.6g} s")
    return np.array([measure.time_average(t, v, edges[k - count], edges[k]) for k in last])


def ripple_lines(t, v, edges, harmonics=RIPPLE_HARMONICS, points=64):
    """Peak amplitude of v at each harmonic of the cycles between edges, over those whole cycles.

    Each cycle is sampled on its own phase grid, so a period that wanders does not smear the lines, and a
    straight drift through the cycles' means is taken off first.
    """
    t, v = measure.as_waveform(t, v)
    edges = measure.as_increasing(edges, "edges", 3)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the cycles reach outside the waveform")
    if max(harmonics) * 4 > points:
        raise ValueError(f"{points} points a cycle are too few for harmonic {max(harmonics)}")
    cycles = edges.size - 1
    phase = (np.arange(cycles * points) + 0.5) / points
    values = np.interp(np.interp(phase, np.arange(edges.size), edges), t, v)
    means = values.reshape(cycles, points).mean(axis=1)
    centres = np.arange(cycles) + 0.5
    drift = np.polyfit(centres, means, 1) if cycles > 1 else (0.0, means[0])
    values = values - np.polyval(drift, phase)
    return {h: float(2 * np.abs(np.mean(values * np.exp(-2j * np.pi * h * phase)))) for h in harmonics}


def nominal_edges(t, frequency):
    """A grid of cycle edges at frequency over the waveform, for a run with no tank."""
    t = measure.as_increasing(t, "t", 2)
    return t[0] + np.arange(int((t[-1] - t[0]) * frequency) + 1) / frequency


def step_response(corner, data, prefix, cycles, count, oscillator_edges):
    """Phase error of every REF cycle, and what the detector and pump did from the step on.

    VCTRL at each REF edge is its mean over the whole oscillator cycles that end there.
    """
    vdd = corner.vdd
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    expected = LOCK_CYCLES + cycles + 2
    if ref.size != expected:
        raise BenchError(f"{ref.size} REF edges, expected {expected}")
    period = float(np.median(np.diff(ref)))
    if not REF_RANGE[0] <= 1 / period <= REF_RANGE[1]:
        raise BenchError(f"REF ran at {1 / period / 1e6:.2f} MHz, outside the reference range")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    errors = measure.phase_errors(ref, fb, period)
    step = measure.step_figures(errors, LOCK_CYCLES + 1, QUIET_CYCLES, cycles)
    response = step["response"]
    after = ref[LOCK_CYCLES + 1:]

    # PFD: up wider than dn speeds the oscillator up
    window = period / 2
    starts = np.minimum(after[:-1], after[:-1] + response) - 0.5e-9
    up = measure.high_time(t, data[f"v({prefix}up)"], vdd / 2, starts, window)
    dn = measure.high_time(t, data[f"v({prefix}dn)"], vdd / 2, starts, window)

    # pump and filter: the step of the pump node over the pulses
    before = np.interp(starts, t, data[f"v({prefix}vcp)"])
    later = np.interp(starts + 2.5e-9, t, data[f"v({prefix}vcp)"])
    return {"ref": ref, "period": period, "errors": errors, "step": step, "cycles": count(after),
            "net_width": up - dn, "pump_step": later - before,
            "vctrl": cycle_average(t, data["v(vctrl)"], oscillator_edges, ref)}


def corrections(response, kvco):
    """Sign reports of the detector and the pump about the detector's balance."""
    errors = response["step"]["response"]
    # the correction's sign is judged about the error at which the detector's net output is zero,
    # because its REF and FB paths differ by about 10 ps and the loop settles there
    balance = measure.detector_balance(errors, response["net_width"])
    detector = measure.lock_report(errors, response["cycles"], response["net_width"], balance=balance)
    pump = measure.lock_report(errors, response["cycles"], np.sign(kvco) * response["pump_step"],
                               min_error=30e-12, balance=balance)
    return balance, detector, pump


def write_cycles(path, response):
    with open(path, "w") as table:
        table.write("cycle,ref_s,error_s,vctrl_v\n")
        rows = zip(response["ref"][:-1], response["errors"][:-1], response["vctrl"][:-1])
        for k, (edge, error, level) in enumerate(rows):
            table.write(f"{k - LOCK_CYCLES - 1},{edge:.6e},{error:.6e},{level:.6f}\n")


def started_in_lock(cycles, balance, wrong_sign, expected=N, window=20e-12):
    """The transistor run's judgement: every cycle counts right, and no correction has the wrong sign."""
    cycles = measure.as_series(cycles, "cycles")
    if not np.isfinite(balance):
        raise ValueError(f"balance must be finite, got {balance}")
    return bool(np.all(np.abs(cycles - expected) < 0.25) and abs(balance) <= window and wrong_sign == 0)


def evaluate(corner, run, kvco):
    """Count, corrections and power of the transistor run, which starts in lock and takes the step."""
    data = run.data
    vco = measure.crossings(data["time"], data["v(xtop.i_p)"] - data["v(xtop.i_n)"], 0.0, "rise")
    response = step_response(corner, data, "xtop.", TRANSISTOR_CYCLES,
                             lambda bounds: measure.cycles_between(vco, bounds), vco)
    balance, detector, pump = corrections(response, kvco)
    step = response["step"]
    ref = response["ref"]
    power = -measure.time_average(data["time"], data["i(vsupply)"], ref[-11], ref[-1]) * corner.vdd
    quiet = response["vctrl"][LOCK_CYCLES + 1 - QUIET_CYCLES - 1:LOCK_CYCLES + 1]
    write_cycles(corner.workdir / "cycles.csv", response)
    ripple = lock_cycle_ripple(data, vco, ref)
    locked = started_in_lock(response["cycles"], balance, detector["wrong_sign_cycles"] + pump["wrong_sign_cycles"])
    return {
        "transistor_locked": int(locked),
        "transistor_cycles_min": float(response["cycles"].min()),
        "transistor_cycles_max": float(response["cycles"].max()),
        "transistor_final_error_ps": detector["final_error_ps"],
        "transistor_balance_ps": balance * 1e12,
        "transistor_wrong_sign_detector": detector["wrong_sign_cycles"],
        "transistor_wrong_sign_pump": pump["wrong_sign_cycles"],
        "pre_step_error_ps": step["pre_step_error_ps"],
        "pre_step_vctrl_mv": float(np.ptp(quiet) * 1e3),
        "effective_step_ps": step["effective_step_ps"],
        "f_ref_mhz": 1 / response["period"] / 1e6,
        "power_mw": power * 1e3,
        "vctrl_ripple_2f0_mv": ripple[2] * 1e3,
        "vctrl_ripple_4f0_mv": ripple[4] * 1e3,
    }, step


def lock_cycle_ripple(data, vco, ref):
    """VCTRL's lines at the tank's harmonics over the lock cycle before the step, once the pump pulse has settled."""
    start, stop = ref[LOCK_CYCLES] + RIPPLE_SETTLE, ref[LOCK_CYCLES + 1]
    edges = vco[(vco >= start) & (vco <= stop)]
    return ripple_lines(data["time"], data["v(vctrl)"], edges)


def evaluate_settling(corner, run, kvco, load):
    """Lock of the settling run by the same rule as a whole-transistor run: the last 8 of its cycles.

    Its rest is judged about the error at which the charge into the filter over a REF cycle is zero, read
    from the stored charge before each REF edge after the step, the varactor gates' load beside C3.
    """
    data = run.data
    response = step_response(corner, data, "", CYCLES,
                             lambda bounds: behavioural_cycles(data["time"], data["v(advance)"], F_TARGET, bounds),
                             nominal_edges(data["time"], F_TARGET))
    balance, detector, pump = corrections(response, kvco)
    write_cycles(corner.workdir / "settling_cycles.csv", response)
    weights = dict(FILTER_WEIGHTS)
    weights["v(vctrl)"] += load
    samples = response["ref"][LOCK_CYCLES + 1:] - CHARGE_LEAD
    errors = response["step"]["response"]
    rest = charge_balance(errors, charge_steps(data["time"], data, weights, samples)[:errors.size], kvco)
    return response["step"], {
        "settling_locked": int(detector["locked"] and pump["locked"]),
        "settling_final_error_ps": detector["final_error_ps"],
        "settling_worst_last_error_ps": detector["worst_error_ps"],
        "settling_balance_ps": balance * 1e12,
        "settling_wrong_sign_detector": detector["wrong_sign_cycles"],
        "settling_wrong_sign_pump": pump["wrong_sign_cycles"],
        "settling_effective_step_ps": response["step"]["effective_step_ps"],
        "settling_charge_balance_ps": rest * 1e12,
        "settling_rest_ps": rest_error(errors, rest) * 1e12,
        "settling_rest_width_ps": rest_error(errors, balance) * 1e12,
    }


def charge_steps(t, nodes, weights, samples):
    """Change of the charge held on the weighted nodes between successive sample times."""
    for name, weight in weights.items():
        if not weight > 0:
            raise ValueError(f"weight {weight} of {name} is not positive")
    return np.diff(pump_bench.stored_charge(t, nodes, weights, sum(weights.values()), samples))


def charge_balance(errors, steps, kvco):
    """Phase error at which the pump's net charge a cycle is zero, where the loop comes to rest.

    The detector's balance is where its pulse widths match, and the pump's own offset can put the point
    where its charges cancel elsewhere, so the rest is judged about both.
    """
    return measure.detector_balance(errors, np.sign(kvco) * measure.as_series(steps, "charge steps"))


def rest_error(errors, balance, count=REST_CYCLES):
    """Largest distance of the last count errors from a balance."""
    errors = measure.as_series(errors, "errors", count)
    if not np.isfinite(balance):
        raise ValueError(f"balance must be finite, got {balance}")
    return float(np.max(np.abs(errors[-count:] - balance)))


def run_difference(first, second, step=STEP, cycles=TRANSISTOR_CYCLES):
    """Largest difference between two runs' responses to the same step over their shared cycles, in percent of it."""
    if not step > 0:
        raise ValueError(f"step must be positive, got {step}")
    difference = comparison_errors(first, cycles) - comparison_errors(second, cycles)
    return float(np.max(np.abs(difference)) / step * 100)


def comparison_errors(step, cycles=CYCLES):
    """Phase error of each REF cycle from the step on, less the settled error before it.

    The model has no detector offset and starts at zero error, so the standing error before the step
    is taken off the simulated series.
    """
    response = measure.as_series(step["response"], "response", cycles)
    return response[:cycles] - step["baseline"]


@dataclass
class Beside:
    icp: float
    frequency: np.ndarray
    impedance: np.ndarray
    load: float
    kvco: float
    secant: tuple
    delay: float
    edge: float
    settling: LoopRun


def beside_runs(corner, point, finished):
    """Everything that does not need the whole transistor run: pump, filter, gates, local gain, settling run."""
    jobs = [
        lambda: pump_current(run_folder(corner, "pump"), point.vctrl),
        lambda: filter_impedance(run_folder(corner, "impedance"), point.code, point.vctrl),
        lambda: gate_load(run_folder(corner, "gates"), point.code, point.vctrl),
        lambda: oscillator_frequency(corner, point.code, point.vctrl - LOCAL_SPAN / 2),
        lambda: oscillator_frequency(corner, point.code, point.vctrl + LOCAL_SPAN / 2),
    ]
    icp, (frequency, impedance), load, f_low, f_high = parallel(lambda job: job(), jobs, max(1, workers() - 1))
    kvco = local_gain(point.code, point.vctrl, f_low, f_high)

    delay, edge = divider_view(await_probe(corner.workdir, finished), corner.vdd)
    settling = settling_run(run_folder(corner, "settling"), point.vctrl, kvco, load, edge, delay)
    return Beside(icp, frequency, impedance, load, kvco, (f_low, f_high), delay, edge, settling)


def loop_figures(corner, compare=model.step_comparison):
    point = operating_point(corner)
    body = top_lines(corner, point.code, point.vctrl)
    monitor = top_monitor(corner, body)
    start = stress.Monitor(monitor.devices, prefix="start")

    # the settling run starts once the transistor run has passed its divider probe, and the model takes the
    # transistor run's step while the settling run goes on
    finished = threading.Event()
    readings = {vctrl: tank for code, vctrl, tank in point.runs if code == point.code}

    def transistor():
        try:
            run = closed_loop(corner, point.code, point.vctrl, point.frequency, monitor, start)
        finally:
            finished.set()
        figures, step = evaluate(corner, run, point.kvco)
        figures["step_error_pct"] = compare(corner, point.code, point.vctrl, corner.temp, STEP,
                                            comparison_errors(step, TRANSISTOR_CYCLES), readings)
        return run, figures, step

    (run, figures, step), beside = parallel(lambda job: job(),
                                            [transistor, lambda: beside_runs(corner, point, finished)])
    settling_step, settled = evaluate_settling(corner, beside.settling, beside.kvco, beside.load)
    figures.update(settled)
    figures["locked"] = int(figures["settling_locked"] and figures["transistor_locked"])
    figures["settling_vs_transistor_pct"] = run_difference(settling_step, step)

    gain = loopgain.open_loop(beside.frequency, beside.impedance, beside.icp, abs(point.kvco), N)
    crossover, margin = loopgain.crossover_margin(beside.frequency, gain)

    worst = monitor.worst()
    figures["stress_v"] = worst.volts
    blocks = block_stress(monitor)

    for code, vctrl, tank in point.runs:
        print(f"# oscillator run: code {code} at {vctrl:.3f} V, {tank / 1e9:.5f} GHz")
    low, high = beside.secant
    print(f"# local gain: code {point.code}, {low / 1e9:.5f} GHz at {point.vctrl - LOCAL_SPAN / 2:.4f} V and "
          f"{high / 1e9:.5f} GHz at {point.vctrl + LOCAL_SPAN / 2:.4f} V")
    print(f"# settling run: behavioural oscillator at {beside.kvco / 1e6:.1f} MHz/V through "
          f"{F_TARGET / 1e9:.2f} GHz at {point.vctrl:.4f} V, gates {beside.load * 1e12:.3f} pF on VCTRL, "
          f"divider delay {beside.delay * 1e12:.1f} ps and FB edge {beside.edge * 1e12:.1f} ps from the transistor "
          f"run up to {DIVIDER_PROBE * 1e9:g} ns; bias, detector, pump and filter on transistors")
    print(f"# locked: settling run ({CYCLES} REF cycles after the step) and transistor run "
          f"({TRANSISTOR_CYCLES} REF cycles after the step, count and sign of every correction)")
    print(f"# settling_rest_ps: settling run, the last {REST_CYCLES} REF cycles against the error at which the pump's "
          "net charge a cycle is zero (settling_rest_width_ps against the detector's balance)")
    print(f"# settling_vs_transistor_pct: the two runs' errors less their errors before the step, "
          f"{TRANSISTOR_CYCLES} REF cycles from the step")
    print(f"# vctrl: mean over the {AVERAGED_CYCLES} oscillator cycles before each REF edge; ripple lines from the "
          "transistor run's lock cycle before the step")
    print("# power_mw: transistor run, the last 10 REF cycles")
    print(f"# step_error_pct: model against the transistor run, {TRANSISTOR_CYCLES} REF cycles from the step")
    print(f"# stress from {STRESS_FROM * 1e9:g} ns: {worst.describe()}")
    for name, found in blocks:
        print(f"# stress in {name}: {found.describe()}")
    print(f"# stress before {STRESS_FROM * 1e9:g} ns, not judged: {start.worst().describe()}")
    figures.update({
        "code": point.code,
        "vctrl_v": point.vctrl,
        "icp_ua": beside.icp * 1e6,
        "kvco_mhz_per_v": point.kvco / 1e6,
        "local_kvco_mhz_per_v": beside.kvco / 1e6,
        "crossover_mhz": crossover / 1e6,
        "margin_deg": margin,
        "oscillator_runs": len(point.runs) + 2,
        "settling_gate_load_pf": beside.load * 1e12,
        "settling_fb_edge_ps": beside.edge * 1e12,
        "divider_delay_ps": beside.delay * 1e12,
        "cpu_s": run.cpu_seconds,
        "time_points": run.points,
        "ms_per_point": run.cpu_seconds / run.points * 1e3,
    })
    return figures


def block_stress(monitor):
    """The worst device of each instance of the top, worst first."""
    if not monitor.peaks:
        raise stress.StressError("no run was read")
    worst = {}
    for key, (volts, run) in monitor.peaks.items():
        for device, pair in monitor.pairs[key]:
            if device.thick:
                continue
            block = device.path.split(".")[1]
            if block not in worst or volts > worst[block].volts:
                worst[block] = stress.Worst(volts, device, pair, run)
    return sorted(worst.items(), key=lambda item: -item[1].volts)


BENCHES = {"model": model.model_figures, "loop": loop_figures}


def main(arguments, corner_from=corner_from_env):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        given = " ".join(arguments) or "nothing"
        raise BenchError(f"the mode must be one of {', '.join(BENCHES)}, got {given}")
    return BENCHES[arguments[0]](corner_from())


if __name__ == "__main__":
    label = f"{sys.argv[1]} bench" if sys.argv[1:2] and sys.argv[1] in BENCHES else "benches/loop.py"
    run_bench(lambda: main(sys.argv[1:]), label)
