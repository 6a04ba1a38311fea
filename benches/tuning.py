import math
import re
from dataclasses import dataclass

import numpy as np

import measure
from deck import BenchError, band_sources, control, oscillator_lines, pwl, write_deck
from spice_run import read_wrdata, run_ngspice

TANK = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]
STRESSED = ["xcore_i", "xcore_q", "xbuf0", "xbuf90", "xbuf180", "xbuf270", "xdiv1", "xdiv2", "xdummy"]

# 50 steps a cycle up to 4 GHz
MAX_STEP = 5e-12
STEPS_PER_CYCLE = 50
# a step taken from a neighbouring point's frequency keeps 2% in hand for a tuning curve that turns
STEP_MARGIN = 1.02
# a 10 mV offset on one tank node starts the cores with about 0.1 V of swing
KICK = 10e-3
# each point runs 24 ns from its own start and is read in three 4 ns windows at the end
POINT_RUN = 24e-9
WINDOW = 4e-9
WINDOWS = 3
# past this ratio of successive window steps the extrapolation multiplies noise more than tenfold
MAX_RATIO = 0.9
SLOW_RATIO = 0.95
# the held run is read in two windows at its end, and their difference shows whether it settled
HELD_RUN = 40e-9
HELD_READ = 4e-9
MIN_SWING = 0.3
# the swing must have stopped growing by the read window
SWING_DRIFT = 0.02

# a stepped run holds its first control voltage from the kick, then ramps to each later one in turn
STEP_RAMP = 0.5e-9
# A step settles with a time constant near 5 ns at ss, and 9 ns after it the windows read within about 0.03%.
# In the oscillator bench's tt run of commit b57961b the first value read at 12 ns lay within 0.02% of its
# reading at 14 ns, and the steps of 135 mV read within 0.035% of their 9 ns readings when held 7 ns, while a
# hold 1 ns shorter after a larger step moved a reading by up to 0.05%.
FIRST_HOLD = 12e-9
STEP_HOLD = 9e-9
SMALL_STEP = 0.2
SMALL_STEP_HOLD = 7e-9

# start-up needs no frequency accuracy, so it runs at about 20 steps a cycle
START_RUN = 200e-9
START_STEP = 15e-12
START_IMBALANCE = 1e-6
START_ENABLE = 1e-9
START_CODE = 7
START_VCTRL = 1.30
START_SHARE = 0.9

# ngspice time limits, about twice the runs seen on a loaded machine
LIMIT_PER_NS = 6.0
LIMIT_BASE = 60.0


@dataclass
class Reading:
    frequency: float
    last: float
    means: tuple
    extrapolated: bool
    swing: float
    lag_deg: tuple


def limit(simulated):
    return LIMIT_BASE + LIMIT_PER_NS * simulated * 1e9


def point_lines(corner, code, vctrl, bias_en=None):
    vdd = corner.vdd
    lines = oscillator_lines(corner, vdd if bias_en is None else bias_en) + band_sources(code, vdd)
    return lines + [f"vforce vctrl 0 {vctrl}"]


def tank_level(corner, temp, lines, name):
    """Operating point of the I tank's positive node, so that a kick can be given relative to it."""
    body = lines + control("op", f"print v(i_p) > {name}.op")
    deck = write_deck(corner.workdir / f"{name}_op.sp", f"oscillator operating point at {temp:g} C", corner, body,
                      temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=LIMIT_BASE)
    return printed_value(read_text(corner.workdir / f"{name}.op"), "v(i_p)")


