"""Mean and sigma of the iq bench's signed deviations over a mismatch run, and the share of parts that a normal
fit puts over the limit.

signoff keeps only each sample's row figure (error_deg, in spec/values.csv) and the worst of them (in
report.json), so the signed deviations are read from each sample's command.log below the run's spec folder
(build/signoff/pilqa after a whole run, or the folder given to signoff sim with --out).

The four deviations of a part sum to zero, so they are not independent. The share is the union bound: the sum
over the deviations of each one's two-sided tail beyond the limit under its own fitted normal, an upper bound
on the share of parts whose worst deviation exceeds the limit.
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
DEVIATION = re.compile(r"^dev_\w+_deg$")
SAMPLE_FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")
# printed last by every bench that finished
LAST_FIGURE = "bench_workers"
# the limit of the rows iq_error and iq_error_corners
LIMIT_DEG = 3.0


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


def tail(mean, sigma, limit=LIMIT_DEG):
    """Share of a normal distribution beyond plus or minus limit."""
    if not (math.isfinite(mean) and math.isfinite(sigma)):
        raise SpreadError(f"mean {mean!r}, sigma {sigma!r}")
    if not sigma > 0:
        raise SpreadError(f"sigma {sigma!r}: the samples do not spread, so no normal fits them")
    upper = 0.5 * math.erfc((limit - mean) / (sigma * math.sqrt(2)))
    lower = 0.5 * math.erfc((limit + mean) / (sigma * math.sqrt(2)))
    return upper + lower


def over_limit_bound(results, limit=LIMIT_DEG):
    """Union bound on the share of parts with any deviation beyond the limit, from each one's mean and sigma."""
    if not results:
        raise SpreadError("no deviations to bound")
    return sum(tail(mean, sigma, limit) for mean, sigma in results.values())


def corner_logs(folders):
    """Sample logs by corner over one or more run folders, each corner from one folder only."""
    found = {}
    for folder in folders:
        for corner, logs in sample_logs(folder).items():
            if corner in found:
                raise SpreadError(f"{folder}: corner {corner} is in more than one run folder")
            found[corner] = logs
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff's output folder of each run")
    options = parser.parse_args(arguments)
    try:
        for corner, logs in corner_logs(options.folders).items():
            results = spread([read_figures(logs[number]) for number in sorted(logs)])
            bound = over_limit_bound(results)
            print(f"# {corner}: {len(logs)} samples")
            for name, (mean, sigma) in results.items():
                print(f"# {name}: mean {mean:.4f}, sigma {sigma:.4f} degrees, "
                      f"{100 * tail(mean, sigma):.3g}% beyond {LIMIT_DEG:g} degrees")
            print(f"# {corner}: at most {100 * bound:.3g}% of parts over {LIMIT_DEG:g} degrees on any pair "
                  "(union bound of the fitted normals)")
            print(f"{corner}_iq_sigma_deg = {max(sigma for _, sigma in results.values()):.6g}")
            print(f"{corner}_iq_mean_deg = {max((mean for mean, _ in results.values()), key=abs):.6g}")
            print(f"{corner}_iq_over_limit_bound_pct = {100 * bound:.6g}")
    except SpreadError as error:
        print(f"iq spread failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
