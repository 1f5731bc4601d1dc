"""Cold start: the logic's start-up, band search and trim, then the closed loop until the lock flag."""

import numpy as np

from model.loop import Loop

TRIM_NAMES = ("TRIM_SPAN_075", "TRIM_SPAN_100", "TRIM_SPAN_125")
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

    # keep a bit while the band still counts below the target
    for bit in reversed(range(bits)):
        band = code | (1 << bit)
        counted = count(frequency(band, middle), trial, n, fref)
        trials.append((band, counted))
        if counted < target:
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


def trim_code(span, package):
    """Pump trim code for a window-end span (high count - low count) * N, by the package's thresholds.

    A span above TRIM_SPAN_075 takes code 0 (x0.75), above TRIM_SPAN_100 code 1, above TRIM_SPAN_125
    code 2, and any other code 3 (x1.5).
    """
    if missing := [name for name in TRIM_NAMES if name not in package]:
        raise CalibrationError(f"the package sets no {', '.join(missing)}")
    return next((index for index, name in enumerate(TRIM_NAMES) if span > package[name]), len(TRIM_NAMES))


def trim_from_counts(low, high, volts, n, fref, cycles, package):
    """Oscillator gain read from the two window-end counts, and the pump trim the logic picks from them."""
    gain = (high - low) * n * fref / cycles / (volts[1] - volts[0])
    if gain <= 0:
        raise CalibrationError("the window-end counts do not rise with the control voltage")
    return gain, trim_code((high - low) * n, package)


def trim_choices(low, high, n, package):
    """Every trim code the logic can pick when the span's count difference reads one more or one less.

    A count over a window reads its frequency rounded down or up by the phase at which the window
    opens, so the difference of two counts is good to one count either way.
    """
    if not all(isinstance(value, (int, np.integer)) for value in (low, high)) or high <= low:
        raise CalibrationError(f"window-end counts {low!r} and {high!r} do not rise")
    return sorted({trim_code((high - low + slip) * n, package) for slip in (-1, 0, 1)})


def gain_extremes(codes, icp):
    """Trim codes that leave the lowest and the highest pump current, from the currents by code."""
    if not codes:
        raise CalibrationError("no trim codes")
    if missing := [code for code in codes if code not in icp]:
        raise CalibrationError(f"no pump current for trim code {missing[0]}")
    if not all(np.isfinite(icp[code]) and icp[code] > 0 for code in codes):
        raise CalibrationError("a pump current is not a positive number")
    return min(codes, key=lambda code: icp[code]), max(codes, key=lambda code: icp[code])


def release(frequency, middle, package, n, fref, latches=0):
    """The start and the release check, repeated while the ring gives too few edges after release.

    The ring sits in band 0 at the middle tap from reset. It latches at the first `latches` releases
    and counts nothing there. Returns the last release's count, the starts made and the cycles spent.
    """
    tries = package["START_TRIES"]
    if tries < 1:
        raise CalibrationError(f"START_TRIES of {tries} allows no start")
    each = package["START_CYCLES"] + package["RELEASE_SETTLE_CYCLES"] + package["RELEASE_CYCLES"]
    running = count(frequency(0, middle), package["RELEASE_CYCLES"], n, fref)
    for start in range(1, tries + 1):
        counted = 0 if start <= latches else running
        if counted >= package["RELEASE_MIN_EDGES"]:
            return counted, start, start * each
    raise CalibrationError(f"the ring counted {counted} edges after each of {tries} releases, below "
                           f"{package['RELEASE_MIN_EDGES']}")


def window_step(count_low, count_high, target):
    """Band step that the window check asks for: down when the low tap already counts past the target, up when the high tap falls short."""
    return -1 if count_low > target else (1 if count_high < target else 0)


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


def calibrate(frequency, taps, package, n, fref, latches=0):
    """The logic's start-up, search and window-end counts. Returns the band, trim, counts and cycles spent.

    frequency(band, volts) gives the oscillator's frequency; taps are the hold driver's low, middle
    and high control voltages. The ring latches at the first `latches` releases.
    """
    low, middle, high = taps
    released, starts, elapsed = release(frequency, middle, package, n, fref, latches)
    elapsed += package["BIAS_CYCLES"]
    band, trials, spent = search(frequency, middle, package, n, fref)
    elapsed += spent

    # Window-end counts; a band that misses the target is left for its neighbour, one way only
    window, settle = package["WINDOW_CYCLES"], package["SETTLE_CYCLES"]
    target = window
    moved = 0
    while True:
        count_low = count(frequency(band, low), window, n, fref)
        count_high = count(frequency(band, high), window, n, fref)
        elapsed += 2 * (settle + window)
        step = window_step(count_low, count_high, target)
        if step == 0:
            break
        if not 0 <= band + step < package["BANDS"] or moved == -step:
            raise CalibrationError(f"band {band} counts {count_low} to {count_high} over the window, not {target}")
        band, moved = band + step, step
    gain, trim = trim_from_counts(count_low, count_high, (low, high), n, fref, window, package)
    return {"band": band, "trials": trials, "count_low": count_low, "count_high": count_high, "gain": gain,
            "trim": trim, "cycles": elapsed, "release_count": released, "starts": starts}


def cold_start(frequency, taps, package, loops, trim=None, closed_for=20e-6, steps_per_cycle=20, latches=0):
    """Power-up to lock through the logic's sequence. Returns calibrate's dict with the close and lock times.

    loops(code) gives the model at pump trim code `code`; its kvco is replaced by the tuning curve of
    the chosen band. trim, when given, replaces the trim that calibration picks. The closed loop starts
    from the high tap, where the last count left vctrl, with the feedback's phase at each of PHASES
    in turn, and the latest lock counts.
    """
    result = calibrate(frequency, taps, package, loops(0).n, loops(0).fref, latches)
    band = result["band"]
    closed = loops(result["trim"] if trim is None else trim)
    fref = closed.fref
    period = 1 / fref
    high = taps[2]

    # Hold drops on the falling edge after the last count, with vctrl still at the high tap; the
    # next reference edge is t = 0 of the closed run
    close = (result["cycles"] + 0.5) * period

    tuning = lambda volts: frequency(band, volts)
    worst = 0.0
    for phase in PHASES:
        # a short run first, since most closes lock within a few microseconds
        for duration in (closed_for / 5, closed_for):
            run = closed.simulate(duration, phase * period, steps_per_cycle, tuning=tuning, voltage=high)
            locked = lock_flag(run, 0.0, package, fref)
            if locked is not None:
                break
        if locked is None:
            raise CalibrationError(f"no lock within {closed_for * 1e6:.0f} us of close from phase {phase:+.2f}")
        worst = max(worst, locked)
    return result | {"close": close, "acquire": worst, "lock_time": close + 0.5 * period + worst}