def printed_value(text, vector):
    """The value that ngspice printed for one vector, as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(vector)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} printed values of {vector}, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{vector} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{vector} is {found[0]}")
    return value


def point_body(corner, temp, code, vctrl, monitor, name, kick=KICK):
    lines = point_lines(corner, code, vctrl)
    # the tank sits at its own level, so the kick is taken from the operating point
    lines.append(f".ic v(i_p)={tank_level(corner, temp, lines, name) + kick}")
    saves = monitor.save_lines() if monitor else []
    return lines + [".save " + " ".join(TANK), *saves]


def alter_lines(code, vctrl, vdd):
    lines = [f"alter vband{k} dc={vdd * ((code >> k) & 1)}" for k in range(3)]
    return lines + [f"alter vforce dc={vctrl}"]


def step_for(frequency):
    """Largest time step that keeps STEPS_PER_CYCLE steps in a cycle of a point no faster than frequency."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise BenchError(f"no time step for a frequency of {frequency!r}")
    return 1 / (STEPS_PER_CYCLE * STEP_MARGIN * frequency)


def check_steps(reading, step, label):
    """Fail a point whose fastest window had fewer than STEPS_PER_CYCLE steps a cycle."""
    cycle_steps = 1 / (max(reading.means) * step)
    if cycle_steps < STEPS_PER_CYCLE * (1 - 1e-9):
        raise BenchError(f"{label}: {cycle_steps:.1f} steps a cycle at a {step * 1e12:.2f} ps step, "
                         f"fewer than {STEPS_PER_CYCLE}")


def frequencies(corner, temp, points, monitor=None, name="tuning", run=POINT_RUN, steps=None, width=WINDOW,
                kick=KICK):
    """Frequency of each (code, vctrl) point, each from its own start with both held, in one ngspice run.

    steps may give a point its own largest time step in place of MAX_STEP.
    """
    points = [(int(code), float(vctrl)) for code, vctrl in points]
    if not points:
        raise BenchError("no tuning points given")
    for code, vctrl in points:
        if not 0 <= code <= 7:
            raise BenchError(f"band code {code} is outside 0 to 7")
    if steps is None:
        steps = {point: MAX_STEP for point in points}
    for code, vctrl in points:
        step = steps.get((code, vctrl))
        if step is None or not (np.isfinite(step) and step > 0):
            raise BenchError(f"code {code} at {vctrl:.3f} V: time step {step!r}")
    vdd = corner.vdd
    commands = []
    for index, (code, vctrl) in enumerate(points):
        commands += alter_lines(code, vctrl, vdd)
        commands += [f"tran 2p {run} 0 {steps[(code, vctrl)]:.6g}", f"wrdata {name}_{index}.txt " + " ".join(TANK)]
        if monitor:
            commands += monitor.commands(f"{name}_{index}.stress")
        # a second operating point from the last one's state can land on a wrong solution, so every
        # point starts from a fresh circuit
        commands += ["destroy all", "reset"]
    code, vctrl = points[0]
    body = point_body(corner, temp, code, vctrl, monitor, name, kick) + control(*commands)
    deck = write_deck(corner.workdir / f"{name}.sp", f"oscillator tuning at {temp:g} C", corner, body,
                      temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=limit(run * len(points)))
    for index, (code, vctrl) in enumerate(points):
        if monitor:
            monitor.take(read_text(corner.workdir / f"{name}_{index}.stress"), f"{name}, code {code} at {vctrl:.3f} V")

    readings = {}
    for index, point in enumerate(points):
        data = read_wrdata(corner.workdir / f"{name}_{index}.txt", TANK)
        readings[point] = read_point(data, run, point, width=width)
        check_steps(readings[point], steps[point], f"code {point[0]} at {point[1]:.3f} V")
    return readings


def step_holds(vctrls):
    """Hold of each voltage of a stepped run: the first from the kick, then each by the size of the step to it."""
    vctrls = [float(vctrl) for vctrl in vctrls]
    if not vctrls or not all(np.isfinite(vctrls)):
        raise BenchError(f"control voltages {vctrls!r}")
    steps = np.abs(np.diff(vctrls))
    return [FIRST_HOLD] + [SMALL_STEP_HOLD if step <= SMALL_STEP else STEP_HOLD for step in steps]


