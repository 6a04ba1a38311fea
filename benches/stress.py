import math
import re
import threading
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

FET_TERMINALS = ("d", "g", "s", "b")

# device classes by kit model name
THIN = re.compile(r"^sky130_fd_pr__(nfet|pfet)_01v8(_lvt|_hvt|_esd)?$")
THICK = re.compile(r"^sky130_fd_pr__(esd_)?(nfet|pfet)_g5v0d10v5$")
PASSIVE = re.compile(r"^sky130_fd_pr__(res_\w+|cap_mim_m3_[12])$")
KIT = re.compile(r"^sky130_fd_pr__")

# g5v0d10v5 devices: 5.0 V across the gate oxide, 10.5 V from drain to source and bulk
THICK_GATE_RATING = 5.0
THICK_DRAIN_RATING = 10.5


class StressError(ValueError):
    pass


@dataclass
class Device:
    path: str
    model: str
    nodes: dict

    @property
    def thick(self):
        return bool(THICK.match(self.model))

    def rating(self, pair):
        if not self.thick:
            return None
        return THICK_GATE_RATING if "g" in pair else THICK_DRAIN_RATING


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


class Netlist:
    def __init__(self):
        self.subcircuits = {}
        self.top = []

    @classmethod
    def read(cls, sources):
        """Netlist from files (Path) and netlist text (str), in order."""
        netlist = cls()
        for source in sources:
            netlist._add(source)
        return netlist

    def _add(self, source):
        if isinstance(source, Path):
            if not source.is_file():
                raise StressError(f"netlist {source} does not exist")
            text, where = source.read_text(), source
        else:
            text, where = source, "netlist text"
        stack = []
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0]
            if keyword == ".include":
                path = Path(tokens[1].strip("'\""))
                if not path.is_absolute() and isinstance(source, Path):
                    path = source.parent / path
                self._add(path)
            elif keyword == ".lib":
                raise StressError(f"{where}: .lib is not followed; include the cells instead")
            elif keyword == ".subckt":
                ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
                if tokens[1] in self.subcircuits:
                    raise StressError(f"{where}: subcircuit {tokens[1]} defined twice")
                stack.append(Subcircuit(tokens[1], ports))
                self.subcircuits[tokens[1]] = stack[-1]
            elif keyword == ".ends":
                if not stack:
                    raise StressError(f"{where}: .ends without .subckt")
                stack.pop()
            elif keyword[0] in "xm":
                body = [token for token in tokens if "=" not in token]
                if len(body) < 3:
                    raise StressError(f"{where}: instance with no nodes: {line!r}")
                instance = (body[0], body[1:-1], body[-1])
                (stack[-1].instances if stack else self.top).append(instance)
        if stack:
            raise StressError(f"{where}: subcircuit {stack[-1].name} has no .ends")

    def devices(self, instances):
        """Every transistor under the named instances (dotted paths from the top), with flat node names."""
        found = []
        for path in instances:
            names = path.lower().split(".")
            scope, mapping, prefix = self.top, {}, ""
            for depth, name in enumerate(names):
                match = [item for item in scope if item[0] == name]
                if not match:
                    where = prefix.rstrip(".") or "the top level"
                    raise StressError(f"no instance {name} in {where}")
                _, nodes, model = match[0]
                nodes = [resolve(node, mapping, prefix) for node in nodes]
                if depth < len(names) - 1:
                    if model not in self.subcircuits:
                        raise StressError(f"{prefix}{name} is a {model}, not a subcircuit of the netlist")
                    subcircuit = self.subcircuits[model]
                    mapping = port_map(subcircuit, nodes, prefix + name)
                    scope, prefix = subcircuit.instances, f"{prefix}{name}."
            self._expand(prefix + names[-1], nodes, model, found)
        if not found:
            raise StressError(f"no transistor under {', '.join(instances)}")
        return found

    def _expand(self, path, nodes, model, found):
        if model in self.subcircuits and not KIT.match(model):
            subcircuit = self.subcircuits[model]
            mapping = port_map(subcircuit, nodes, path)
            for name, inner, inner_model in subcircuit.instances:
                inner = [resolve(node, mapping, path + ".") for node in inner]
                self._expand(f"{path}.{name}", inner, inner_model, found)
        elif THIN.match(model) or THICK.match(model):
            if len(nodes) != 4:
                raise StressError(f"{path}: {model} with {len(nodes)} terminals")
            found.append(Device(path, model, dict(zip(FET_TERMINALS, nodes))))
        elif PASSIVE.match(model):
            pass
        elif KIT.match(model):
            raise StressError(f"{path}: no stress rating for kit device {model}")
        else:
            raise StressError(f"{path}: subcircuit {model} is not in the netlist")


