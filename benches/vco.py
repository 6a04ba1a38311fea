import numpy as np

import bands
import stress
import tuning
from deck import COIL, BenchError, corner_from_env, oscillator_lines, run_bench, run_folder
from model import hold_buffer
from spice_run import parallel

TEMPERATURES = (-40, 125)
SEARCH_TEMPERATURES = (-40, 27, 125)
VCTRL_POINTS = (0.40, 0.535, 0.85, 1.165, 1.30)
CODES = range(8)
LAG_LIMITS = (45.0, 135.0)
# the search points at 27 C each start from a kick. Read at 18 ns, every one lay within 0.004% of its reading
# at 22 ns (tt run of commit b57961b).
POINT_RUN = 18e-9
WINDOW = 2e-9
# at ss and 125 C a 10 mV kick left code 7 at 0.85 V still growing at 22 ns, so the tank starts further off
KICK = 0.1
# each code's table is one run, held at 0.40 V from the kick and then stepped up through the other voltages
# code 0 runs first at the fixed step, and its fastest window, lowered by 1% a code, bounds every other
# code at the same temperature. With the step's 2% margin, check_steps passes while code c reads at least
# about (c - 2)% below code 0, against 1.4 to 2.3% a code in the bank.
CODE_FALL = 0.01


def side(temp):
    return "cold" if temp < 0 else "hot"


def watched_devices(corner):
    body = "\n".join(oscillator_lines(corner, corner.vdd)) + "\n"
    return stress.Netlist.read([corner.netlist, COIL, body]).devices(tuning.STRESSED)


def hold_levels(levels, temps):
    """Hold level at each temperature from the hold buffer's run, checked against the tables' points."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (len(temps),):
        raise BenchError(f"{levels.size} hold levels for {len(temps)} temperatures")
    found = {}
    for temp, level in zip(temps, levels):
        try:
            bands.level_points(VCTRL_POINTS, level)
        except ValueError as error:
            raise BenchError(f"at {temp:g} C: {error}") from None
        found[temp] = float(level)
    return found


def code_bound(fastest, code):
    """Highest frequency that a code can read, from code 0's fastest window at the same temperature."""
    return fastest * (1 - CODE_FALL) ** code


def run_all(jobs):
    return parallel(lambda job: job(), jobs)


