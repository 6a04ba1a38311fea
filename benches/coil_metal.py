"""A copy of the tree whose coil loss follows the kit's top-metal temperature coefficients.

The product keeps its coil of Q 10 at every temperature. This copy is for one study run, made under build/.
"""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = ("sky130A", "libs.tech", "combined", "continuous", "models_resistors.spice")
METAL = "sky130_fd_pr__res_generic_m5"
# the coil's loss is split between resistors in series with each half winding and resistors across it
SERIES = ("rp1", "rp2", "rs1", "rs2")
SHUNT = ("rq1", "rq2", "rr1", "rr2")
# the shunt law is fitted to the reciprocal of the series law at the two temperature extremes
EXTREMES = (-40.0, 125.0)
FOLDERS = ("benches", "spice", "signoff", "model", "rtl", "tb", "layout")
BUILT = ("build/pex", "build/gds")


class CoilError(Exception):
    pass


def kit_coefficients(path):
    """tc1, tc2 and the reference temperature of the kit's top-metal resistor."""
    path = Path(path)
    if not path.is_file():
        raise CoilError(f"no resistor models at {path}")
    text = path.read_text()
    values = {}
    for name in ("tc1", "tc2"):
        found = re.search(rf"^\.param\s+{name}{METAL}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise CoilError(f"{path.name} gives no {name} for {METAL}")
        values[name] = float(found[1])
    model = re.search(rf"^\.model\s+{METAL}\s+r\b(.*)$", text, re.MULTILINE)
    if not model:
        raise CoilError(f"{path.name} has no model {METAL}")
    reference = re.search(r"\btref\s*=\s*(\S+)", model[1])
    if not reference:
        raise CoilError(f"the model {METAL} gives no tref")
    return values["tc1"], values["tc2"], float(reference[1])


def loss_factor(temp, tc1, tc2, tref):
    """Series resistance at temp over its value at tref."""
    delta = np.asarray(temp, dtype=float) - tref
    return 1 + tc1 * delta + tc2 * delta ** 2


def shunt_coefficients(tc1, tc2, tref, extremes=EXTREMES):
    """tc1 and tc2 about tref for the shunt resistors, so that they fall exactly as the series loss rises at the extremes."""
    deltas = np.asarray(extremes, dtype=float) - tref
    if deltas.size != 2 or deltas[0] == deltas[1] or np.any(deltas == 0):
        raise CoilError(f"two distinct extremes away from {tref} C are needed, got {extremes}")
    target = 1 / loss_factor(np.asarray(extremes), tc1, tc2, tref) - 1
    matrix = np.column_stack([deltas, deltas ** 2])
    first, second = np.linalg.solve(matrix, target)
    return float(first), float(second)


def warm_coil(text, tc1, tc2, tref):
    """The coil subcircuit with temperature models on its series and shunt resistors."""
    shunt1, shunt2 = shunt_coefficients(tc1, tc2, tref)
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt coil ")), None)
    if start is None:
        raise CoilError("no subcircuit coil")
    seen = set()
    for index in range(start + 1, len(lines)):
        words = lines[index].split()
        if not words:
            continue
        if words[0].lower() == ".ends":
            break
        name = words[0].lower()
        if not name.startswith("r"):
            continue
        if name not in SERIES + SHUNT:
            raise CoilError(f"resistor {words[0]} is neither series nor shunt loss")
        if len(words) < 4 or words[3].startswith("$") or "=" in words[3]:
            raise CoilError(f"resistor {words[0]} has no plain value")
        model = "coil_series" if name in SERIES else "coil_shunt"
        lines[index] = " ".join(words[:4] + [model])
        seen.add(name)
    missing = sorted(set(SERIES + SHUNT) - seen)
    if missing:
        raise CoilError(f"the coil has no {', '.join(missing)}")

    # ngspice ignores the kit's tref and takes tnom, so the reference is given as tnom
    models = [f".model coil_series r tc1={tc1:.6g} tc2={tc2:.6g} tnom={tref:g}",
              f".model coil_shunt r tc1={shunt1:.6g} tc2={shunt2:.6g} tnom={tref:g}"]
    lines[start + 1:start + 1] = models
    return "\n".join(lines) + "\n"


def make_tree(target, kit_root):
    """Copy the tree's sources and built core into target, with the warm coil in place of spice/coil.spice."""
    target = Path(target)
    tc1, tc2, tref = kit_coefficients(Path(kit_root).joinpath(*KIT_MODELS))
    for built in BUILT:
        if not (ROOT / built).is_dir():
            raise CoilError(f"no {built}; run make extract first")
    if target.exists():
        shutil.rmtree(target)
    for folder in FOLDERS + BUILT:
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    coil = target / "spice" / "coil.spice"
    coil.write_text(warm_coil(coil.read_text(), tc1, tc2, tref))
    shunt1, shunt2 = shunt_coefficients(tc1, tc2, tref)
    print(f"{METAL}: tc1 {tc1:g}, tc2 {tc2:g} about {tref:g} C; shunt tc1 {shunt1:.6g}, tc2 {shunt2:.6g}")
    for temp in (*EXTREMES[:1], 27.0, *EXTREMES[1:]):
        print(f"coil Q at {temp:g} C: {10 / loss_factor(temp, tc1, tc2, tref):.2f}")
    print(f"wrote {target}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: coil_metal.py TARGET", file=sys.stderr)
        return 2
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("coil_metal: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        make_tree(arguments[0], kit_root)
    except CoilError as error:
        print(f"coil_metal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
