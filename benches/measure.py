import numpy as np


def as_series(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or inf")
    return array


def as_increasing(values, name, minimum=1):
    array = as_series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must increase")
    return array


def as_waveform(t, v):
    t = as_increasing(t, "t", 2)
    v = as_series(v, "v", 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    return t, v


def crossings(t, v, level, edge):
    t, v = as_waveform(t, v)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_frequency(t, v, level, t_from, t_to):
    if not t_to > t_from:
        raise ValueError(f"empty window {t_from} to {t_to}")
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if edges.size < 3:
        raise ValueError(
            f"{edges.size} rising crossings of {level} between {t_from:.6g} and {t_to:.6g} s"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges, period):
    ref_edges = as_increasing(ref_edges, "ref_edges")
    fb_edges = as_increasing(fb_edges, "fb_edges")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")

    after = np.searchsorted(fb_edges, ref_edges)
    before = np.maximum(after - 1, 0)
    after = np.minimum(after, fb_edges.size - 1)
    later = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    nearest = np.where(later, after, before)

    errors = fb_edges[nearest] - ref_edges
    orphan = np.flatnonzero(np.abs(errors) > period / 2)
    if orphan.size:
        first = orphan[0]
        raise ValueError(
            f"REF edge {first} at {ref_edges[first]:.6g} s has no FB edge within half a period"
        )
    return errors


def cycles_between(vco_edges, bounds):
    vco_edges = as_increasing(vco_edges, "vco_edges", 2)
    bounds = as_increasing(bounds, "bounds", 2)
    if bounds[0] < vco_edges[0] or bounds[-1] > vco_edges[-1]:
        raise ValueError(
            f"bounds {bounds[0]:.6g} to {bounds[-1]:.6g} s fall outside the oscillator edges "
            f"{vco_edges[0]:.6g} to {vco_edges[-1]:.6g} s"
        )
    position = np.interp(bounds, vco_edges, np.arange(vco_edges.size, dtype=float))
    return np.diff(position)


def high_time(t, v, level, starts, window):
    t, v = as_waveform(t, v)
    starts = as_series(starts, "starts")
    if not window > 0:
        raise ValueError(f"window must be positive, got {window}")
    if starts.min() < t[0] or starts.max() + window > t[-1]:
        raise ValueError("a window reaches outside the waveform")

    widths = []
    for start in starts:
        stop = start + window
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        offset = np.interp(times, t, v) - level
        first, second = offset[:-1], offset[1:]
        step = np.diff(times)

        # a segment crossing the level counts the part above it
        both = (first > 0) & (second > 0)
        crossing = (first > 0) != (second > 0)
        share = np.maximum(first, second)[crossing] / np.abs(first - second)[crossing]
        widths.append(step[both].sum() + (step[crossing] * share).sum())
    return np.array(widths)


def lock_report(errors, cycles, correction, n_last=8, cycles_expected=32,
                window=20e-12, min_error=5e-12, balance=0.0):
    errors = as_series(errors, "errors")
    cycles = as_series(cycles, "cycles")
    correction = as_series(correction, "correction")
    if not errors.size == cycles.size == correction.size:
        raise ValueError(
            f"{errors.size} errors, {cycles.size} cycle counts and "
            f"{correction.size} corrections"
        )
    if errors.size < n_last:
        raise ValueError(f"{errors.size} REF cycles, fewer than the {n_last} judged")

    if not np.isfinite(balance):
        raise ValueError(f"balance must be finite, got {balance}")

    # a zero correction on a large error counts as wrong
    offset = errors - balance
    large = np.abs(offset) > min_error
    wrong_sign = large & (np.sign(correction) != np.sign(offset))

    last_errors = errors[-n_last:]
    last_cycles = cycles[-n_last:]
    settled = (
        np.all(np.abs(last_cycles - cycles_expected) < 0.25)
        and np.all(np.abs(last_errors) <= window)
        and abs(balance) <= window
    )
    return {
        "locked": int(settled and not wrong_sign.any()),
        "final_error_ps": float(errors[-1] * 1e12),
        "worst_error_ps": float(last_errors[np.argmax(np.abs(last_errors))] * 1e12),
        "wrong_sign_cycles": int(wrong_sign.sum()),
    }


def detector_balance(errors, net_width):
    """Phase error at which a line fitted to the detector's net pulse width against error crosses zero."""
    errors = as_series(errors, "errors", 2)
    net_width = as_series(net_width, "net_width", 2)
    if errors.size != net_width.size:
        raise ValueError(f"{errors.size} errors and {net_width.size} net widths")
    if np.ptp(errors) == 0:
        raise ValueError("the errors do not vary, so no line can be fitted")
    slope, intercept = np.polyfit(errors, net_width, 1)
    if not slope > 0:
        raise ValueError(f"the detector's net pulse width falls as the error rises (slope {slope:.3g})")
    return float(-intercept / slope)


def time_average(t, v, t_from, t_to):
    t, v = as_waveform(t, v)
    if not t_to > t_from:
        raise ValueError(f"empty window {t_from:.6g} to {t_to:.6g} s")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(
            f"window {t_from:.6g} to {t_to:.6g} s reaches outside the waveform "
            f"{t[0]:.6g} to {t[-1]:.6g} s"
        )
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[:-1] + values[1:]) / 2) / (t_to - t_from))


def step_figures(errors, step_index, quiet, cycles):
    errors = as_series(errors, "errors")
    if not 1 <= quiet < step_index:
        raise ValueError(f"{quiet} quiet cycles do not fit before the step at REF edge {step_index}")
    if errors.size < step_index + cycles:
        raise ValueError(f"{errors.size} REF edges, fewer than the step at {step_index} and {cycles} cycles after it")

    before = errors[step_index - quiet:step_index]
    return {
        "pre_step_error_ps": float(before[np.argmax(np.abs(before))] * 1e12),
        "baseline": float(np.mean(before)),
        "effective_step_ps": float((errors[step_index] - errors[step_index - 1]) * 1e12),
        "response": errors[step_index:step_index + cycles],
    }
