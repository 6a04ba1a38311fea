import resource
import time

import numpy as np

import bands
import stress
import tuning
from deck import COIL, corner_from_env, oscillator_lines, run_bench

TEMPERATURES = (-40, 125)
SEARCH_TEMPERATURES = (-40, 27, 125)
VCTRL_POINTS = (0.40, 0.535, 0.85, 1.165, 1.30)
CODES = range(8)
LAG_LIMITS = (45.0, 135.0)
# the search points at 27 C each start from a kick, and the slowest sampled (ss, 125 C, code 7 at 1.30 V)
# read 0.05% from its held value at 22 ns
POINT_RUN = 22e-9
WINDOW = 2e-9
# at ss and 125 C a 10 mV kick left code 7 at 0.85 V still growing at 22 ns, so the tank starts further off
KICK = 0.1
# each code's table is one run, held at 0.40 V from the kick and then stepped up through the other voltages.
# A step settles with a time constant near 5 ns at ss, and 9 ns after it the windows read within about 0.03%.
FIRST_HOLD = 14e-9
STEP_HOLD = 9e-9


def side(temp):
    return "cold" if temp < 0 else "hot"


def watched_devices(corner):
    body = "\n".join(oscillator_lines(corner, corner.vdd)) + "\n"
    return stress.Netlist.read([corner.netlist, COIL, body]).devices(tuning.STRESSED)


def main():
    corner = corner_from_env()
    wall = time.monotonic()
    monitor = stress.Monitor(watched_devices(corner))
    figures = {}

    # settled tuning table at both extremes, one run a code
    # frequency falls as the code rises, so each code's fastest point sets the time step of the next
    readings, run_steps = {}, {}
    for temp in TEMPERATURES:
        readings[temp], bound = {}, None
        for code in CODES:
            step = tuning.MAX_STEP if bound is None else tuning.step_for(bound)
            run_steps[(temp, code)] = step
            found = tuning.stepped(corner, temp, code, VCTRL_POINTS, monitor, name=f"tuning_{side(temp)}_{code}",
                                   first=FIRST_HOLD, after=STEP_HOLD, step=step, width=WINDOW, kick=KICK)
            readings[temp].update(found)
            bound = max(max(reading.means) for reading in found.values())

    # VMID at 27 C for the search, stepped from the faster of the two extremes at the next lower point
    lower = VCTRL_POINTS[VCTRL_POINTS.index(bands.VMID) - 1]
    points = [(code, bands.VMID) for code in CODES]
    steps = {(code, bands.VMID): tuning.step_for(max(max(readings[temp][(code, lower)].means)
                                                     for temp in TEMPERATURES)) for code in CODES}
    readings[27] = tuning.frequencies(corner, 27, points, monitor, name="search_27", run=POINT_RUN, steps=steps,
                                      width=WINDOW, kick=KICK)
    tables = {temp: np.array([[readings[temp][(code, vctrl)].frequency for vctrl in VCTRL_POINTS]
                              for code in CODES]) for temp in TEMPERATURES}
    figures.update(bands.tuning_figures(tables))

    # one held check at each extreme, on the point furthest from settled
    held_errors = []
    for temp in TEMPERATURES:
        code, vctrl = tuning.least_settled(readings[temp])
        table = readings[temp][(code, vctrl)]
        # the time step alone moves a trap-integrated frequency by hundredths of a percent, so the held
        # run keeps the step of the table run it checks
        late = tuning.held(corner, temp, code, vctrl, monitor, name=f"held_{side(temp)}",
                           step=run_steps[(temp, code)], kick=KICK)
        error, movement = tuning.held_error(table, late)
        held_errors.append(error)
        print(f"# held at {temp} C code {code} vctrl {vctrl:.3f}: table {table.frequency / 1e9:.5f} GHz "
              f"(last window {table.last / 1e9:.5f}), held {late.frequency / 1e9:.5f} GHz, "
              f"held run still moving {100 * movement:.4f}%, error {100 * error:.4f}%")
    figures["held_error_pct"] = 100 * max(held_errors)

    # band search and spare
    vmid = {temp: {code: readings[temp][(code, bands.VMID)].frequency for code in CODES}
            for temp in SEARCH_TEMPERATURES}
    worst, results = bands.varactor_spare(VCTRL_POINTS, tables, vmid, TEMPERATURES)
    figures["spare_pct"] = 100 * worst.spare
    print(f"# worst spare: {worst.target / 1e9:.5f} GHz searched at {worst.search_temp:g} C keeps code {worst.code}, "
          f"which needs {worst.vctrl:.3f} V at {worst.temp:g} C")
    failed = [result for result in results if result[4]]
    print(f"# searches: {len(results)}, CAL_FAIL in {len(failed)}")
    kept = sorted({result[2] for result in results})
    low, high = bands.gain_range(VCTRL_POINTS, tables, kept)
    figures["kvco_min_mhz_per_v"] = low / 1e6
    figures["kvco_max_mhz_per_v"] = high / 1e6
    print(f"# codes kept by the search: {' '.join(str(code) for code in kept)}")

    # start from rest
    for temp in TEMPERATURES:
        start = tuning.start_time(corner, temp, monitor, name=f"start_{side(temp)}")
        figures[f"started_{side(temp)}"] = int(start is not None)
        if start is None:
            print(f"# no steady swing at {temp} C within {tuning.START_RUN * 1e9:.0f} ns")
        else:
            figures[f"start_ns_{side(temp)}"] = start * 1e9

    # quadrature sequence on every point read
    lags = [lag for temp in readings for reading in readings[temp].values() for lag in reading.lag_deg]
    figures["q_lags_i"] = int(LAG_LIMITS[0] <= min(lags) and max(lags) <= LAG_LIMITS[1])
    print(f"# Q behind I by {min(lags):.1f} to {max(lags):.1f} degrees")

    # device stress over every run
    thin = monitor.worst()
    figures["stress_v"] = thin.volts
    print(f"# stress: {thin.describe()}")
    thick = monitor.worst(thick=True)
    if thick:
        figures["stress_thick_pct"] = 100 * thick.share
        print(f"# thick-oxide stress: {thick.describe()}")
    else:
        print(f"# no thick-oxide device among the {len(monitor.devices)} watched")

    extrapolated = sum(reading.extrapolated for temp in readings for reading in readings[temp].values())
    total = sum(len(readings[temp]) for temp in readings)
    print(f"# points settled by extrapolation: {extrapolated} of {total}, the others read in their last window")
    for temp in TEMPERATURES:
        for code in CODES:
            for vctrl in VCTRL_POINTS:
                print(f"# {temp} C code {code} vctrl {vctrl:.3f}: {readings[temp][(code, vctrl)].frequency / 1e9:.5f} GHz")
    for code in CODES:
        print(f"# search at 27 C code {code}: {readings[27][(code, bands.VMID)].frequency / 1e9:.5f} GHz")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    figures["wall_s"] = time.monotonic() - wall
    return figures


if __name__ == "__main__":
    run_bench(main, "oscillator bench")
