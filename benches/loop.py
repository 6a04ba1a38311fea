"""Loop bench: the whole transistor loop from a preset code and VCTRL with a phase step."""

import resource
import time

import numpy as np

import loopgain
import measure
from deck import (BenchError, band_sources, control, corner_from_env, oscillator, oscillator_lines, pwl,
                  run_bench, write_deck)
from spice_run import read_wrdata, run_ngspice, run_stats

N = 32
F_REF = 100e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
PRESET_CODE = 3
STEP = 100e-12
ENABLE_LEAD = 3
CYCLES = 40
# the varactor and tail bias settle within about 80 ns of start-up
SETTLE = 80e-9
MAX_STEP = 6e-12
VCTRL_PROBES = (0.75, 0.95)
VCTRL_MIN, VCTRL_MAX = 0.40, 1.30
# 15% of the control range spare at each end
WINDOW = (0.535, 1.165)
# a 10 mV offset on one tank node at the operating point starts the cores with about 0.1 V of swing
KICK = 10e-3
# ngspice time limit of one run, about twice the closed-loop run on a loaded machine
RUN_LIMIT = 2700


def top_lines(corner, vctrl_source, cp_en_wave, ref_wave, code):
    vdd = corner.vdd
    bits = [(code >> k) & 1 for k in range(3)]
    lines = [
        "xtop vdd 0 ref ck0 ck90 ck180 ck270 fb band0 band1 band2 cp_en hold bias_en vctrl pilqa",
        f"vsupply vdd 0 {vdd}",
        "* serializer clock inputs and control logic",
        "cload0 ck0 0 50f", "cload90 ck90 0 50f", "cload180 ck180 0 50f", "cload270 ck270 0 50f",
        "cloadfb fb 0 5f",
        "* reference driver with 100 ohm output and 50 ps edges",
        f"vref refsource 0 {ref_wave}",
        "rref refsource ref 100",
        "* logic drivers",
        f"vcpen cpensource 0 {cp_en_wave}", "rcpen cpensource cp_en 1k",
        "vhold holdsource 0 0", "rhold holdsource hold 1k",
        f"vbiasen biasensource 0 {vdd}", "rbiasen biasensource bias_en 1k",
    ]
    for k, bit in enumerate(bits):
        lines += [f"vband{k} band{k}source 0 {vdd * bit}", f"rband{k} band{k}source band{k} 1k"]
    lines += vctrl_source
    lines.append(f".ic v(xtop.i_p)={vdd + KICK} v(xtop.up)=0 v(xtop.dn)=0")
    return lines


