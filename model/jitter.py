"""Phase-noise and jitter budget of the PLL from impulse sensitivity and device noise densities."""

import itertools

import numpy as np

BOLTZMANN = 1.380649e-23


def _series(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name} must be a one-dimensional series of at least {minimum} values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


# lasting phase steps from crossing times

def paired_delays(reference, kicked, tolerance):
    """Delay of each kicked crossing behind its reference crossing, at the reference times.

    Crossings pair with the nearest one of the other run, and a pair further apart than tolerance fails.
    """
    reference = _series(reference, "reference crossings", 2)
    kicked = _series(kicked, "kicked crossings", 2)
    index = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    nearer = np.where(np.abs(kicked[index - 1] - reference) < np.abs(kicked[index] - reference), index - 1, index)
    delays = kicked[nearer] - reference
    if np.any(np.abs(delays) > tolerance):
        worst = float(np.max(np.abs(delays)))
        raise ValueError(f"a kicked crossing lies {worst * 1e12:.2f} ps from its reference, more than "
                         f"{tolerance * 1e12:.2f} ps")
    return delays


def step_fit(groups, kicks, guard, time_constants):
    """Lasting delay step of each kick from the crossing delays of several groups of crossings.

    groups is a list of (times, delays) pairs, one for each core's crossings. Each kick adds a step
    that every group shares, plus, in each group, transients that decay with each of time_constants.
    Crossings within guard after a kick are left out. Returns the steps and the rms residual.
    """
    kicks = _series(kicks, "kick times")
    rows, targets = [], []
    count = kicks.size
    for group, (times, delays) in enumerate(groups):
        times, delays = _series(times, "crossing times"), _series(delays, "crossing delays")
        if times.size != delays.size:
            raise ValueError("crossing times and delays differ in length")
        for time, delay in zip(times, delays):
            if np.any((time > kicks) & (time < kicks + guard)):
                continue
            after = time >= kicks
            row = [after.astype(float)]
            for tau in time_constants:
                for other in range(len(groups)):
                    decay = np.where(after, np.exp(-np.clip(time - kicks, 0, None) / tau), 0.0)
                    row.append(decay if other == group else np.zeros(count))
            rows.append(np.concatenate(row))
            targets.append(delay)
    matrix, targets = np.array(rows), np.array(targets)
    if matrix.shape[0] <= matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} crossings for {matrix.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    residual = targets - matrix @ solution
    return solution[:count], float(np.sqrt(np.mean(residual ** 2)))


def lasting_steps(groups, kicks, guard, grid, modes=2):
    """step_fit with the transients' time constants chosen from grid by least squares."""
    best = None
    for taus in itertools.combinations(sorted(grid), modes):
        steps, rms = step_fit(groups, kicks, guard, taus)
        if best is None or rms < best[1]:
            best = (steps, rms, taus)
    if best is None:
        raise ValueError(f"a grid of {len(grid)} time constants holds no set of {modes}")
    return best


# impulse sensitivity

def kick_phases(kicks, rises, period):
    """Phase of each kick in radians after the latest rising crossing before it."""
    kicks, rises = _series(kicks, "kick times"), _series(rises, "rising crossings", 2)
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first rising crossing")
    return 2 * np.pi * np.mod((kicks - rises[index]) / period, 1.0)


def sensitivity(phases, steps, period, charge, harmonics=4, limit=4.0, most=4):
    """Fourier coefficients of the lasting phase shift per unit charge (rad/C) against the kick's phase,
    and a mask of the kicks kept.

    A delay step of dt is a phase shift of -2 pi dt / period. Two kicks close in time can trade parts of
    their steps through the slow transients, so the kick furthest from the fit is dropped while it lies
    more than limit robust deviations away, at most most times. Returns the coefficients as
    (a0, a1, b1, a2, b2, ...) and the mask.
    """
    phases, steps = _series(phases, "kick phases"), _series(steps, "steps")
    if phases.size != steps.size:
        raise ValueError("kick phases and steps differ in length")
    if phases.size - most < 2 * harmonics + 2:
        raise ValueError(f"{phases.size} kicks cannot set {harmonics} harmonics")
    if not (period > 0 and charge != 0):
        raise ValueError("period must be positive and charge nonzero")
    shift = -2 * np.pi * steps / period / charge
    basis = fourier_basis(phases, harmonics)
    kept = np.ones(phases.size, dtype=bool)
    for _ in range(most + 1):
        coefficients, *_ = np.linalg.lstsq(basis[kept], shift[kept], rcond=None)
        residual = np.where(kept, np.abs(shift - basis @ coefficients), -1.0)
        scale = 1.4826 * np.median(residual[kept])
        worst = int(np.argmax(residual))
        if residual[worst] <= limit * scale or kept.sum() <= phases.size - most:
            break
        kept[worst] = False
    return coefficients, kept


def fourier_basis(phases, harmonics):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.column_stack(columns)


def evaluate(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (coefficients.size - 1) // 2
    return fourier_basis(np.atleast_1d(phases), harmonics) @ coefficients


def node_weights(coefficients, phase):
    """Sensitivity of each tank node at the I core's phase, from the positive I node's own.

    The I core's negative node runs half a cycle from its positive node, and Q lags I by a quarter
    cycle, so each node's sensitivity is the measured one shifted by its own phase. A centre tap's
    current divides evenly between its two nodes.
    """
    value = lambda offset: float(evaluate(coefficients, phase + offset)[0])
    weights = {"i_p": value(0.0), "i_n": value(np.pi), "q_p": value(-np.pi / 2), "q_n": value(np.pi / 2)}
    weights["i_ct"] = (weights["i_p"] + weights["i_n"]) / 2
    weights["q_ct"] = (weights["q_p"] + weights["q_n"]) / 2
    return weights


# oscillator phase noise

def white_phase_noise(offsets, densities):
    """L(f) in 1/Hz from samples over one cycle of the effective sensitivity times a white source.

    densities are in rad/s per root Hz (sensitivity in rad/C times a one-sided current density), one
    for each evenly spaced phase; the white noise reaches the phase through their rms over the cycle.
    """
    offsets = _series(offsets, "offsets")
    densities = _series(densities, "densities")
    return np.mean(densities ** 2) / (2 * (2 * np.pi * offsets) ** 2)


def flicker_phase_noise(offsets, effective, reference_frequency):
    """L(f) in 1/Hz from samples of the signed effective sensitivity of a flicker source.

    effective is in rad/s per root Hz at reference_frequency, one for each evenly spaced phase; only
    its mean over the cycle reaches the phase, and the source's density falls as 1/f.
    """
    offsets = _series(offsets, "offsets")
    effective = _series(effective, "effective sensitivity")
    return np.mean(effective) ** 2 * (reference_frequency / offsets) / (2 * (2 * np.pi * offsets) ** 2)


def tank_loss_conductance(frequency, inductance, series, shunt):
    """Parallel conductance of one coil half: its shunt resistor and its series loss seen across it."""
    reactance = 2 * np.pi * frequency * inductance
    return 1 / shunt + series / (series ** 2 + reactance ** 2)


def figure_of_merit(phase_noise_1mhz, frequency, power):
    """L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW), in dB, with L in 1/Hz."""
    if not (phase_noise_1mhz > 0 and frequency > 0 and power > 0):
        raise ValueError("phase noise, frequency and power must be positive")
    return 10 * np.log10(phase_noise_1mhz) - 20 * np.log10(frequency / 1e6) + 10 * np.log10(power / 1e-3)


# closed loop

def loop_gain(offsets, impedance, current, gain, ratio):
    """Open-loop gain Icp Z Kvco / (2 pi j f N), with Kvco in Hz/V."""
    offsets = _series(offsets, "offsets")
    return current * np.asarray(impedance, dtype=complex) * gain / (2j * np.pi * offsets * ratio)


def oscillator_transfer(open_loop):
    """Oscillator phase to output phase: high pass."""
    return 1 / (1 + np.asarray(open_loop, dtype=complex))


def reference_transfer(open_loop, ratio):
    """Reference phase (and detector, divider and pump referred to it) to output phase: N times low pass."""
    open_loop = np.asarray(open_loop, dtype=complex)
    return ratio * open_loop / (1 + open_loop)


def filter_noise_voltages(offsets, r1, c1, c2, r3, c3, load, temperature):
    """Noise density at VCTRL (V per root Hz) of R1 and of R3 in the filter with the cores' admittance on VCTRL."""
    offsets = _series(offsets, "offsets")
    s = 2j * np.pi * offsets
    pump_node = s * c1 / (1 + s * r1 * c1) + s * c2
    ctrl_node = s * c3 + np.asarray(load, dtype=complex)
    determinant = (pump_node + 1 / r3) * (ctrl_node + 1 / r3) - 1 / r3 ** 2
    thermal = lambda r: np.sqrt(4 * BOLTZMANN * temperature * r)
    # R1's source drives the pump node through C1; R3's drives its own ends apart
    injected = thermal(r1) * s * c1 / (1 + s * r1 * c1)
    from_r1 = injected * (1 / r3) / determinant
    from_r3 = thermal(r3) / r3 * pump_node / determinant
    return np.abs(from_r1), np.abs(from_r3)


def control_to_phase(offsets, voltage_density, gain):
    """Output phase noise L(f) of a VCTRL density before the loop acts: Kvco v / f, halved into L."""
    offsets = _series(offsets, "offsets")
    return (gain * np.asarray(voltage_density, dtype=float) / offsets) ** 2 / 2


def sampled_jitter_noise(offsets, sigma, rate):
    """L(f) at the detector's input of a white timing error of sigma seconds rms on every edge at rate."""
    offsets = _series(offsets, "offsets")
    return np.full(offsets.shape, (2 * np.pi * rate) ** 2 * sigma ** 2 / rate)


def integrated_jitter(offsets, phase_noise, carrier, band=(10e3, 40e6)):
    """rms jitter in seconds of L(f) (1/Hz) integrated over band, double-sided, on a log grid."""
    offsets = _series(offsets, "offsets", 2)
    phase_noise = _series(phase_noise, "phase noise", 2)
    if offsets.shape != phase_noise.shape:
        raise ValueError("offsets and phase noise differ in length")
    if np.any(np.diff(offsets) <= 0) or offsets[0] > band[0] or offsets[-1] < band[1]:
        raise ValueError(f"offsets must rise and cover {band[0]:.3g} to {band[1]:.3g} Hz")
    if np.any(phase_noise < 0):
        raise ValueError("phase noise must not be negative")
    inside = (offsets >= band[0]) & (offsets <= band[1])
    f, level = offsets[inside], phase_noise[inside]
    # trapezoids in log frequency, each integrand taken as f L(f)
    area = np.sum(np.diff(np.log(f)) * (f[1:] * level[1:] + f[:-1] * level[:-1]) / 2)
    return float(np.sqrt(2 * area) / (2 * np.pi * carrier))
