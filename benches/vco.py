"""Oscillator bench: tuning of every band at both temperature extremes, and start-up from rest."""

import numpy as np

import bands
import measure
from deck import band_sources, control, corner_from_env, oscillator_lines, pwl, run_bench, write_deck
from spice_run import read_wrdata, run_ngspice

TEMPERATURES = (-40, 125)
VCTRL_POINTS = (0.40, 0.85, 1.30)
CODES = range(8)
MAX_STEP = 6e-12
# quadrature settles in the first 40 ns, then each point gets 5 ns, measured over its last 2.5 ns
START = 40e-9
DWELL = 5e-9
SETTLE = 2.5e-9
# a 10 mV offset on one tank node gives about 0.1 V of initial swing
KICK = 10e-3
# the bias itself takes up to about 100 ns to start at ss and -40 C; start-up needs no frequency
# accuracy, so it runs at 20 steps a cycle
START_RUN = 250e-9
START_STEP = 15e-12
# start-up from rest: one tank node 1 uV off balance, bias enabled at 1 ns
START_IMBALANCE = 1e-6
# ngspice time limits, about twice the longest run seen on a loaded machine
TUNING_LIMIT = 900
START_LIMIT = 600


def tuning_table(corner, temp):
    """Frequency of every code at each VCTRL point, stepped through in one run at the temperature.

    The cores keep running from point to point, so that each point needs only a short settling
    time and the quadrature sequence carries over from the start.
    """
    vdd = corner.vdd
    points = [(code, vctrl) for code in CODES for vctrl in VCTRL_POINTS]
    stop = START + len(points) * DWELL
    band_waves = []
    for k in range(3):
        levels = [vdd * ((code >> k) & 1) for code, _ in points]
        band_waves.append(stepped(levels, stop))
    body = oscillator_lines(corner, vdd)
    body += [f"vband{k} band{k} 0 {wave}" for k, wave in enumerate(band_waves)]
    body += [f"vforce vctrl 0 {stepped([vctrl for _, vctrl in points], stop)}", f".ic v(i_p)={vdd + KICK}"]
    body += control(f"tran 2p {stop} 0 {MAX_STEP}", f"wrdata tuning_{temp}.txt v(i_p) v(i_n) v(q_p) v(q_n)")
    path = write_deck(corner.workdir / f"tuning_{temp}.sp", f"oscillator bench, tuning at {temp} C",
                      corner, body, temp=temp, top=False)
    run_ngspice(path, corner.workdir, timeout=TUNING_LIMIT)

    data = read_wrdata(corner.workdir / f"tuning_{temp}.txt", ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"])
    t = data["time"]
    i_diff = data["v(i_p)"] - data["v(i_n)"]
    q_diff = data["v(q_p)"] - data["v(q_n)"]
    table = np.zeros((len(CODES), len(VCTRL_POINTS)))
    sequence_ok = True
    for index, (code, vctrl) in enumerate(points):
        window = (START + index * DWELL + SETTLE, START + (index + 1) * DWELL)
        column = VCTRL_POINTS.index(vctrl)
        table[code, column] = measure.mean_frequency(t, i_diff, 0.0, *window)
        sequence_ok &= q_lags(t, i_diff, q_diff, table[code, column], window)
    return table, sequence_ok


def stepped(levels, stop):
    """A source that holds each level for one dwell, with 100 ps steps, after the start."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        edge = START + index * DWELL
        if index:
            points.append((edge, levels[index - 1]))
        points.append((edge + 100e-12, level))
    points.append((stop, levels[-1]))
    return pwl(points)


def q_lags(t, i_diff, q_diff, frequency, window):
    """True when every Q rising crossing in the window follows the last I one by 45 to 135 degrees."""
    i_edges = measure.crossings(t, i_diff, 0.0, "rise")
    q_edges = measure.crossings(t, q_diff, 0.0, "rise")
    i_edges = i_edges[(i_edges >= window[0]) & (i_edges <= window[1])]
    q_edges = q_edges[(q_edges > i_edges[0]) & (q_edges <= window[1])]
    for q in q_edges:
        lag = (q - i_edges[i_edges < q][-1]) * frequency * 360
        if not 45 <= lag <= 135:
            return False
    return True


def start_time(corner, temp):
    """Time from bias enable to full swing, from rest with a microvolt imbalance."""
    vdd = corner.vdd
    enable = f"pwl(0 0 1n 0 1.1n {vdd})"
    body = oscillator_lines(corner, enable)
    # the lowest band at the top of the control range has the least small-signal gain at rest
    body += band_sources(7, vdd)
    body += ["vforce vctrl 0 1.30", f".ic v(i_p)={vdd + START_IMBALANCE} v(bias_en)=0"]
    body += control(f"tran 5p {START_RUN} 0 {START_STEP}", f"wrdata start_{temp}.txt v(i_p) v(i_n)")
    path = write_deck(corner.workdir / f"start_{temp}.sp", f"oscillator bench, start-up at {temp} C",
                      corner, body, temp=temp, top=False)
    run_ngspice(path, corner.workdir, timeout=START_LIMIT)
    data = read_wrdata(corner.workdir / f"start_{temp}.txt", ["v(i_p)", "v(i_n)"])
    swing = np.abs(data["v(i_p)"] - data["v(i_n)"])
    final = swing[data["time"] >= START_RUN - 5e-9].max()
    if final < 0.3:
        return None
    reached = data["time"][swing >= 0.9 * final]
    return float(reached[0]) - 1e-9


def main():
    corner = corner_from_env()
    tables = {}
    sequence = True
    for temp in TEMPERATURES:
        tables[temp], ok = tuning_table(corner, temp)
        sequence &= ok
    figures = bands.tuning_figures(tables)
    # a core that never starts prints started = 0 and no start time
    for temp in TEMPERATURES:
        side = "cold" if temp < 0 else "hot"
        start = start_time(corner, temp)
        figures[f"started_{side}"] = int(start is not None)
        if start is not None:
            figures[f"start_ns_{side}"] = start * 1e9
    figures["q_lags_i"] = int(sequence)
    for temp, table in tables.items():
        for code in CODES:
            for column, vctrl in enumerate(VCTRL_POINTS):
                print(f"# {temp} C code {code} vctrl {vctrl:.2f}: {table[code, column] / 1e9:.4f} GHz")
    return figures


if __name__ == "__main__":
    run_bench(main, "oscillator bench")
