import math

import tuning
from deck import ROOT, BenchError, band_sources, control, corner_from_env, oscillator, run_bench, run_folder, write_deck
from spice_run import parallel, read_wrdata, run_ngspice

BIAS = ROOT / "spice" / "bias.spice"
TEMPERATURES = (-40, 125)
CODE = 0
VCTRL = 0.40
# as the oscillator bench, a 0.1 V kick so that the slowest corner settles its swing well inside the run
KICK = 0.1
# the model bench's run and windows. At tt both temperatures read within 0.007% of a 24 ns run read in 4 ns
# windows (core bench, commit b57961b).
RUN = 16e-9
WINDOW = 2e-9
# the extracted cores carry every finger as its own device, so a time point costs several times the schematic's
LIMIT_PER_NS = 40.0


def side(temp):
    return "cold" if temp < 0 else "hot"


def core_lines(corner):
    """Both cores and coils, fed by the bias block, with VCTRL through the loop filter's resistor and C2."""
    vdd = corner.vdd
    return [
        f".include {BIAS}",
        "xbias vdd 0 bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
        "rconsumer_div1 ib_div1 0 12k", "rconsumer_div2 ib_div2 0 12k", "rconsumer_dummy ib_dummy 0 12k",
        "rconsumer_dummy2 ib_dummy2 0 12k",
        "rconsumer_cp ib_cp 0 12k",
        *oscillator(),
        f"vsupply vdd 0 {vdd}",
        f"vbiasen biasensource 0 {vdd}", "rbiasen biasensource bias_en 1k",
        *band_sources(CODE, vdd),
        f"vforce vctrl_set 0 {VCTRL}", "rfilter vctrl_set vctrl 2.4k", "cfilter vctrl 0 5.6p",
    ]


def fastest(corner, temp):
    """Reading of code 0 at VCTRL 0.40 V at one temperature, from a kick off the operating point."""
    name = f"core_{side(temp)}"
    lines = core_lines(corner)
    level = tuning.tank_level(corner, temp, lines, name)
    run = RUN
    step = tuning.MAX_STEP
    body = lines + [f".ic v(i_p)={level + KICK}", ".save " + " ".join(tuning.TANK)]
    body += control(f"tran 2p {run} 0 {step:.6g}", f"wrdata {name}.txt " + " ".join(tuning.TANK))
    deck = write_deck(corner.workdir / f"{name}.sp", f"drawn cores at code {CODE} and {VCTRL} V, {temp:g} C",
                      corner, body, temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=tuning.LIMIT_BASE + LIMIT_PER_NS * run * 1e9)
    data = read_wrdata(corner.workdir / f"{name}.txt", tuning.TANK)
    reading = tuning.read_point(data, run, (CODE, VCTRL), width=WINDOW)
    tuning.check_steps(reading, step, f"{temp:g} C")
    return reading


def fmax_figures(readings):
    """fmax_ghz as the lower of the temperatures' readings, with each one apart."""
    missing = [temp for temp in TEMPERATURES if temp not in readings]
    if missing:
        raise BenchError(f"no reading at {', '.join(f'{temp:g} C' for temp in missing)}")
    figures = {}
    for temp in TEMPERATURES:
        frequency = readings[temp].frequency
        if not (math.isfinite(frequency) and frequency > 0):
            raise BenchError(f"frequency {frequency!r} at {temp:g} C")
        figures[f"fmax_{side(temp)}_ghz"] = frequency / 1e9
    figures["fmax_ghz"] = min(figures[f"fmax_{side(temp)}_ghz"] for temp in TEMPERATURES)
    return figures


def main():
    corner = corner_from_env()
    results = parallel(lambda temp: fastest(run_folder(corner, f"core_{side(temp)}"), temp), TEMPERATURES)
    readings = dict(zip(TEMPERATURES, results))
    figures = fmax_figures(readings)
    for temp, reading in readings.items():
        figures[f"swing_{side(temp)}_v"] = reading.swing
        print(f"# {temp:g} C: {reading.frequency / 1e9:.5f} GHz (last window {reading.last / 1e9:.5f}), "
              f"swing {reading.swing:.3f} V, Q behind I by {reading.lag_deg[0]:.1f} to "
              f"{reading.lag_deg[1]:.1f} degrees")
    return figures


if __name__ == "__main__":
    run_bench(main, "core bench")
