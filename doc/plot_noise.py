"""Draws doc/phase_noise_tt.png from the spectra that the model bench writes in its run folder.

Usage: python3 doc/plot_noise.py FOLDER RUN, where FOLDER is the model bench's folder at tt (it holds
jitter/phase_noise.txt) and RUN names the run in the title, for example "signoff sim, commit 1234abc".
The plot is committed with this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def spectra(path):
    if not path.is_file():
        raise SystemExit(f"no phase-noise table at {path}; run the model bench at tt")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if names[:3] != ["offset", "total", "oscillator"]:
        raise SystemExit(f"{path} does not start with offset, total and oscillator columns")
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SystemExit(f"{path} holds a value that is not a number") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or rows.shape[0] < 10:
        raise SystemExit(f"{path} holds a ragged or short table")
    return names, rows


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/plot_noise.py FOLDER RUN")
    names, rows = spectra(Path(sys.argv[1]) / "jitter" / "phase_noise.txt")
    offsets = rows[:, 0]
    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    axes.semilogx(offsets, 10 * np.log10(rows[:, 1]), color="black", linewidth=2, label="total, closed loop")
    colours = plt.get_cmap("tab20").colors
    for index, name in enumerate(names[3:], start=3):
        level = 10 * np.log10(np.maximum(rows[:, index], 1e-30))
        axes.semilogx(offsets, level, linewidth=1, color=colours[(2 * (index - 3)) % 20 + (2 * (index - 3)) // 20],
                      label=name.replace("_", " "))
    axes.set_ylim(-180, -80)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source at tt, estimated\n{sys.argv[2]}", fontsize=9)
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "phase_noise_tt.png")


if __name__ == "__main__":
    main()
