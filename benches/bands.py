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
