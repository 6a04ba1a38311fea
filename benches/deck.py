"""Corner context and deck writing shared by the bench scripts."""

import dataclasses
import os
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from spice_run import RESET_MARK, TALLY, SimulationError, machine_slot, workers

ROOT = Path(__file__).resolve().parent.parent
COIL = ROOT / "spice" / "coil.spice"
TOP = ROOT / "spice" / "pilqa.spice"


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    temp: float


def _number(name):
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None


def _path(name, directory=False):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    path = Path(text)
    if directory and not path.is_dir():
        raise BenchError(f"{name} names no folder: {path}")
    if not directory and not path.is_file():
        raise BenchError(f"{name} names no file: {path}")
    return path


def corner_from_env():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise BenchError("SIGNOFF_CORNER is not set; run the bench through signoff")
    return Corner(
        name=name,
        header=_path("SIGNOFF_HEADER"),
        netlist=_path("SIGNOFF_NETLIST"),
        workdir=_path("SIGNOFF_DIR", directory=True),
        vdd=_number("SIGNOFF_VDD"),
        temp=_number("SIGNOFF_TEMP"),
    )


def pwl(points):
    """A piecewise-linear source value from (time, level) pairs."""
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def band_sources(code, vdd):
    """Ideal sources for the three band bits of a code."""
    return [f"vband{k} band{k} 0 {vdd * ((code >> k) & 1)}" for k in range(3)]


def oscillator(ib_i="ib_core_i", ib_q="ib_core_q"):
    """Both cores with their coils, wired as in the top."""
    return [
        f"xcore_i vdd 0 i_p i_n i_gp i_gn i_ct vctrl vvar band0 band1 band2 {ib_i} vco_core",
        f"xcore_q vdd 0 q_p q_n q_gp q_gn q_ct vctrl vvar band0 band1 band2 {ib_q} vco_core",
        "xcoil_i i_p i_n i_ct q_gn q_gp vtail coil",
        "xcoil_q q_p q_n q_ct i_gp i_gn vtail coil",
    ]


def oscillator_lines(corner, bias_en):
    """Both cores with their coils, bias, and the loads that the top gives the tanks."""
    vdd = corner.vdd
    return [
        "xbias vdd 0 bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias",
        "rconsumer_cp ib_cp 0 12k",
        *oscillator(),
        "xbuf0 vdd 0 i_p i_n ck0 buffer",
        "xbuf180 vdd 0 i_n i_p ck180 buffer",
        "xbuf90 vdd 0 q_p q_n ck90 buffer",
        "xbuf270 vdd 0 q_n q_p ck270 buffer",
        "cload0 ck0 0 50f", "cload90 ck90 0 50f", "cload180 ck180 0 50f", "cload270 ck270 0 50f",
        "xdiv1 vdd 0 ib_div1 i_p i_n div1_p div1_n cml_div2",
        "xdummy vdd 0 ib_dummy ib_dummy2 q_p q_n div_dummy",
        "xdiv2 vdd 0 ib_div2 div1_p div1_n div2_p div2_n cml_div2_slow",
        f"vsupply vdd 0 {vdd}",
        f"vbiasen biasensource 0 {bias_en}", "rbiasen biasensource bias_en 1k",
    ]


def run_folder(corner, name):
    """The corner with a run folder of its own below the bench's, for one worker's runs."""
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(corner, workdir=folder)


def write_deck(path, title, corner, body, temp=None, top=True, noise=False):
    """Write a deck: models and cells of the corner, the coil model, the top, then body.

    Transient and AC decks use KLU, which costs 10 to 12% less a time point; a deck with .noise keeps the
    sparse solver, because KLU breaks .noise.
    """
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}", f".include {COIL}"]
    if top:
        lines.append(f".include {TOP}")
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines.append(".option method=trap" if noise else ".option method=trap klu")
    lines += [*body, ".end", ""]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def cpu_seconds():
    """CPU time of this process and the tools that it has run and waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_bench(main, label):
    """Print the figures that main returns as name = number, then the bench's cost, or fail with the reason."""
    wall, cpu = time.monotonic(), cpu_seconds()
    try:
        figures = main()
    except (BenchError, SimulationError, ValueError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)
    figures = dict(figures)
    figures["bench_cpu_s"] = cpu_seconds() - cpu
    figures["bench_wall_s"] = time.monotonic() - wall
    figures["bench_time_points"] = TALLY.time_points
    figures["bench_ngspice_runs"] = TALLY.runs
    figures["bench_workers"] = workers()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def control(*commands):
    """A .control block that runs single-threaded and quits."""
    # twelve digits, because steps at breakpoints late in a run are finer than the default print
    counted = []
    for command in commands:
        if command.split()[:1] == ["reset"]:
            counted += ["rusage tranpoints", f"echo {RESET_MARK}"]
        counted.append(command)
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
            *counted, "rusage tranpoints", "quit", ".endc"]


def run_tool(command, cwd, timeout):
    """Standard output of a tool that must exit with code 0 within timeout seconds."""
    name = Path(command[0]).name
    try:
        with machine_slot():
            result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} still running after {timeout} s") from None
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise BenchError(f"{name} exited with code {result.returncode}: {' | '.join(tail)}")
    return result.stdout


def compile_icarus(command_file, output, timeout):
    """Compile the SystemVerilog that command_file lists into an Icarus image at output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not Path(command_file).is_file():
        raise BenchError(f"missing command file {command_file}")
    run_tool(["iverilog", "-g2012", "-o", str(output), "-f", str(command_file)], ROOT, timeout)
    return Path(output)
