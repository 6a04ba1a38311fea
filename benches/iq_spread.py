"""Mean and sigma of the iq bench's signed deviations over a mismatch run.

signoff keeps only each sample's row figure (error_deg, in spec/values.csv) and the worst of them (in
report.json), so the signed deviations are read from each sample's command.log below the run's spec folder
(build/signoff/pilqa after a whole run, or the folder given to signoff sim with --out).
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
DEVIATION = re.compile(r"^dev_\w+_deg$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
# printed last by every bench that finished
LAST_FIGURE = "bench_workers"


class SpreadError(Exception):
    pass


def read_figures(path):
    """The name = number lines of one bench log, each name once."""
    if not path.is_file():
        raise SpreadError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        found = FIGURE.match(line.strip())
        if not found:
            raise SpreadError(f"{path}:{number}: not a figure line: {line.strip()!r}")
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpreadError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if value != value or abs(value) == float("inf"):
            raise SpreadError(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise SpreadError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    if LAST_FIGURE not in figures:
        raise SpreadError(f"{path}: the bench did not finish (no {LAST_FIGURE})")
    return figures


def sample_logs(folder, bench="iq"):
    """Each corner's sample logs, by corner and then by sample number."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise SpreadError(f"{runs}: no such folder")
    found = {}
    for path in sorted(runs.iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if match and path.is_dir():
            found.setdefault(match[1], {})[int(match[2])] = path / "command.log"
    if not found:
        raise SpreadError(f"{runs}: no mismatch sample folders")
    return found


def spread(samples):
    """Mean and sigma of each signed deviation over the samples, each a dict of figures."""
    if len(samples) < 2:
        raise SpreadError(f"{len(samples)} samples, at least 2 are needed for a sigma")
    names = [name for name in samples[0] if DEVIATION.match(name)]
    if not names:
        raise SpreadError("the first sample has no dev_..._deg figures")
    for index, figures in enumerate(samples):
        other = sorted(name for name in figures if DEVIATION.match(name))
        if other != sorted(names):
            raise SpreadError(f"sample {index + 1} has the deviations {other}, the first has {sorted(names)}")
    return {name: (statistics.fmean(figures[name] for figures in samples),
                   statistics.stdev(figures[name] for figures in samples)) for name in names}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="signoff's output folder of the run")
    options = parser.parse_args(arguments)
    try:
        for corner, logs in sample_logs(options.folder).items():
            results = spread([read_figures(logs[number]) for number in sorted(logs)])
            print(f"# {corner}: {len(logs)} samples")
            for name, (mean, sigma) in results.items():
                print(f"# {name}: mean {mean:.4f}, sigma {sigma:.4f} degrees")
            print(f"{corner}_iq_sigma_deg = {max(sigma for _, sigma in results.values()):.6g}")
            print(f"{corner}_iq_mean_deg = {max((mean for mean, _ in results.values()), key=abs):.6g}")
    except SpreadError as error:
        print(f"iq spread failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
