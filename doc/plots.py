"""Draws the datasheet plots from the typical-corner runs of the oscillator and loop benches.

Run `make vco` and `make lock` first, or name the folder of a whole `signoff run` (build/signoff/pilqa);
the plots are written to doc/ and committed with this script.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
VCO_LOG = RUNS / "pilqa.sim.vco" / "spec" / "vco" / "tt" / "command.log"
LOOP_TABLE = RUNS / "pilqa.sim.loop" / "spec" / "loop" / "tt" / "cycles.csv"
POINT = re.compile(r"^# (-?\d+) C code (\d) vctrl ([\d.]+): ([\d.]+) GHz$")


def tuning(path):
    if not path.is_file():
        raise SystemExit(f"no oscillator bench log at {path}; run make vco")
    curves = {}
    for line in path.read_text().splitlines():
        match = POINT.match(line)
        if match:
            temp, code, vctrl, frequency = match.groups()
            curves.setdefault((int(temp), int(code)), []).append((float(vctrl), float(frequency)))
    if len(curves) != 16:
        raise SystemExit(f"{path} holds {len(curves)} tuning curves, not 16 (8 codes at 2 temperatures)")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (temp, code), points in sorted(curves.items()):
        vctrl, frequency = zip(*sorted(points))
        axes.plot(vctrl, frequency, "-o", markersize=3, color="tab:blue" if temp < 0 else "tab:red",
                  label=f"{temp} C" if code == 0 else None)
        axes.annotate(str(code), (vctrl[0], frequency[0]), fontsize=7, xytext=(-8, 0), textcoords="offset points")
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0, label="locked output")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning of the eight bands, tt, extracted core")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "tuning_tt.png")


def cycles(path):
    if not path.is_file():
        raise SystemExit(f"no loop bench table at {path}; run make lock")
    with path.open() as table:
        rows = list(csv.DictReader(table))
    if len(rows) < 8:
        raise SystemExit(f"{path} holds {len(rows)} REF cycles")
    try:
        return ([int(row["cycle"]) for row in rows], [float(row["error_s"]) * 1e12 for row in rows],
                [float(row["vctrl_v"]) * 1e3 for row in rows])
    except (KeyError, ValueError) as problem:
        raise SystemExit(f"{path} is garbled: {problem}") from None


def lock(path):
    settling = cycles(path.with_name("settling_cycles.csv"))
    transistors = cycles(path)

    # linear over the transistor run's ten cycles and logarithmic over the rest of the settling run
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(settling[0], settling[1], "-o", markersize=2, label="settling run, behavioural oscillator and divider")
    top.plot(transistors[0], transistors[1], "-s", markersize=3, label="whole transistor run")
    top.axhspan(-20, 20, color="0.9", zorder=0, label="lock window")
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=8)
    top.set_title("Phase step on the loop, tt, extracted core")
    bottom.plot(settling[0], settling[2], "-o", markersize=2)
    bottom.plot(transistors[0], transistors[2], "-s", markersize=3)
    bottom.set_ylabel("VCTRL (mV)")
    bottom.set_title("VCTRL as its mean over the 8 oscillator cycles before each REF edge", fontsize=8)
    bottom.set_xlabel("REF cycle")
    bottom.set_xscale("symlog", linthresh=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "lock_tt.png")


def main():
    if len(sys.argv) == 1:
        tuning(VCO_LOG)
        lock(LOOP_TABLE)
    elif len(sys.argv) == 2:
        run = Path(sys.argv[1]) / "spec"
        if not run.is_dir():
            raise SystemExit(f"{sys.argv[1]} holds no spec folder of a signoff run")
        tuning(run / "vco" / "tt" / "command.log")
        lock(run / "loop" / "tt" / "cycles.csv")
    else:
        raise SystemExit("usage: python3 doc/plots.py [folder of a whole signoff run]")


if __name__ == "__main__":
    main()
