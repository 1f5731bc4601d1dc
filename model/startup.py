"""Cold start: the logic's start-up, band search and trim, then the closed loop until the lock flag."""

import numpy as np

from model.loop import Loop

TRIM_SCALE = (0.75, 1.0, 1.25, 1.5)
NOMINAL_GAIN = 300e6
# initial phases of the feedback against the first reference edge after hold drops, in reference periods
PHASES = np.linspace(-0.45, 0.45, 5)


class CalibrationError(RuntimeError):
    pass


def count(frequency, cycles, n, fref):
    """Feedback edges that the logic counts over `cycles` reference cycles for an oscillator at `frequency`."""
    return int(np.floor(frequency / n * cycles / fref))


def search(frequency, middle, package, n, fref):
    """Binary search from the top bit at the middle tap, then the chosen band against its upper neighbour.

    frequency(band, volts) is the oscillator's frequency. Returns the band, the trials as
    (band, count) in order, and the reference cycles spent.
    """
    bands = package["BANDS"]
    bits = int(np.log2(bands))
    if 2 ** bits != bands:
        raise CalibrationError(f"{bands} bands is not a power of two")
    trial, settle = package["TRIAL_CYCLES"], package["SETTLE_CYCLES"]
    target = trial
    code, trials = 0, []

    # keep a bit while the band still counts at or below the target
    for bit in reversed(range(bits)):
        band = code | (1 << bit)
        counted = count(frequency(band, middle), trial, n, fref)
        trials.append((band, counted))
        if counted <= target:
            code = band

    # the chosen band and its upper neighbour, the nearer kept (band 000 is counted here too)
    candidates = [code] + ([code + 1] if code + 1 < bands else [])
    counts = []
    for band in candidates:
        counted = count(frequency(band, middle), trial, n, fref)
        trials.append((band, counted))
        counts.append(abs(counted - target))
    chosen = candidates[int(np.argmin(counts))]
    return chosen, trials, len(trials) * (settle + trial)


def trim_from_counts(low, high, volts, n, fref, cycles):
    """Oscillator gain read from the two window-end counts, and the trim whose scale brings it nearest nominal."""
    gain = (high - low) * n * fref / cycles / (volts[1] - volts[0])
    if gain <= 0:
        raise CalibrationError("the window-end counts do not rise with the control voltage")
    code = int(np.argmin([abs(scale * gain - NOMINAL_GAIN) for scale in TRIM_SCALE]))
    return gain, code


def lowest_trimmed_gain(spread=0.35, points=2001):
    """Least oscillator gain times trim scale over raw gains within +-spread of nominal, the trim picked exactly.

    The worst case sits where the pick changes between two scales: 0.75 and 1 meet at 343 MHz/V,
    which the lower scale leaves at 257 MHz/V.
    """
    gains = np.linspace(1 - spread, 1 + spread, points) * NOMINAL_GAIN
    scales = [TRIM_SCALE[int(np.argmin([abs(scale * gain - NOMINAL_GAIN) for scale in TRIM_SCALE]))] for gain in gains]
    return float(np.min(gains * np.array(scales)))


def lock_flag(run, close, package, fref):
    """Time from close at which the lock flag rises, or None.

    Windows of LOCK_WINDOW reference cycles run back to back from close; a window is good when it
    holds exactly LOCK_WINDOW feedback edges and the detector is idle at every falling edge in it.
    """
    period = 1 / fref
    length, needed = package["LOCK_WINDOW"], package["LOCK_WINDOWS"]
    active = run["active"]
    windows = len(active) // length
    edges = run["feedback"]
    streak = 0
    for window in range(windows):
        start, stop = window * length, (window + 1) * length
        # the counter is sampled on falling edges, so a window spans falling edge to falling edge
        edges_in = np.count_nonzero((edges >= (start - 0.5) * period) & (edges < (stop - 0.5) * period))
        good = edges_in == length and not np.any(active[start:stop])
        streak = streak + 1 if good else 0
        if streak == needed:
            return stop * period - 0.5 * period + close
    return None


def cold_start(frequency, taps, package, loop, band_frequency=None, closed_for=20e-6, steps_per_cycle=20):
    """Power-up to lock through the logic's sequence. Returns a dict of the band, trim, counts and times.

    frequency(band, volts) gives the oscillator's frequency for the search and the counts; taps are
    the hold driver's low, middle and high control voltages. loop carries the pump current at trim
    scale 1, the filter, N and the poles; its kvco is replaced by the tuning curve of the chosen band.
    The closed loop starts from the middle tap, with the feedback's phase at each of PHASES in turn,
    and the latest lock counts.
    """
    fref, n = loop.fref, loop.n
    period = 1 / fref
    low, middle, high = taps
    elapsed = package["BIAS_CYCLES"] + package["START_CYCLES"]

    band, trials, spent = search(frequency, middle, package, n, fref)
    elapsed += spent

    # window-end counts
    window, settle = package["WINDOW_CYCLES"], package["SETTLE_CYCLES"]
    count_low = count(frequency(band, low), window, n, fref)
    count_high = count(frequency(band, high), window, n, fref)
    elapsed += 2 * (settle + window)
    target = window
    if not count_low <= target <= count_high:
        raise CalibrationError(f"band {band} counts {count_low} to {count_high} over the window, not {target}")
    gain, trim = trim_from_counts(count_low, count_high, (low, high), n, fref, window)

    # Back to the middle tap for one settling interval, and hold drops on the falling edge before a
    # reference edge, which is t = 0 of the closed run
    elapsed += settle
    close = (elapsed - 0.5) * period

    closed = Loop(loop.icp * TRIM_SCALE[trim], loop.r, loop.c1, loop.c2, n, loop.kvco,
                  mirror_pole=loop.mirror_pole, ring_pole=loop.ring_pole, fref=fref)
    tuning = lambda volts: frequency(band, volts)
    worst = 0.0
    for phase in PHASES:
        # a short run first, since most closes lock within a few microseconds
        for duration in (closed_for / 5, closed_for):
            run = closed.simulate(duration, phase * period, steps_per_cycle, tuning=tuning, voltage=middle)
            locked = lock_flag(run, 0.0, package, fref)
            if locked is not None:
                break
        if locked is None:
            raise CalibrationError(f"no lock within {closed_for * 1e6:.0f} us of close from phase {phase:+.2f}")
        worst = max(worst, locked)
    return {
        "band": band,
        "trials": trials,
        "count_low": count_low,
        "count_high": count_high,
        "gain": gain,
        "trim": trim,
        "close": close,
        "acquire": worst,
        "lock_time": close + 0.5 * period + worst,
    }