def main():
    corner = corner_from_env()
    monitor = stress.Monitor(watched_devices(corner))
    figures = {}

    # hold level at each temperature
    # the search holds VCTRL at this level, which takes the place of the tables' 0.85 V point, because a
    # sixth point would lengthen every table run by 18%, while in the table it costs nothing and is
    # settled and checked as every other point is
    _, measured = hold_buffer(run_folder(corner, "hold"), SEARCH_TEMPERATURES)
    levels = hold_levels(measured, SEARCH_TEMPERATURES)
    for temp in SEARCH_TEMPERATURES:
        figures[f"hold_level_{'27' if temp == 27 else side(temp)}_v"] = levels[temp]
    points = {temp: bands.level_points(VCTRL_POINTS, levels[temp]) for temp in TEMPERATURES}

    def table(temp, code, step):
        name = f"tuning_{side(temp)}_{code}"
        holds = tuning.step_holds(points[temp])
        return tuning.stepped_holds(run_folder(corner, name), temp, code, points[temp], holds, monitor, name=name,
                                    step=step, width=WINDOW, kick=KICK)

    # the start from rest stops at 90% of the swing that the table read on the same code and control voltage,
    # in place of running on to 200 ns to find its own. The swing overshoots by 2 to 5% just after that, unwatched
    # for stress; at tt the whole 200 ns start peaked at 1.859 V against 1.869 V in the table and held runs.
    def start(temp):
        name = f"start_{side(temp)}"
        swing = readings[temp][(tuning.START_CODE, tuning.START_VCTRL)].swing
        return tuning.start_to_swing(run_folder(corner, name), temp, swing, monitor, name=name)

    # code 0 at both extremes
    readings, run_steps = {temp: {} for temp in TEMPERATURES}, {}
    results = run_all([lambda temp=temp: table(temp, 0, tuning.MAX_STEP) for temp in TEMPERATURES])
    for temp, found in zip(TEMPERATURES, results):
        readings[temp].update(found)
        run_steps[(temp, 0)] = tuning.MAX_STEP

    # the other codes, side by side
    cases = []
    for temp in TEMPERATURES:
        fastest = max(max(reading.means) for reading in readings[temp].values())
        for code in CODES[1:]:
            run_steps[(temp, code)] = tuning.step_for(code_bound(fastest, code))
            cases.append((temp, code))
    for (temp, _), found in zip(cases, run_all([lambda case=case: table(*case, run_steps[case]) for case in cases])):
        readings[temp].update(found)
    tables = {temp: np.array([[readings[temp][(code, vctrl)].frequency for vctrl in points[temp]]
                              for code in CODES]) for temp in TEMPERATURES}
    figures.update(bands.tuning_figures(tables))

    # held checks on the point furthest from settled at each extreme, and the search points at 27 C
    # the time step alone moves a trap-integrated frequency by hundredths of a percent, so a held run
    # keeps the step of the table run it checks
    checked = {temp: tuning.least_settled(readings[temp]) for temp in TEMPERATURES}

    def held(temp):
        code, vctrl = checked[temp]
        name = f"held_{side(temp)}"
        return tuning.held(run_folder(corner, name), temp, code, vctrl, monitor, name=name,
                           step=run_steps[(temp, code)], kick=KICK)

    # each search point is stepped from the faster extreme at the table point below the hold level, and
    # runs on its own so that its kick is taken from its own operating point whatever the worker count
    below = VCTRL_POINTS.index(bands.VMID) - 1

    def search(code):
        name = f"search_27_{code}"
        point = (code, levels[27])
        fastest = max(max(readings[temp][(code, points[temp][below])].means) for temp in TEMPERATURES)
        return tuning.frequencies(run_folder(corner, name), 27, [point], monitor, name=name, run=POINT_RUN,
                                  steps={point: tuning.step_for(fastest)}, width=WINDOW, kick=KICK)

    if any((tuning.START_CODE, tuning.START_VCTRL) not in readings[temp] for temp in TEMPERATURES):
        raise BenchError(f"code {tuning.START_CODE} at {tuning.START_VCTRL} V is not in the tables, "
                         "so the start has no swing to reach")
    jobs = [lambda temp=temp: start(temp) for temp in TEMPERATURES]
    jobs += [lambda temp=temp: held(temp) for temp in TEMPERATURES]
    jobs += [lambda code=code: search(code) for code in CODES]
    results = run_all(jobs)
    count = len(TEMPERATURES)
    starts = dict(zip(TEMPERATURES, results[:count]))
    held_runs = results[count:2 * count]
    readings[27] = {}
    for found in results[2 * count:]:
        readings[27].update(found)

    held_errors = []
    for temp, late in zip(TEMPERATURES, held_runs):
        code, vctrl = checked[temp]
        reading = readings[temp][(code, vctrl)]
        error, movement = tuning.held_error(reading, late)
        held_errors.append(error)
        print(f"# held at {temp} C code {code} vctrl {vctrl:.3f}: table {reading.frequency / 1e9:.5f} GHz "
              f"(last window {reading.last / 1e9:.5f}), held {late.frequency / 1e9:.5f} GHz, "
              f"held run still moving {100 * movement:.4f}%, error {100 * error:.4f}%")
    figures["held_error_pct"] = 100 * max(held_errors)

    # band search and spare
    searched = {temp: {code: readings[temp][(code, levels[temp])].frequency for code in CODES}
                for temp in SEARCH_TEMPERATURES}
    worst, results = bands.spare_from_levels(points, tables, searched, levels, TEMPERATURES)
    figures["spare_pct"] = 100 * worst.spare
    for temp in SEARCH_TEMPERATURES:
        print(f"# hold level at {temp} C: {levels[temp]:.4f} V")
    print(f"# worst spare: {worst.target / 1e9:.5f} GHz searched at {worst.search_temp:g} C keeps code {worst.code}, "
          f"which needs {worst.vctrl:.3f} V at {worst.temp:g} C")
    failed = [result for result in results if result[4]]
    figures["cal_fail_searches"] = len(failed)
    print(f"# searches: {len(results)}, CAL_FAIL in {len(failed)}")
    for search_temp, target, code, count, _ in failed:
        print(f"# CAL_FAIL: {target / 1e9:.5f} GHz searched at {search_temp:g} C keeps code {code} at {count} counts")

    # bank steps at the hold level
    steps = bands.code_steps(searched)
    figures["band_step_max_pct"] = 100 * max(values.max() for values in steps.values())
    for temp in SEARCH_TEMPERATURES:
        print(f"# steps at {temp} C, codes 0-1 to 6-7: " + " ".join(f"{100 * value:.2f}" for value in steps[temp]) + " %")

    kept = sorted({result[2] for result in results})
    ranges = [bands.gain_range(points[temp], {temp: tables[temp]}, kept) for temp in TEMPERATURES]
    figures["kvco_min_mhz_per_v"] = min(low for low, _ in ranges) / 1e6
    figures["kvco_max_mhz_per_v"] = max(high for _, high in ranges) / 1e6
    print(f"# codes kept by the search: {' '.join(str(code) for code in kept)}")

    # start from rest
    for temp in TEMPERATURES:
        figures[f"started_{side(temp)}"] = int(starts[temp] is not None)
        if starts[temp] is None:
            print(f"# no start at {temp} C: the swing stays under {tuning.START_SHARE:g} of the table's within "
                  f"{tuning.START_RUN * 1e9:.0f} ns")
        else:
            figures[f"start_ns_{side(temp)}"] = starts[temp] * 1e9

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
            print(f"# {temp} C code {code} time step {run_steps[(temp, code)] * 1e12:.3f} ps")
            for vctrl in points[temp]:
                print(f"# {temp} C code {code} vctrl {vctrl:.3f}: {readings[temp][(code, vctrl)].frequency / 1e9:.5f} GHz")
    for code in CODES:
        print(f"# search at 27 C code {code} vctrl {levels[27]:.3f}: "
              f"{readings[27][(code, levels[27])].frequency / 1e9:.5f} GHz")
    return figures


if __name__ == "__main__":
    run_bench(main, "oscillator bench")
