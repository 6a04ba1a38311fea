import numpy as np


def as_frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2:
        raise ValueError("f must be a one-dimensional sweep of at least two points")
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("f must be finite and positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("f must increase")
    return f


def filter_impedance(f, r1, c1, c2, r3, c3):
    f = as_frequencies(f)
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2), ("r3", r3), ("c3", c3)):
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative, got {value}")

    # branch admittances stay finite with c3 = 0 (second-order filter)
    s = 2j * np.pi * f
    admittance = s * c1 / (1 + s * r1 * c1) + s * c2 + s * c3 / (1 + s * r3 * c3)
    return 1 / (admittance * (1 + s * r3 * c3))


def open_loop(f, z, icp, kvco, n):
    f = as_frequencies(f)
    z = np.asarray(z, dtype=complex)
    if z.shape != f.shape:
        raise ValueError(f"z has shape {z.shape} and f has {f.shape}")
    if not (icp > 0 and kvco > 0 and n > 0):
        raise ValueError("icp, kvco and n must be positive")
    return icp * z * kvco / (2j * np.pi * f * n)


def crossover_margin(f, g):
    f = as_frequencies(f)
    g = np.asarray(g, dtype=complex)
    if g.shape != f.shape:
        raise ValueError(f"g has shape {g.shape} and f has {f.shape}")
    if not np.all(np.isfinite(g)) or np.any(g == 0):
        raise ValueError("g must be finite and nonzero")

    above = np.abs(g) >= 1
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size != 1:
        raise ValueError(f"{index.size} unity-gain crossings between {f[0]:.3g} and {f[-1]:.3g} Hz")
    i = index[0]

    # log-magnitude against log-frequency
    level = np.log(np.abs(g[i:i + 2]))
    fraction = -level[0] / (level[1] - level[0])
    crossover = np.exp(np.log(f[i]) + fraction * np.log(f[i + 1] / f[i]))

    # the phase is taken in (-360, 0] degrees because the oscillator's
    # integrator alone contributes -90
    step = np.angle(g[i + 1] / g[i])
    phase = np.degrees(np.angle(g[i]) + fraction * step)
    if phase > 0:
        phase -= 360
    return float(crossover), float(180 + phase)