def hold_schedule(vctrls, holds, ramp=STEP_RAMP):
    """Control voltage corners (time, level) of a stepped run, and the time at which each voltage is read.

    Each voltage has a hold of its own, the first from the start and each later one from the end of its ramp.
    """
    vctrls = [float(vctrl) for vctrl in vctrls]
    if not vctrls:
        raise BenchError("no control voltages to step through")
    holds = [float(hold) for hold in holds]
    if len(holds) != len(vctrls):
        raise BenchError(f"{len(holds)} holds for {len(vctrls)} control voltages")
    for index, hold in enumerate(holds):
        if not (np.isfinite(hold) and hold > 0):
            raise BenchError(f"hold {index} of {hold!r} s")
    if not (np.isfinite(ramp) and ramp > 0):
        raise BenchError(f"ramp of {ramp!r} s")
    corners, stops, t = [(0.0, vctrls[0]), (holds[0], vctrls[0])], [holds[0]], holds[0]
    for vctrl, hold in zip(vctrls[1:], holds[1:]):
        t += ramp
        corners.append((t, vctrl))
        t += hold
        stops.append(t)
        corners.append((t, vctrl))
    return corners, stops


def stepped(corner, temp, code, vctrls, monitor=None, name="stepped", first=POINT_RUN, after=POINT_RUN,
            step=MAX_STEP, width=WINDOW, kick=KICK):
    """Frequency of one code at each control voltage in turn, from a single start in one ngspice run.

    The time step serves the whole run, so it must suit the fastest voltage.
    """
    if min(first, after) < WINDOWS * width:
        raise BenchError(f"code {code}: holds of {first:.3g} and {after:.3g} s leave no room for "
                         f"{WINDOWS} windows of {width:.3g} s")
    holds = [first] + [after] * (len(vctrls) - 1)
    return stepped_holds(corner, temp, code, vctrls, holds, monitor, name, step, width, kick)


def stepped_holds(corner, temp, code, vctrls, holds, monitor=None, name="stepped", step=MAX_STEP, width=WINDOW,
                  kick=KICK):
    """As stepped, with a hold of its own for each control voltage."""
    code = int(code)
    if not 0 <= code <= 7:
        raise BenchError(f"band code {code} is outside 0 to 7")
    if not (np.isfinite(step) and step > 0):
        raise BenchError(f"code {code}: time step {step!r}")
    vctrls = [float(vctrl) for vctrl in vctrls]
    if len(set(vctrls)) != len(vctrls):
        raise BenchError(f"code {code}: a control voltage is repeated in {vctrls!r}")
    corners, stops = hold_schedule(vctrls, holds)
    if min(holds) < WINDOWS * width:
        raise BenchError(f"code {code}: a hold of {min(holds):.3g} s leaves no room for {WINDOWS} windows of "
                         f"{width:.3g} s")

    commands = [f"tran 2p {stops[-1]} 0 {step:.6g}", f"wrdata {name}.txt " + " ".join(TANK)]
    if monitor:
        commands += monitor.commands(f"{name}.stress")
    body = point_body(corner, temp, code, pwl(corners), monitor, name, kick) + control(*commands)
    deck = write_deck(corner.workdir / f"{name}.sp", f"oscillator code {code} stepped at {temp:g} C", corner,
                      body, temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=limit(stops[-1]))
    if monitor:
        monitor.take(read_text(corner.workdir / f"{name}.stress"), f"{name}, code {code} stepped")
    data = read_wrdata(corner.workdir / f"{name}.txt", TANK)
    return read_steps(data, [(code, vctrl) for vctrl in vctrls], stops, step, width)


def read_steps(data, points, stops, step, width=WINDOW):
    """Reading of each point of a stepped run at its own stop, each checked against the time step."""
    if len(points) != len(stops):
        raise BenchError(f"{len(points)} points for {len(stops)} read times")
    readings = {}
    for point, stop in zip(points, stops):
        readings[point] = read_point(data, stop, point, width=width)
        check_steps(readings[point], step, f"code {point[0]} at {point[1]:.3f} V")
    return readings


