"""Pull bench: one core alone against the coupled pair, and the coupling's part in the pull off the tank."""

import re

import numpy as np

import iq
import loop
import measure
from deck import COIL, BenchError, band_sources, control, corner_from_env, oscillator_lines, run_bench, run_folder, write_deck
from spice_run import parallel, read_wrdata, run_ngspice

COUPLINGS = (0.6, 0.45, 0.3)
PRODUCT_COUPLING = 0.6
SWEEP = (2.6e9, 4.2e9, 801)
RUN = iq.RUNS["i_first"]
# a weaker coupling pulls the cores into quadrature more slowly. At 0.3 the phases still moved 0.35 degrees a
# window after 60 ns at tt and 0.06 degrees after 140 ns, shrinking about 7% a window.
PAIR_RUNS = {0.6: RUN, 0.45: 100e-9, 0.3: 300e-9}
WINDOW = iq.WINDOW
KICK = iq.KICK.format(delay=0)
RUN_LIMIT = 600
TANK = ["v(i_p)", "v(i_n)"]


# measurements

def resonance(frequency, admittance, near):
    """Frequency where the susceptance crosses zero from inductive to capacitive, the crossing nearest near."""
    frequency = measure.as_increasing(frequency, "frequency", 3)
    admittance = np.asarray(admittance)
    if admittance.shape != frequency.shape:
        raise ValueError(f"{admittance.size} admittances for {frequency.size} frequencies")
    susceptance = admittance.imag
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size == 0:
        raise ValueError(f"the susceptance never turns capacitive between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    found = []
    for index in rising:
        b0, b1 = susceptance[index], susceptance[index + 1]
        found.append(frequency[index] + (frequency[index + 1] - frequency[index]) * -b0 / (b1 - b0))
    found = np.asarray(found)
    return float(found[np.argmin(np.abs(found - near))])


def tank_impedance(frequency, susceptance_source, conductance_source, at):
    """Impedance 1 / (G + jB) at a frequency, with B from one admittance sweep and G from another."""
    frequency = measure.as_increasing(frequency, "frequency", 2)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.6g} Hz lies outside the sweep")
    susceptance = np.interp(at, frequency, np.asarray(susceptance_source).imag)
    conductance = np.interp(at, frequency, np.asarray(conductance_source).real)
    if not conductance > 0:
        raise ValueError(f"the tank's own conductance reads {conductance:.4g} S at {at:.6g} Hz")
    return 1 / complex(conductance, susceptance)


def tank_q(frequency, susceptance_source, conductance_source, at):
    """Loaded Q of the tank at its resonance, from the slope of the susceptance and the tank's own conductance."""
    frequency = measure.as_increasing(frequency, "frequency", 3)
    omega = 2 * np.pi * frequency
    slope = np.interp(at, frequency, np.gradient(np.asarray(susceptance_source).imag, omega))
    conductance = np.interp(at, frequency, np.asarray(conductance_source).real)
    if not (slope > 0 and conductance > 0):
        raise ValueError(f"no resonant tank at {at:.6g} Hz (slope {slope:.4g}, conductance {conductance:.4g})")
    return float(2 * np.pi * at * slope / (2 * conductance))


def amplitude(t, v, t_from, t_to):
    """Half the peak-to-peak of v over a window."""
    t, v = measure.as_waveform(t, v)
    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"no samples between {t_from:.6g} and {t_to:.6g} s")
    return float((v[inside].max() - v[inside].min()) / 2)


