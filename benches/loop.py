"""Model and loop benches: the real-number model at the corner, or the whole transistor loop through a
phase step compared with the model on the same step."""

import itertools
import resource
import sys
import time
from dataclasses import dataclass, field

import numpy as np

import loopgain
import measure
import model
from deck import (BenchError, band_sources, control, corner_from_env, oscillator, oscillator_lines, run_bench,
                  write_deck)
from spice_run import read_wrdata, run_ngspice, run_stats

N = 32
F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
REF_RANGE = (97.5e6, 102.5e6)
PRESET_CODE = 3
STEP = 100e-12
CYCLES = 40
# pump on and REF aligned with FB for this many cycles before the step, the last few judged for quiet
LOCK_CYCLES = 5
QUIET_CYCLES = 3
STEPS_PER_CYCLE = 50
VCTRL_PROBES = (0.75, 0.95)
# a line through the probes is trusted this far outside them, because tuning curves flatten near their top
REACH = 0.1
BAND_STEP = 0.018
CODE_TRIES = 4
# 15% of the control range spare at each end
WINDOW = (0.535, 1.165)
# the cores are started by 60 fC into one tank node, which needs no knowledge of the tank's level at rest
KICK = "pulse(0 1m 0 10p 10p 50p 1)"
# the cores reach full swing within about 10 ns, and the second half of the run is measured
OSCILLATOR_RUN = 32e-9
# the closed-loop deck runs with the pump off until here, then REF is aligned with the FB edges before it;
# after the kick the tank frequency peaks near 20 ns and then falls by about 0.07% with a time constant
# near 20 ns, so at 100 ns the FB period of the last three cycles is within about 0.003% of its final value
PROBE = 100e-9
EDGE = 50e-12
# ngspice time limits, about twice the longest run seen on a loaded machine
LOOP_LIMIT = 4200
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
    output = run_ngspice(path, corner.workdir, timeout=limit)
    (corner.workdir / f"{name}.log").write_text(output)
    print(f"# {name}: operating point {stepping(output)}")
    data = read_wrdata(corner.workdir / f"{name}.txt", vectors)
    return data, output


def stepping(output):
    """How ngspice reached the operating point, from its notes."""
    if "Starting source stepping" in output:
        return "by source stepping"
    if "gmin stepping" in output:
        return "by gmin stepping"
    return "direct"


def max_step(frequency):
    return 1 / (STEPS_PER_CYCLE * frequency)


def oscillator_frequencies(corner, points):
    """Tank frequency at each (code, VCTRL) point over the second half of a short run, with the top's loads."""
    frequencies = []
    for code, vctrl in points:
        name = f"oscillator_{next(RUN_NUMBERS)}"
        body = oscillator_lines(corner, corner.vdd) + band_sources(code, corner.vdd)
        body += [f"vforce vctrl 0 {vctrl}", f"ikick 0 i_p {KICK}"]
        body += control(f"tran 2p {OSCILLATOR_RUN} 0 {max_step(REF_RANGE[1] * N):.4g}",
                        f"wrdata {name}.txt v(i_p) v(i_n)")
        data, _ = simulate(corner, name, body, ["v(i_p)", "v(i_n)"], top=False, limit=OSCILLATOR_LIMIT)
        tank = data["v(i_p)"] - data["v(i_n)"]
        frequencies.append(measure.mean_frequency(data["time"], tank, 0.0, OSCILLATOR_RUN / 2, OSCILLATOR_RUN))
    return frequencies