def port_map(subcircuit, nodes, path):
    if len(nodes) != len(subcircuit.ports):
        raise StressError(f"{path}: {len(nodes)} nodes for the {len(subcircuit.ports)} ports of {subcircuit.name}")
    return dict(zip(subcircuit.ports, nodes))


def resolve(node, mapping, prefix):
    if node in ("0", "gnd"):
        return "0"
    if node in mapping:
        return mapping[node]
    return prefix + node


@dataclass
class Worst:
    volts: float
    device: Device
    pair: tuple
    run: str

    @property
    def share(self):
        return self.volts / self.device.rating(self.pair)

    def describe(self):
        a, b = self.pair
        text = f"{self.volts:.4f} V from {a} to {b} of {self.device.path} ({self.device.model}) in {self.run}"
        if self.device.thick:
            text += f", {100 * self.share:.1f}% of its {self.device.rating(self.pair):g} V rating"
        return text


class Monitor:
    """Largest voltage between any two terminals of the devices, over every run it is given."""

    def __init__(self, devices, prefix="stress"):
        if not devices:
            raise StressError("no devices to watch")
        self.devices = devices
        self.prefix = prefix
        self.pairs = {}
        for device in devices:
            for first, second in combinations(FET_TERMINALS, 2):
                a, b = device.nodes[first], device.nodes[second]
                if a == b:
                    continue
                key = tuple(sorted((a, b)))
                self.pairs.setdefault(key, []).append((device, (first, second)))
        self.keys = sorted(self.pairs)
        self.peaks = {}
        self._lock = threading.Lock()

    def nodes(self):
        return sorted({node for key in self.keys for node in key if node != "0"})

    def save_lines(self):
        vectors = [f"v({node})" for node in self.nodes()]
        return [".save " + " ".join(vectors[k:k + 20]) for k in range(0, len(vectors), 20)]

    def commands(self, to):
        """Control lines that write the peak of every pair to the file named."""
        lines = []
        for index, (a, b) in enumerate(self.keys):
            difference = f"v({b})" if a == "0" else f"v({a}) - v({b})"
            lines.append(f"let {self.prefix}_{index} = vecmax(abs({difference}))")
        names = [f"{self.prefix}_{index}" for index in range(len(self.keys))]
        # a file keeps the values apart from ngspice's notes on the console
        for k in range(0, len(names), 20):
            lines.append("print " + " ".join(names[k:k + 20]) + (" > " if k == 0 else " >> ") + to)
        return lines

    def window_commands(self, to, after=None, before=None):
        """commands(), with each peak taken only between the times after and before, in seconds."""
        if after is None and before is None:
            raise StressError("a window needs a start, an end or both")
        if after is not None and before is not None and not after < before:
            raise StressError(f"empty window from {after:g} to {before:g} s")
        mask = ""
        if after is not None:
            mask += f" * (time ge {after:.6g})"
        if before is not None:
            mask += f" * (time le {before:.6g})"
        lines = []
        for line in self.commands(to):
            if line.startswith("let "):
                line = line[:-1] + mask + ")"
            lines.append(line)
        return lines

    def take(self, output, runs):
        """Read the printed peaks of one or more runs, in the order printed, and keep the largest of each pair."""
        runs = [runs] if isinstance(runs, str) else list(runs)
        pattern = re.compile(rf"^\s*{self.prefix}_(\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)
        values = {}
        for index, text in pattern.findall(output):
            try:
                value = float(text)
            except ValueError:
                raise StressError(f"{self.prefix}_{index} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise StressError(f"{self.prefix}_{index} is {text}")
            values.setdefault(int(index), []).append(value)
        short = [index for index in range(len(self.keys)) if len(values.get(index, [])) != len(runs)]
        if short:
            raise StressError(f"{len(short)} of {len(self.keys)} peak voltages not printed once for each of "
                              f"{len(runs)} runs")
        # runs can finish on several worker threads, so the peaks are merged under a lock, and an equal peak
        # keeps the run whose name sorts first to give the same worst run whatever order they finish in
        with self._lock:
            for index, key in enumerate(self.keys):
                for run, value in zip(runs, values[index]):
                    if key not in self.peaks or (value, self.peaks[key][1]) > (self.peaks[key][0], run):
                        self.peaks[key] = (value, run)

    def worst(self, thick=False):
        """The largest voltage on thin-oxide devices, or the largest share of rating on thick-oxide ones."""
        if not self.peaks:
            raise StressError("no run was read")
        best = None
        for key, (volts, run) in self.peaks.items():
            for device, pair in self.pairs[key]:
                if device.thick != thick:
                    continue
                candidate = Worst(volts, device, pair, run)
                score = candidate.share if thick else volts
                if best is None or score > best[0]:
                    best = (score, candidate)
        return best[1] if best else None