def coupled_coil(text, coupling, name):
    """The coil subcircuit renamed, with every coupling coefficient set to coupling."""
    if not 0 < coupling < 1:
        raise ValueError(f"coupling {coupling} outside 0 to 1")
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "coil"]]
    if len(header) != 1:
        raise ValueError(f"{len(header)} coil subcircuits")
    lines[header[0]] = re.sub(r"(?i)^\.subckt\s+coil\b", f".subckt {name}", lines[header[0]])
    ends = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".ends", "coil"]]
    if len(ends) != 1:
        raise ValueError("the coil subcircuit has no .ends coil")
    lines[ends[0]] = f".ends {name}"
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("k"):
            if len(words) < 4:
                raise ValueError(f"coupling line without a value: {line}")
            lines[index] = " ".join(words[:3] + [f"{coupling:g}"] + words[4:])
            changed += 1
    if changed == 0:
        raise ValueError("the coil has no coupling")
    return "\n".join(lines) + "\n"


# circuits

def single_core_lines(corner, running=True):
    """Core I with its coil and its tank's loads, core Q removed, I's tail gates wired to VTAIL."""
    vdd = corner.vdd
    core_current = "ib_core_i" if running else "ib_parked"
    lines = [
        "xbias vdd 0 bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
        "rconsumer_cp ib_cp 0 12k", "rconsumer_q ib_core_q 0 12k", "rconsumer_dummy ib_dummy 0 12k",
        "rconsumer_dummy2 ib_dummy2 0 12k",
        f"xcore_i vdd 0 i_p i_n vtail vtail i_ct vctrl vvar band0 band1 band2 {core_current} vco_core",
        "xcoil_i i_p i_n i_ct q_gn q_gp vtail coil",
        "xbuf0 vdd 0 i_p i_n ck0 buffer",
        "xbuf180 vdd 0 i_n i_p ck180 buffer",
        "cload0 ck0 0 50f", "cload180 ck180 0 50f",
        "xdiv1 vdd 0 ib_div1 i_p i_n div1_p div1_n cml_div2",
        "xdiv2 vdd 0 ib_div2 div1_p div1_n div2_p div2_n cml_div2_slow",
        f"vsupply vdd 0 {vdd}",
        f"vbiasen biasensource 0 {vdd}", "rbiasen biasensource bias_en 1k",
    ]
    if not running:
        # the core's reference takes no current, so its pair carries none and adds no gain to the tank
        lines += ["rconsumer_i ib_core_i 0 12k", "rparked ib_parked 0 1k"]
    return lines


def coupled_lines(corner, coil, running=("i", "q")):
    """Both cores and their loads as in the oscillator bench, on a named coil, with the cores not in running parked."""
    lines = []
    for line in oscillator_lines(corner, corner.vdd):
        words = line.split()
        if words[0] in ("xcoil_i", "xcoil_q"):
            words[-1] = coil
        core = words[0].removeprefix("xcore_")
        if words[0].startswith("xcore_") and core not in running:
            words[-2] = f"ib_parked_{core}"
            lines += [f"rconsumer_{core} ib_core_{core} 0 12k", f"rparked_{core} ib_parked_{core} 0 1k"]
        lines.append(" ".join(words))
    return lines


def write_coil(corner, coupling):
    """A copy of the coil at this coupling in the run folder, and its subcircuit name."""
    name = f"coil_{label(coupling)}"
    path = corner.workdir / f"{name}.spice"
    path.write_text(coupled_coil(COIL.read_text(), coupling, name))
    return path, name


def label(coupling):
    return f"k{coupling:g}".replace(".", "p")


def admittance_sweep(corner, name, lines, coupling=None):
    """Differential admittance into the I tank at the operating point."""
    corner = run_folder(corner, name)
    body = []
    if coupling is not None:
        path, coil = write_coil(corner, coupling)
        body.append(f".include {path}")
        lines = lines(coil)
    start, stop, points = SWEEP
    body += lines + ["iprobe i_n i_p dc 0 ac 1"]
    body += control(f"ac lin {points} {start:g} {stop:g}", f"wrdata {name}.txt v(i_p) v(i_n)")
    deck = write_deck(corner.workdir / f"{name}.sp", f"pull bench, {name.replace('_', ' ')}", corner, body,
                      temp=corner.temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=RUN_LIMIT)
    data = read_wrdata(corner.workdir / f"{name}.txt", TANK)
    return data["frequency"].real, 1 / (data["v(i_p)"] - data["v(i_n)"])