def operating_point(corner, frequency_at=oscillator_frequencies):
    """Code and VCTRL for the target inside the lock window, and the gain there.

    The preset code is tried first. A VCTRL outside the probes' reach is run before it is used, and
    the target is then taken only between two runs. Another code is chosen from the band step.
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

        # the curve flattens towards both ends of the control range, so a line that leaves the window
        # before the target shows a code that cannot reach it
        if WINDOW[0] <= vctrl <= WINDOW[1]:
            near, f_near = (high, f_high) if vctrl > high else (low, f_low)
            (f_far,) = run((code, vctrl))
            if min(f_far, f_near) <= F_TARGET <= max(f_far, f_near):
                kvco = slope(code, near, f_near, vctrl, f_far)
                return OperatingPoint(code, near + (F_TARGET - f_near) / kvco, F_TARGET, kvco, runs)

        # code 0 is the fastest band, so a band too fast needs a higher code
        codes = np.log((f_low + f_high) / 2 / F_TARGET) / np.log(1 + BAND_STEP)
        step = int(round(codes)) or (1 if vctrl > high else -1)
        following = min(max(code + step, 0), 7)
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
            "xbias vdd 0 vdd ib1 ib2 ib3 ib4 ib5 ibcp vtail vmid vvar bias",
            "* consumers of the other bias outputs",
            *[f"rconsumer{k} ib{k} 0 12k" for k in range(1, 6)],
            "xcp vdd 0 ibcp up upb dn dnb vdd 0 vmid out cp",
            f"vsupply vdd 0 {vdd}",
            f"vup up 0 {up}", f"vupb upb 0 {vdd - up}",
            f"vdn dn 0 {dn}", f"vdnb dnb 0 {vdd - dn}",
            f"vout out 0 {vctrl}",
            *control("op", f"wrdata pump_{name}.txt i(vout)"),
        ]
        data, _ = simulate(corner, f"pump_{name}", body, ["i(vout)"], top=False)
        currents[name] = float(data["i(vout)"][0])
    # current into the pinned source: the up current enters it, the down current leaves it
    if currents["up"] <= 0 or currents["dn"] >= 0:
        raise BenchError(f"pump currents have the wrong sign: up {currents['up']:.3e} A, dn {currents['dn']:.3e} A")
    return (currents["up"] - currents["dn"]) / 2


def filter_impedance(corner, code, vctrl):
    """Transimpedance from the pump node to VCTRL, with both cores loading VCTRL."""
    vdd = corner.vdd
    body = [
        "xbias vdd 0 vdd ibi ibq ib3 ib4 ib5 ib6 vtail vmid vvar bias",
        *[f"rconsumer{k} ib{k} 0 12k" for k in range(3, 7)],
        *oscillator("ibi", "ibq"),
        "xfilter 0 pump vctrl loop_filter",
        f"vsupply vdd 0 {vdd}",
        *band_sources(code, vdd),
        "* the pump's output resistance is left out; 1 Gohm only sets the DC level",
        f"vlevel level 0 {vctrl}", "rlevel level pump 1g",
        "iinject 0 pump dc 0 ac 1",
        *control("ac dec 40 10k 1g", "wrdata impedance.txt v(vctrl)"),
    ]
    data, _ = simulate(corner, "impedance", body, ["v(vctrl)"], top=False)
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
    return lines


def alignment(vdd):
    """Control lines that take the FB period at the probe and set REF, CP_EN and the step from it."""
    half = vdd / 2
    since = (PROBE - 3.1 * T_REF) * 1e9
    return [
        f"meas tran fb_first when v(fb)={half} rise=1 td={since:.4f}n",
        f"meas tran fb_third when v(fb)={half} rise=3 td={since:.4f}n",
        "let period = (fb_third - fb_first) / 2 * 1e9",
        "let first = fb_third * 1e9 + 2 * period",
        "let cp_on = first + 0.5 * period",
        f"let step_at = first + {LOCK_CYCLES + 0.75} * period",
        f"let finish = (first + {LOCK_CYCLES + CYCLES + 1.3} * period - {STEP * 1e9}) * 1e-9",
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


LOOP_VECTORS = ["v(ref)", "v(fb)", "v(xtop.i_p)", "v(xtop.i_n)", "v(xtop.up)", "v(xtop.dn)", "v(xtop.vcp)",
                "v(vctrl)", "i(vsupply)"]


def closed_loop(corner, code, vctrl, frequency):
    """Pump off until the probe, then REF aligned with FB and the pump on, then the step."""
    # a generous end, because the run itself stops after the last REF cycle
    bound = PROBE + (LOCK_CYCLES + CYCLES + 4) / REF_RANGE[0]
    body = top_lines(corner, code, vctrl)
    body += control(f"stop when time = {PROBE}",
                    f"tran 2p {bound:.6g} 0 {max_step(frequency * 1.01):.4g}",
                    *alignment(corner.vdd),
                    "rusage all",
                    "wrdata loop.txt " + " ".join(LOOP_VECTORS))
    # ngspice reports elapsed time only, so CPU time is taken from the child's usage
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    data, output = simulate(corner, "loop", body, LOOP_VECTORS, limit=LOOP_LIMIT)
    wall = time.monotonic() - wall
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (used.ru_utime - cpu.ru_utime) + (used.ru_stime - cpu.ru_stime)
    return LoopRun(data, cpu_seconds, run_stats(output)["time_points"], wall)


def evaluate(corner, run, kvco):
    """Lock, power and the phase error of every cycle from the step on."""
    vdd = corner.vdd
    data = run.data
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    expected = LOCK_CYCLES + CYCLES + 2
    if ref.size != expected:
        raise BenchError(f"{ref.size} REF edges in the loop run, expected {expected}")
    period = float(np.median(np.diff(ref)))
    if not REF_RANGE[0] <= 1 / period <= REF_RANGE[1]:
        raise BenchError(f"FB ran at {1 / period / 1e6:.2f} MHz at the probe, outside the reference range")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    vco = measure.crossings(t, data["v(xtop.i_p)"] - data["v(xtop.i_n)"], 0.0, "rise")
    errors = measure.phase_errors(ref, fb, period)
    step = measure.step_figures(errors, LOCK_CYCLES + 1, QUIET_CYCLES, CYCLES)
    response = step["response"]

    after = ref[LOCK_CYCLES + 1:]
    cycles = measure.cycles_between(vco, after)

    # PFD: up wider than dn speeds the oscillator up
    window = period / 2
    starts = np.minimum(after[:-1], after[:-1] + response) - 0.5e-9
    up = measure.high_time(t, data["v(xtop.up)"], vdd / 2, starts, window)
    dn = measure.high_time(t, data["v(xtop.dn)"], vdd / 2, starts, window)

    # the correction's sign is judged about the error at which the detector's net output is zero,
    # because its REF and FB paths differ by about 10 ps and the loop settles there
    balance = measure.detector_balance(response, up - dn)
    detector = measure.lock_report(response, cycles, up - dn, balance=balance)

    # pump and filter: the step of the pump node over the pulses, in the sense of frequency
    before = np.interp(starts, t, data["v(xtop.vcp)"])
    later = np.interp(starts + 2.5e-9, t, data["v(xtop.vcp)"])
    pump = measure.lock_report(response, cycles, np.sign(kvco) * (later - before), min_error=30e-12,
                              balance=balance)

    power = -measure.time_average(t, data["i(vsupply)"], ref[-11], ref[-1]) * vdd
    vctrl = np.interp(ref, t, data["v(vctrl)"])
    quiet = vctrl[LOCK_CYCLES + 1 - QUIET_CYCLES - 1:LOCK_CYCLES + 1]
    with open(corner.workdir / "cycles.csv", "w") as table:
        table.write("cycle,ref_s,error_s,vctrl_v\n")
        for k, (edge, error, level) in enumerate(zip(ref[:-1], errors[:-1], vctrl[:-1])):
            table.write(f"{k - LOCK_CYCLES - 1},{edge:.6e},{error:.6e},{level:.6f}\n")
    return {
        "locked": int(detector["locked"] and pump["locked"]),
        "final_error_ps": detector["final_error_ps"],
        "worst_last_error_ps": detector["worst_error_ps"],
        "balance_error_ps": balance * 1e12,
        "pre_step_error_ps": step["pre_step_error_ps"],
        "pre_step_vctrl_mv": float(np.ptp(quiet) * 1e3),
        "effective_step_ps": step["effective_step_ps"],
        "wrong_sign_detector": detector["wrong_sign_cycles"],
        "wrong_sign_pump": pump["wrong_sign_cycles"],
        "f_ref_mhz": 1 / period / 1e6,
        "power_mw": power * 1e3,
    }, step


def comparison_errors(step, cycles=CYCLES):
    """Transistor phase error of each REF cycle from the step on, less the settled error before it.

    The model has no detector offset and starts at zero error, so the standing error before the step
    is taken off the transistor series.
    """
    response = measure.as_series(step["response"], "response", cycles)
    return response[:cycles] - step["baseline"]


def loop_figures(corner, compare=model.step_comparison):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    point = operating_point(corner)
    icp = pump_current(corner, point.vctrl)
    frequency, impedance = filter_impedance(corner, point.code, point.vctrl)
    gain = loopgain.open_loop(frequency, impedance, icp, abs(point.kvco), N)
    crossover, margin = loopgain.crossover_margin(frequency, gain)

    run = closed_loop(corner, point.code, point.vctrl, point.frequency)
    figures, step = evaluate(corner, run, point.kvco)
    loop_used = resource.getrusage(resource.RUSAGE_CHILDREN)

    readings = {vctrl: tank for code, vctrl, tank in point.runs if code == point.code}
    figures["step_error_pct"] = compare(corner, point.code, point.vctrl, corner.temp, STEP,
                                        comparison_errors(step, CYCLES), readings)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for code, vctrl, tank in point.runs:
        print(f"# oscillator run: code {code} at {vctrl:.3f} V, {tank / 1e9:.5f} GHz")
    figures.update({
        "code": point.code,
        "vctrl_v": point.vctrl,
        "icp_ua": icp * 1e6,
        "kvco_mhz_per_v": point.kvco / 1e6,
        "crossover_mhz": crossover / 1e6,
        "margin_deg": margin,
        "oscillator_runs": len(point.runs),
        "cpu_s": run.cpu_seconds,
        "time_points": run.points,
        "ms_per_point": run.cpu_seconds / run.points * 1e3,
        "wall_s": run.wall_seconds,
        "loop_cpu_s": (loop_used.ru_utime - start.ru_utime) + (loop_used.ru_stime - start.ru_stime),
        "bench_cpu_s": (used.ru_utime - start.ru_utime) + (used.ru_stime - start.ru_stime),
    })
    return figures


BENCHES = {"model": model.model_figures, "loop": loop_figures}


def main(arguments, corner_from=corner_from_env):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        given = " ".join(arguments) or "nothing"
        raise BenchError(f"the mode must be one of {', '.join(BENCHES)}, got {given}")
    return BENCHES[arguments[0]](corner_from())


if __name__ == "__main__":
    label = f"{sys.argv[1]} bench" if sys.argv[1:2] and sys.argv[1] in BENCHES else "benches/loop.py"
    run_bench(lambda: main(sys.argv[1:]), label)