def held(corner, temp, code, vctrl, monitor=None, name="held", run=HELD_RUN, width=HELD_READ, step=MAX_STEP,
         kick=KICK):
    """One point held from its start for a long run, read in its last two windows."""
    commands = [f"tran 2p {run} 0 {step:.6g}", f"wrdata {name}.txt " + " ".join(TANK)]
    if monitor:
        commands += monitor.commands(f"{name}.stress")
    body = point_body(corner, temp, code, vctrl, monitor, name, kick) + control(*commands)
    deck = write_deck(corner.workdir / f"{name}.sp", f"oscillator held at {temp:g} C", corner, body,
                      temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=limit(run))
    if monitor:
        monitor.take(read_text(corner.workdir / f"{name}.stress"), f"{name}, code {code} at {vctrl:.3f} V")
    data = read_wrdata(corner.workdir / f"{name}.txt", TANK)
    reading = read_point(data, run, (code, vctrl), windows=2, width=width)
    check_steps(reading, step, f"held code {code} at {vctrl:.3f} V")
    return reading


def held_error(table, late):
    """Table error against a held reading, widened by the held run's own movement in its last window.

    The held run is read in two windows, and a run that still moves leaves its settled value
    uncertain by about that movement, so the movement is added to the error instead of trusting it.
    """
    for reading in (table, late):
        if not (np.isfinite(reading.frequency) and reading.frequency > 0):
            raise BenchError(f"frequency {reading.frequency!r} in a held check")
    if len(late.means) < 2:
        raise BenchError("a held reading needs two windows")
    movement = abs(late.means[-1] / late.means[-2] - 1)
    return abs(table.frequency / late.frequency - 1) + movement, movement


def read_text(path):
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    return path.read_text()