def single_core_run(corner, code, vctrl):
    """Frequency and swing of core I alone, started by a kick."""
    name = "single_core"
    corner = run_folder(corner, name)
    body = single_core_lines(corner) + band_sources(code, corner.vdd) + [f"vforce vctrl 0 {vctrl}",
                                                                        f"ikick 0 i_p {KICK}"]
    body += control(f"tran 2p {RUN} 0 {iq.STEP:.6g}", f"wrdata {name}.txt " + " ".join(TANK))
    deck = write_deck(corner.workdir / f"{name}.sp", "pull bench, one core alone", corner, body,
                      temp=corner.temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=RUN_LIMIT)
    data = read_wrdata(corner.workdir / f"{name}.txt", TANK)
    t, tank = data["time"], data["v(i_p)"] - data["v(i_n)"]
    return measure.mean_frequency(t, tank, 0.0, RUN - WINDOW, RUN), amplitude(t, tank, RUN - WINDOW, RUN)


def pair_run(corner, code, vctrl, coupling):
    """Frequency, swing and successive phases of the coupled pair from the I-first start, at one coupling."""
    name = f"pair_{label(coupling)}"
    corner = run_folder(corner, name)
    path, coil = write_coil(corner, coupling)
    body = [f".include {path}"]
    for line in iq.run_body(corner, code, vctrl, "i_first"):
        words = line.split()
        body.append(" ".join(words[:-1] + [coil]) if words[0] in ("xcoil_i", "xcoil_q") else line)
    run = PAIR_RUNS[coupling]
    body += control(f"tran 2p {run} 0 {iq.STEP:.6g}", f"wrdata {name}.txt " + " ".join(iq.VECTORS))
    deck = write_deck(corner.workdir / f"{name}.sp", f"pull bench, pair at coupling {coupling:g}", corner, body,
                      temp=corner.temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=RUN_LIMIT)
    data = read_wrdata(corner.workdir / f"{name}.txt", iq.VECTORS)
    t, tank = data["time"], data["v(i_p)"] - data["v(i_n)"]
    phases, drift = iq.settled_phases(iq.window_phases(data, corner.vdd, run))
    if iq.wrong_way(phases):
        raise BenchError(f"the pair at coupling {coupling:g} settled with CK90 ahead of CK0")
    error = iq.worst(iq.deviations(phases))
    print(f"# pair at coupling {coupling:g}: phases " + ", ".join(f"{phase:.2f}" for phase in phases)
          + f" degrees over the last {2 * WINDOW * 1e9:g} ns of {run * 1e9:g} ns, last windows {drift:.3f} degrees apart")
    return measure.mean_frequency(t, tank, 0.0, run - WINDOW, run), amplitude(t, tank, run - WINDOW, run), error


# bench

def relative_impedance(frequency, susceptance_source, conductance_source, at, resonant):
    """Tank impedance at one frequency against at its resonance, in dB, and its phase in degrees."""
    impedance = tank_impedance(frequency, susceptance_source, conductance_source, at)
    peak = tank_impedance(frequency, susceptance_source, conductance_source, resonant)
    return float(20 * np.log10(abs(impedance) / abs(peak))), float(np.degrees(np.angle(impedance)))