def reference_wave(edges, vdd, stop):
    """REF rising at each given edge (50% point), high for half a period, 50 ps edges."""
    ramp = 50e-12
    points = [(0.0, 0.0)]
    for rise in edges:
        start = rise - ramp / 2
        fall = start + T_REF / 2
        points += [(start, 0.0), (start + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    points = [point for point in points if point[0] < stop]
    points.append((stop, points[-1][1]))
    return pwl(points)


def simulate(corner, name, body, vectors, top=True):
    path = write_deck(corner.workdir / f"{name}.sp", f"loop bench, {name}", corner, body, top=top)
    output = run_ngspice(path, corner.workdir, timeout=RUN_LIMIT)
    data = read_wrdata(corner.workdir / f"{name}.txt", vectors)
    return data, output


def oscillator_frequency(corner, code, vctrl):
    """Free-running tank frequency at a forced VCTRL, with the oscillator's own loads only."""
    vdd = corner.vdd
    name = f"freq_{code}_{vctrl:.3f}"
    body = oscillator_lines(corner, vdd)
    body += band_sources(code, vdd)
    body += [f"vforce vctrl 0 {vctrl}", f".ic v(i_p)={vdd + KICK}"]
    body += control(f"tran 2p {SETTLE} 0 {MAX_STEP}",
                    f"wrdata {name}.txt v(i_p) v(i_n)")
    data, _ = simulate(corner, name, body, ["v(i_p)", "v(i_n)"], top=False)
    tank = data["v(i_p)"] - data["v(i_n)"]
    return measure.mean_frequency(data["time"], tank, 0.0, SETTLE - 12e-9, SETTLE)


def operating_point(corner):
    """Code and VCTRL that put the oscillator at the target inside the lock window, and the gain there.

    The preset code is tried first, then its neighbour on the side the estimate points to, as the
    band search would leave it.
    """
    code = PRESET_CODE
    tried = []
    while True:
        vctrl, kvco = code_operating_point(corner, code)
        tried.append(f"code {code} at {vctrl:.3f} V")
        if WINDOW[0] <= vctrl <= WINDOW[1]:
            return code, vctrl, kvco
        # a high VCTRL means the band is too fast, so the next code (more capacitance) is tried
        step = 1 if vctrl > WINDOW[1] else -1
        if len(tried) == 3 or not 0 <= code + step <= 7:
            raise BenchError(f"no code puts {F_TARGET / 1e9:.2f} GHz inside {WINDOW[0]} to {WINDOW[1]} V: "
                             + ", ".join(tried))
        code += step


def code_operating_point(corner, code):
    """VCTRL that puts one code at the target, and the oscillator gain there."""
    low, high = VCTRL_PROBES
    f_low = oscillator_frequency(corner, code, low)
    f_high = oscillator_frequency(corner, code, high)
    kvco = (f_high - f_low) / (high - low)
    if kvco == 0:
        raise BenchError("oscillator frequency does not move with VCTRL")
    vctrl = low + (F_TARGET - f_low) / kvco
    if not VCTRL_MIN <= vctrl <= VCTRL_MAX:
        return vctrl, kvco
    # a second point at the estimate, so that the gain is taken where the loop runs
    f_mid = oscillator_frequency(corner, code, vctrl)
    near = high if abs(high - vctrl) < abs(low - vctrl) else low
    f_near = f_high if near == high else f_low
    kvco = (f_mid - f_near) / (vctrl - near)
    return vctrl + (F_TARGET - f_mid) / kvco, kvco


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


def loop_run(corner, code, vctrl):
    """Probe the free-running FB edges, then close the loop with REF a step ahead of them."""
    vdd = corner.vdd
    preset = [f".ic v(vctrl)={vctrl} v(xtop.vcp)={vctrl}"]
    probe_stop = SETTLE + 3 * T_REF
    body = top_lines(corner, preset, "0", "0", code)
    body += control(f"tran 2p {probe_stop} 0 {MAX_STEP}", "wrdata probe.txt v(fb)")
    data, _ = simulate(corner, "probe", body, ["v(fb)"])
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    settled = [k for k in range(ENABLE_LEAD, len(fb))
               if fb[k] >= SETTLE and all(abs(fb[j] - fb[j - 1] - T_REF) < 0.02 * T_REF for j in (k - 1, k))]
    if not settled:
        raise BenchError(f"FB did not settle to {T_REF * 1e9:.0f} ns with the pump off: edges at {fb}")
    start = settled[0]

    # REF follows the probed FB edges up to the start, then runs from the phase step on
    edges = [fb[k] for k in range(start)] + [fb[start] - STEP]
    edges += [edges[-1] + k * T_REF for k in range(1, CYCLES + 1)]
    # the run ends within the last REF pulse, after its FB edge
    stop = edges[-1] + 0.3 * T_REF
    # the pump's first pulses after enable carry a charge-sharing kick, so it is enabled in lock
    # a few cycles ahead of the step
    cp_on = edges[start - ENABLE_LEAD] - 2e-9
    cp_en = pwl([(0, 0), (cp_on, 0), (cp_on + 100e-12, vdd), (stop, vdd)])
    body = top_lines(corner, preset, cp_en, reference_wave(edges, vdd, stop), code)
    vectors = ["v(ref)", "v(fb)", "v(xtop.i_p)", "v(xtop.i_n)", "v(xtop.up)", "v(xtop.dn)", "v(xtop.vcp)",
               "v(vctrl)", "i(vsupply)"]
    body += control(f"tran 2p {stop} 0 {MAX_STEP}", "rusage all", "wrdata loop.txt " + " ".join(vectors))
    # ngspice reports elapsed time only, so CPU time is taken from the child's usage
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    data, output = simulate(corner, "loop", body, vectors)
    wall = time.monotonic() - wall
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (used.ru_utime - cpu.ru_utime) + (used.ru_stime - cpu.ru_stime)
    return data, cpu_seconds, run_stats(output)["time_points"], wall, start


def evaluate(corner, data, start, kvco):
    vdd = corner.vdd
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")[start:]
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    vco = measure.crossings(t, data["v(xtop.i_p)"] - data["v(xtop.i_n)"], 0.0, "rise")
    errors = measure.phase_errors(ref, fb, T_REF)
    cycles = measure.cycles_between(vco, ref)
    errors = errors[:-1]

    # PFD: up wider than dn speeds the oscillator up
    window = T_REF / 2
    starts = np.minimum(ref[:-1], ref[:-1] + errors) - 0.5e-9
    up = measure.high_time(t, data["v(xtop.up)"], vdd / 2, starts, window)
    dn = measure.high_time(t, data["v(xtop.dn)"], vdd / 2, starts, window)
    detector = measure.lock_report(errors, cycles, up - dn)

    # pump and filter: the step of the pump node over the pulses, in the sense of frequency
    before = np.interp(starts, t, data["v(xtop.vcp)"])
    after = np.interp(starts + 2.5e-9, t, data["v(xtop.vcp)"])
    pump = measure.lock_report(errors, cycles, np.sign(kvco) * (after - before), min_error=30e-12)

    power = -measure.time_average(t, data["i(vsupply)"], ref[-11], ref[-1]) * vdd
    locked = detector["locked"] and pump["locked"]
    vctrl = np.interp(ref[:-1], t, data["v(vctrl)"])
    with open(corner.workdir / "cycles.csv", "w") as table:
        table.write("cycle,ref_s,error_s,cycles,vctrl_v\n")
        for k, (edge, error, count, level) in enumerate(zip(ref[:-1], errors, cycles, vctrl)):
            table.write(f"{k},{edge:.6e},{error:.6e},{count:.5f},{level:.6f}\n")
    return {
        "locked": int(locked),
        "final_error_ps": detector["final_error_ps"],
        "worst_last_error_ps": detector["worst_error_ps"],
        "initial_error_ps": errors[0] * 1e12,
        "wrong_sign_detector": detector["wrong_sign_cycles"],
        "wrong_sign_pump": pump["wrong_sign_cycles"],
        "power_mw": power * 1e3,
    }


def main():
    corner = corner_from_env()
    code, vctrl, kvco = operating_point(corner)
    icp = pump_current(corner, vctrl)
    frequency, impedance = filter_impedance(corner, code, vctrl)
    gain = loopgain.open_loop(frequency, impedance, icp, abs(kvco), N)
    crossover, margin = loopgain.crossover_margin(frequency, gain)

    data, cpu_seconds, points, wall, start = loop_run(corner, code, vctrl)
    figures = evaluate(corner, data, start, kvco)
    figures.update({
        "code": code,
        "vctrl_v": vctrl,
        "icp_ua": icp * 1e6,
        "kvco_mhz_per_v": kvco / 1e6,
        "crossover_mhz": crossover / 1e6,
        "margin_deg": margin,
        "cpu_s": cpu_seconds,
        "time_points": points,
        "cpu_us_per_point": cpu_seconds / points * 1e6,
        "wall_s": wall,
    })
    return figures


if __name__ == "__main__":
    run_bench(main, "loop bench")
