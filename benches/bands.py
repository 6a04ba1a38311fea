from dataclasses import dataclass

import numpy as np

BAND_CODES = 8


def tuning_figures(table):
    if not table:
        raise ValueError("empty tuning table")

    lowest, highest, overlaps = [], [], []
    for temperature, frequencies in table.items():
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.ndim != 2:
            raise ValueError(f"{temperature} C: table must be band code by vctrl")
        codes, points = frequencies.shape
        if codes != BAND_CODES:
            raise ValueError(f"{temperature} C: {codes} band codes, expected {BAND_CODES}")
        if points < 2:
            raise ValueError(f"{temperature} C: {points} vctrl points, at least 2 needed")
        if not np.all(np.isfinite(frequencies)):
            raise ValueError(f"{temperature} C: NaN or inf in the table")

        # code 0 is the highest band
        top = frequencies.max(axis=1)
        bottom = frequencies.min(axis=1)
        lowest.append(bottom[-1])
        highest.append(top[0])
        overlaps.append((top[1:] - bottom[:-1]).min())

    return {
        "fmin_ghz": max(lowest) / 1e9,
        "fmax_ghz": min(highest) / 1e9,
        "overlap_mhz": min(overlaps) / 1e6,
    }


N = 32
WINDOW_CYCLES = 1024
# the kept count may be this many counts off 1024 before CAL_FAIL (1.2%)
CAL_FAIL_COUNTS = 12
VCTRL_RANGE = (0.40, 1.30)
LOCK_WINDOW = (0.535, 1.165)
VMID = 0.85


def window_count(frequency, reference):
    """FB rising edges over one search window of REF cycles."""
    return int(np.floor(WINDOW_CYCLES * frequency / (N * reference)))


def band_search(frequency_at_vmid, target):
    """Code kept by the band search for a target, its window count, and whether CAL_FAIL is set."""
    reference = target / N
    counts = {}

    def count(code):
        if code not in counts:
            if code not in frequency_at_vmid:
                raise ValueError(f"no frequency for code {code} at VMID")
            value = frequency_at_vmid[code]
            if not np.isfinite(value) or value <= 0:
                raise ValueError(f"code {code}: frequency {value!r} at VMID")
            counts[code] = window_count(value, reference)
        return counts[code]

    # successive approximation from code 0, the fastest band
    code = 0
    for bit in (2, 1, 0):
        trial = code | (1 << bit)
        if count(trial) >= WINDOW_CYCLES:
            code = trial

    # one neighbour on the side the count points to; a tie keeps the first result
    neighbour = code + 1 if count(code) >= WINDOW_CYCLES else code - 1
    if 0 <= neighbour < BAND_CODES:
        if abs(count(neighbour) - WINDOW_CYCLES) < abs(count(code) - WINDOW_CYCLES):
            code = neighbour
    kept = count(code)
    return code, kept, abs(kept - WINDOW_CYCLES) > CAL_FAIL_COUNTS


def targets(low=3.12e9, high=3.28e9):
    """Targets from low to high one window count apart, high included."""
    values = [low]
    while values[-1] * (1 + 1 / WINDOW_CYCLES) < high:
        values.append(values[-1] * (1 + 1 / WINDOW_CYCLES))
    return values + [high]


def vctrl_for(vctrl, frequency, target):
    """Control voltage that puts one code's tuning curve at the target.

    Inside the table it interpolates linearly, and where the curve crosses the target more than once
    it takes the crossing nearest VMID, which the loop reaches first after band search. Outside, it
    extends the end segment on the side the target lies, so an unreachable target lands outside the
    control range; a flat or turned end puts it one whole range beyond that end.
    """
    return vctrl_from(vctrl, frequency, target, VMID)


def vctrl_from(vctrl, frequency, target, start):
    """As vctrl_for, with the loop starting from start in place of VMID."""
    vctrl = as_points(vctrl, frequency)
    frequency = np.asarray(frequency, dtype=float)
    crossings = []
    for k in range(len(vctrl) - 1):
        low, high = sorted((frequency[k], frequency[k + 1]))
        if low <= target <= high and frequency[k] != frequency[k + 1]:
            share = (target - frequency[k]) / (frequency[k + 1] - frequency[k])
            crossings.append(float(vctrl[k] + share * (vctrl[k + 1] - vctrl[k])))
    if crossings:
        return min(crossings, key=lambda value: abs(value - start))

    # frequency falls with vctrl, so a target above the curve lies below the range
    below = target > frequency.max()
    first, second = (0, 1) if below else (-2, -1)
    slope = (frequency[second] - frequency[first]) / (vctrl[second] - vctrl[first])
    end = vctrl[first] if below else vctrl[second]
    if slope < 0:
        return float(end + (target - frequency[first if below else second]) / slope)
    span = VCTRL_RANGE[1] - VCTRL_RANGE[0]
    return float(end - span if below else end + span)