def main():
    corner = corner_from_env()
    point = loop.operating_point(run_folder(corner, "operating_point"))
    code, vctrl = point.code, point.vctrl
    print(f"# operating point: code {code}, VCTRL {vctrl:.4f} V at {corner.temp:g} C")
    setting = band_sources(code, corner.vdd) + [f"vforce vctrl 0 {vctrl}"]

    # core I alone with its secondary open, then the pair at each coupling with Q parked (its tail gates load
    # I's secondary but take no part), both parked (the tank's own loss), and both running
    jobs = {
        "open": lambda: admittance_sweep(corner, "ac_open", single_core_lines(corner) + setting),
        "open_parked": lambda: admittance_sweep(corner, "ac_open_parked",
                                                single_core_lines(corner, running=False) + setting),
        "alone": lambda: single_core_run(corner, code, vctrl),
    }
    sweeps = {"loaded": ("i",), "parked": (), "coupled": ("i", "q")}
    for coupling in COUPLINGS:
        for kind, running in sweeps.items():
            jobs[kind, coupling] = (lambda coupling=coupling, running=running, kind=kind: admittance_sweep(
                corner, f"ac_{kind}_{label(coupling)}",
                lambda coil: coupled_lines(corner, coil, running) + setting, coupling))
        jobs["pair", coupling] = lambda coupling=coupling: pair_run(corner, code, vctrl, coupling)
    results = dict(zip(jobs, parallel(lambda job: job(), list(jobs.values()))))

    frequency, open_running = results["open"]
    _, open_parked = results["open_parked"]
    f_alone, swing_alone = results["alone"]
    f_tank = resonance(frequency, open_running, f_alone)
    quality = tank_q(frequency, open_running, open_parked, f_tank)
    at_resonance = tank_impedance(frequency, open_running, open_parked, f_tank)
    print(f"# core I alone: tank resonance {f_tank / 1e9:.4f} GHz, loaded Q {quality:.2f}, {abs(at_resonance):.1f} "
          f"ohm differential; oscillates at {f_alone / 1e9:.4f} GHz with {swing_alone:.3f} V differential amplitude")
    figures = {
        "code": code, "vctrl_v": vctrl,
        "tank_ghz": f_tank / 1e9, "tank_q": quality, "tank_ohm": abs(at_resonance),
        "alone_ghz": f_alone / 1e9, "alone_pull_pct": 100 * (f_alone / f_tank - 1), "alone_amplitude_v": swing_alone,
    }

    for coupling in COUPLINGS:
        name = label(coupling)
        f_pair, swing, error = results["pair", coupling]
        _, loaded = results["loaded", coupling]
        _, parked = results["parked", coupling]
        _, coupled = results["coupled", coupling]
        f_loaded = resonance(frequency, loaded, f_pair)
        f_coupled = resonance(frequency, coupled, f_pair)
        loss_db, phase = relative_impedance(frequency, loaded, parked, f_pair, f_loaded)
        loaded_q = tank_q(frequency, loaded, parked, f_loaded)
        loaded_peak = abs(tank_impedance(frequency, loaded, parked, f_loaded))
        print(f"# coupling {coupling:g}: pair {f_pair / 1e9:.4f} GHz ({100 * (f_pair / f_tank - 1):+.2f}% from the "
              f"open tank), tank loaded by the other core's tail gates {f_loaded / 1e9:.4f} GHz, both cores small "
              f"signal {f_coupled / 1e9:.4f} GHz; the loaded tank has a Q of {loaded_q:.2f} and {loaded_peak:.1f} ohm "
              f"at resonance, and at the pair's frequency it is {loss_db:.2f} dB from "
              f"its peak at {phase:+.1f} degrees; amplitude {swing:.3f} V, worst I/Q deviation {error:+.3f} degrees")
        figures.update({
            f"{name}_ghz": f_pair / 1e9,
            f"{name}_pull_pct": 100 * (f_pair / f_tank - 1),
            f"{name}_loaded_tank_ghz": f_loaded / 1e9,
            f"{name}_coupled_tank_ghz": f_coupled / 1e9,
            f"{name}_loaded_tank_q": loaded_q,
            f"{name}_loaded_tank_ohm": loaded_peak,
            f"{name}_impedance_db": loss_db,
            f"{name}_tank_phase_deg": phase,
            f"{name}_amplitude_v": swing,
            f"{name}_iq_error_deg": abs(error),
        })
    return figures


if __name__ == "__main__":
    run_bench(main, "pull bench")
