"""Phase noise of the loop from device noise and the ring's impulse sensitivity, and its jitter.

Every spectrum here is one-sided: currents in A^2/Hz, phase in rad^2/Hz, and L(f) = S_phi(f) / 2.
"""

import numpy as np


class NoiseError(ValueError):
    pass


def _spectrum(f, values, name):
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=float)
    if f.ndim != 1 or f.size < 2 or values.shape[-1] != f.size:
        raise NoiseError(f"{name}: frequencies and values do not match")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{name}: a value is not a finite number")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"{name}: frequencies must be positive and rising")
    if np.any(values < 0):
        raise NoiseError(f"{name}: a power density is negative")
    return f, values


def resample(f, values, grid):
    """Log-log interpolation of a spectrum onto grid; ends held flat outside the data."""
    f, values = _spectrum(f, values, "spectrum")
    floor = np.maximum(values, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(floor)))


def jitter(f, ssb, start=10e3, stop=25e6, carrier=600e6):
    """RMS jitter in seconds from L(f) (linear, 1/Hz) integrated from start to stop.

    The spectrum is taken as a power law between its points, so each segment integrates exactly.
    """
    f, ssb = _spectrum(f, ssb, "phase noise")
    if not f[0] <= start < stop <= f[-1]:
        raise NoiseError(f"the spectrum spans {f[0]:g} to {f[-1]:g} Hz, not {start:g} to {stop:g} Hz")
    grid = np.unique(np.concatenate(([start, stop], f[(f > start) & (f < stop)])))
    level = resample(f, ssb, grid)
    total = 0.0
    for (f1, f2), (l1, l2) in zip(zip(grid[:-1], grid[1:]), zip(level[:-1], level[1:])):
        if l1 <= 0 or l2 <= 0:
            total += (l1 + l2) / 2 * (f2 - f1)
            continue
        slope = np.log(l2 / l1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * np.log(f2 / f1)
        else:
            total += l1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(2 * total) / (2 * np.pi * carrier))


def isf_moments(phases, sensitivity):
    """Mean and mean square of a sampled sensitivity over one cycle, by the trapezoid on the circle.

    phases are fractions of a cycle in [0, 1), in any order; sensitivity is in s/C (delay per charge).
    """
    phases = np.asarray(phases, dtype=float) % 1.0
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.size < 4 or phases.size != sensitivity.size:
        raise NoiseError("fewer than four sensitivity samples, or unequal lengths")
    order = np.argsort(phases)
    phases, sensitivity = phases[order], sensitivity[order]
    if np.any(np.diff(phases) <= 0):
        raise NoiseError("two sensitivity samples share a phase")
    gaps = np.diff(np.concatenate((phases, [phases[0] + 1])))
    if gaps.max() > 0.25:
        raise NoiseError(f"the samples leave {gaps.max() * 100:.0f}% of the cycle uncovered")
    following = np.roll(sensitivity, -1)
    mean = float(np.sum((sensitivity + following) / 2 * gaps))
    square = float(np.sum((sensitivity ** 2 + following ** 2) / 2 * gaps))
    return mean, square


def ring_phase_noise(f, carrier, phases, sensitivity, noise_phases, noise_f, noise, nodes=8):
    """L(f) of the free-running ring from charge sensitivity and node noise at points of its cycle.

    sensitivity (s/C) is sampled at phases; noise[k] is the node's short-circuit noise current (A^2/Hz,
    over noise_f) with the ring frozen at noise_phases[k]. The white floor of each point is its value
    at the highest frequency; it is weighted by the sensitivity's mean square there, while the rest
    (flicker) is slow against the cycle and is weighted by the square of the cycle mean of
    sensitivity times its amplitude. The nodes are alike, so one node's result is scaled by their count.
    """
    noise_f, noise = _spectrum(noise_f, noise, "ring node noise")
    noise = np.atleast_2d(noise)
    noise_phases = np.asarray(noise_phases, dtype=float) % 1.0
    if noise.shape[0] != noise_phases.size:
        raise NoiseError("one noise spectrum is needed for every noise phase")
    order = np.argsort(phases)
    closed_phases = np.concatenate((np.asarray(phases)[order] - 1, np.asarray(phases)[order], np.asarray(phases)[order] + 1))
    closed_values = np.tile(np.asarray(sensitivity)[order], 3)
    at_noise = np.interp(noise_phases, closed_phases, closed_values)

    white = noise[:, -1]
    flicker = np.clip(resample_rows(noise_f, noise, f) - white[:, None], 0, None)
    white_mean, _ = isf_moments(noise_phases, at_noise ** 2 * white)
    # cycle mean of h * sqrt(S_flicker), one per offset frequency
    amplitude = np.array([isf_moments(noise_phases, at_noise * np.sqrt(flicker[:, column]))[0] for column in range(len(f))])
    omega = 2 * np.pi * carrier
    s_phi = nodes * omega ** 2 * (white_mean + amplitude ** 2) / (2 * np.pi * np.asarray(f)) ** 2
    return s_phi / 2


def resample_rows(f, rows, grid):
    return np.array([resample(f, row, grid) for row in rows])


def current_fm_noise(f, noise_f, noise, hz_per_amp):
    """L(f) from a noise current that sets the oscillator's frequency at hz_per_amp."""
    level = resample(noise_f, noise, f)
    return hz_per_amp ** 2 * level / np.asarray(f) ** 2 / 2


def pump_noise(f, noise_f, noise, loop):
    """L(f) at the oscillator from a noise current into vctrl, through the closed loop."""
    level = resample(noise_f, noise, f)
    shaping = np.abs(loop.closed(f)) ** 2
    s_phi = level * (2 * np.pi * loop.n / loop.icp) ** 2 * shaping
    return s_phi / 2


def figure_of_merit(ssb_at, offset, carrier, power):
    """Oscillator figure of merit in dB: L(offset) - 20 log(f0 / offset) + 10 log(P / 1 mW)."""
    if ssb_at <= 0 or power <= 0:
        raise NoiseError("phase noise and power must be positive")
    return float(10 * np.log10(ssb_at) - 20 * np.log10(carrier / offset) + 10 * np.log10(power / 1e-3))