def read_point(data, stop, point, windows=WINDOWS, width=WINDOW):
    """Frequency settled from equal windows that end at stop, with the swing and quadrature lag there."""
    t = data["time"]
    i_diff = data["v(i_p)"] - data["v(i_n)"]
    q_diff = data["v(q_p)"] - data["v(q_n)"]
    label = f"code {point[0]} at {point[1]:.3f} V"
    start = stop - windows * width
    if t[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{label}: the run ends at {t[-1]:.4g} s, before {stop:.4g} s")
    last = stop - width
    if min(start, last - width) < t[0] - 1e-15:
        raise BenchError(f"{label}: {windows} windows of {width:.3g} s do not fit before {stop:.4g} s")

    swing = np.abs(i_diff[(t >= last) & (t <= stop)]).max()
    before = np.abs(i_diff[(t >= last - width) & (t < last)]).max()
    if swing < MIN_SWING:
        raise BenchError(f"{label}: tank swing {swing:.3f} V, the cores have not started")
    if abs(swing - before) > SWING_DRIFT * swing:
        raise BenchError(f"{label}: tank swing still moving ({before:.3f} to {swing:.3f} V) at {last:.3g} s")

    means = [measure.mean_frequency(t, i_diff, 0.0, start + k * width, start + (k + 1) * width)
             for k in range(windows)]
    frequency, extrapolated = settled(means)
    lag = quadrature_lag(t, i_diff, q_diff, means[-1], last, stop)
    return Reading(float(frequency), float(means[-1]), tuple(float(mean) for mean in means), extrapolated,
                   float(swing), lag)


def settled(means):
    """Settled value of equal-window means that approach it as one exponential, or the last mean.

    Three windows give the ratio of successive steps; a ratio outside 0 to MAX_RATIO (a turning or
    noise-sized approach) leaves the last mean as it is.
    """
    if len(means) < 3:
        return means[-1], False
    first, second, third = means[-3:]
    step, next_step = second - first, third - second
    if step == 0:
        return third, False
    ratio = next_step / step
    if not 0 < ratio < MAX_RATIO:
        return third, False
    return third + next_step * ratio / (1 - ratio), True


def quadrature_lag(t, i_diff, q_diff, frequency, start, stop):
    """Smallest and largest lag of each Q rising crossing behind the last I one, in degrees."""
    i_edges = measure.crossings(t, i_diff, 0.0, "rise")
    q_edges = measure.crossings(t, q_diff, 0.0, "rise")
    i_edges = i_edges[(i_edges >= start) & (i_edges <= stop)]
    if i_edges.size < 2:
        raise BenchError(f"{i_edges.size} I crossings between {start:.4g} and {stop:.4g} s")
    q_edges = q_edges[(q_edges > i_edges[0]) & (q_edges <= stop)]
    if not q_edges.size:
        raise BenchError(f"no Q crossing between {start:.4g} and {stop:.4g} s")
    lags = [(q - i_edges[i_edges < q][-1]) * frequency * 360 for q in q_edges]
    return float(min(lags)), float(max(lags))


def start_to_swing(corner, temp, settled_swing, monitor=None, name="start", run=START_RUN, step=START_STEP):
    """Time from BIAS_EN until the tank swing first reaches START_SHARE of settled_swing, or None.

    The cores start from rest with a microvolt imbalance, and the run stops at the crossing, because
    settled_swing has already been read on the same code and control voltage by a tuning run.
    """
    if not settled_swing > MIN_SWING:
        raise BenchError(f"settled swing {settled_swing:.3f} V at {temp:g} C is below {MIN_SWING} V")
    vdd = corner.vdd
    threshold = START_SHARE * settled_swing
    enable = f"pwl(0 0 {START_ENABLE} 0 {START_ENABLE + 100e-12} {vdd})"
    body = point_lines(corner, START_CODE, START_VCTRL, bias_en=enable)
    level = tank_level(corner, temp, body, name)
    body += [f".ic v(i_p)={level + START_IMBALANCE} v(bias_en)=0",
             "* drives no node, and gives the stop condition one vector",
             "bswing swing 0 v=v(i_p)-v(i_n)",
             ".save v(i_p) v(i_n) v(swing)"]
    if monitor:
        body += monitor.save_lines()
    commands = [f"stop when v(swing) > {threshold:.6f}", f"tran 5p {run} 0 {step}",
                f"wrdata {name}.txt v(i_p) v(i_n)"]
    if monitor:
        commands += monitor.commands(f"{name}.stress")
    body += control(*commands)
    deck = write_deck(corner.workdir / f"{name}.sp", f"oscillator start-up at {temp:g} C", corner, body,
                      temp=temp, top=False)
    run_ngspice(deck, corner.workdir, timeout=limit(run * MAX_STEP / step))
    if monitor:
        monitor.take(read_text(corner.workdir / f"{name}.stress"), f"{name} from rest at {temp:g} C")
    data = read_wrdata(corner.workdir / f"{name}.txt", ["v(i_p)", "v(i_n)"])
    return swing_reached(data["time"], data["v(i_p)"] - data["v(i_n)"], threshold, START_ENABLE)


def swing_reached(t, swing, threshold, enable):
    """Time from enable until |swing| first reaches threshold, or None when it never does."""
    t, swing = measure.as_waveform(t, swing)
    if not (np.isfinite(threshold) and threshold > 0):
        raise ValueError(f"threshold must be positive, got {threshold}")
    reached = np.flatnonzero(np.abs(swing) >= threshold)
    if reached.size == 0:
        return None
    return float(t[reached[0]] - enable)


def least_settled(readings):
    """The point whose last window lies furthest from the value its windows approach.

    The approach is projected from the last three windows with the step ratio held to at most
    SLOW_RATIO, so a slow approach that settled() leaves unextrapolated still ranks by what it has
    left to move, and a turning approach ranks by its last step.
    """
    if not readings:
        raise BenchError("no tuning points to choose a held check from")

    def remaining(point):
        means = readings[point].means
        if len(means) < 2 or not all(np.isfinite(means)) or min(means) <= 0:
            raise BenchError(f"code {point[0]} at {point[1]:.3f} V: window means {means!r}")
        step = means[-1] - means[-2]
        ratio = 0.0
        if len(means) >= 3 and means[-2] != means[-3]:
            ratio = min(max(step / (means[-2] - means[-3]), 0.0), SLOW_RATIO)
        return abs(step) * max(ratio / (1 - ratio), 1.0) / means[-1]

    return max(readings, key=remaining)