def as_points(vctrl, frequency):
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape:
        raise ValueError(f"{vctrl.shape} control voltages for {frequency.shape} frequencies")
    if vctrl.size < 2:
        raise ValueError("a tuning curve needs at least 2 points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise ValueError("NaN or inf in a tuning curve")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("control voltages must increase")
    return vctrl


def spare_share(vctrl):
    """Spare control range at the nearer end, as a share of the whole range (negative outside it)."""
    low, high = VCTRL_RANGE
    return min(vctrl - low, high - vctrl) / (high - low)


@dataclass
class Case:
    spare: float
    target: float
    search_temp: float
    code: int
    temp: float
    vctrl: float


def varactor_spare(vctrl, tables, vmid, extremes):
    """Worst spare over the targets and search temperatures, and every search result.

    vctrl holds the table's control voltages, tables maps each temperature to a band code by vctrl
    array of frequencies, vmid maps each search temperature to the frequency of every code at VMID,
    and extremes names the temperatures at which the kept code must reach the target.
    """
    return spare_from_levels({temp: vctrl for temp in extremes}, tables, vmid, {temp: VMID for temp in vmid},
                             extremes)


def spare_from_levels(points, tables, searched, levels, extremes):
    """As varactor_spare, for a search held at a measured level instead of VMID.

    points maps each extreme to its table's control voltages, searched maps each search temperature to
    the frequency of every code at that temperature's hold level, and levels gives that level, from which
    the loop starts after the search.
    """
    if not searched:
        raise ValueError("no search temperature")
    for temp in extremes:
        if temp not in tables:
            raise ValueError(f"no tuning table at {temp} C")
        if temp not in points:
            raise ValueError(f"no control voltages for the table at {temp} C")
    for temp in searched:
        if temp not in levels:
            raise ValueError(f"no hold level at {temp} C")
        check_level(levels[temp])
    worst, results = None, []
    for search_temp, at_level in searched.items():
        for target in targets():
            code, count, failed = band_search(at_level, target)
            results.append((search_temp, target, code, count, failed))
            for temp in extremes:
                curve = np.asarray(tables[temp], dtype=float)[code]
                needed = vctrl_from(points[temp], curve, target, levels[search_temp])
                case = Case(spare_share(needed), target, search_temp, code, temp, needed)
                if worst is None or case.spare < worst.spare:
                    worst = case
    return worst, results


def check_level(level):
    """A hold level as a number inside the lock window."""
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise ValueError(f"hold level {level!r} is not a number") from None
    if not LOCK_WINDOW[0] < level < LOCK_WINDOW[1]:
        raise ValueError(f"hold level {level!r} V is outside the lock window {LOCK_WINDOW[0]} to {LOCK_WINDOW[1]} V")
    return level


def level_points(vctrl, level):
    """Table control voltages with VMID replaced by a hold level, which must lie between its neighbours."""
    vctrl = [float(value) for value in vctrl]
    if VMID not in vctrl:
        raise ValueError(f"VMID ({VMID} V) is not among the control voltages {vctrl}")
    index = vctrl.index(VMID)
    level = check_level(level)
    low = vctrl[index - 1] if index > 0 else -np.inf
    high = vctrl[index + 1] if index + 1 < len(vctrl) else np.inf
    if not low < level < high:
        raise ValueError(f"hold level {level:.4f} V does not lie between the table's {low} and {high} V")
    return tuple(vctrl[:index] + [level] + vctrl[index + 1:])


def gain_range(vctrl, tables, codes, span=LOCK_WINDOW):
    """Smallest and largest magnitude of the segment slopes inside the span, over the codes and tables."""
    vctrl = np.asarray(vctrl, dtype=float)
    inside = [k for k in range(len(vctrl)) if span[0] - 1e-9 <= vctrl[k] <= span[1] + 1e-9]
    if len(inside) < 2:
        raise ValueError(f"fewer than 2 table points within {span[0]} to {span[1]} V")
    slopes = []
    for temp, table in tables.items():
        table = np.asarray(table, dtype=float)
        if table.shape != (BAND_CODES, len(vctrl)):
            raise ValueError(f"{temp} C: table of shape {table.shape} for {len(vctrl)} control voltages")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{temp} C: NaN or inf in the table")
        for code in codes:
            if not 0 <= code < BAND_CODES:
                raise ValueError(f"band code {code} is outside 0 to {BAND_CODES - 1}")
            curve = table[code]
            for first, second in zip(inside[:-1], inside[1:]):
                slopes.append(abs((curve[second] - curve[first]) / (vctrl[second] - vctrl[first])))
    if not slopes:
        raise ValueError("no code to take the gain of")
    return min(slopes), max(slopes)


def code_steps(at_level):
    """Step from each code to the next slower one, as a share of the slower code's frequency.

    at_level maps each search temperature to the frequency of every code at that temperature's hold level.
    Returns the steps of codes 0 to 6 at each temperature; a code that is not slower than the one before
    it is an error, because the search assumes frequency falls with code.
    """
    if not at_level:
        raise ValueError("no search temperature")
    steps = {}
    for temp, frequencies in at_level.items():
        missing = [code for code in range(BAND_CODES) if code not in frequencies]
        if missing:
            raise ValueError(f"{temp} C: no frequency for code {missing[0]}")
        values = np.array([frequencies[code] for code in range(BAND_CODES)], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"{temp} C: NaN, inf or non-positive frequency among the codes")
        ratios = values[:-1] / values[1:] - 1
        if np.any(ratios <= 0):
            code = int(np.argmax(ratios <= 0))
            raise ValueError(f"{temp} C: code {code + 1} is not slower than code {code}")
        steps[temp] = ratios
    return steps
