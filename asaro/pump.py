"""Figures of the detector and pump benches: currents, charge per reference cycle and pulse widths."""

import numpy as np

from asaro.measure import MeasureError, crossings


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: a value is not a finite number")
    return values


def match_pct(up, down):
    """Worst |up - down| over their mean, in percent, over pairs measured at the same vctrl.

    Both are magnitudes in amperes. A current that is not positive means the pump did not drive
    that way, so it raises rather than returning a large mismatch.
    """
    up = _finite(up, "up currents")
    down = _finite(down, "down currents")
    if up.size != down.size:
        raise MeasureError(f"{up.size} up currents but {down.size} down currents")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is zero or flows the wrong way")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def worst(errors):
    """The error of largest magnitude, sign kept."""
    errors = _finite(errors, "errors")
    return float(errors[np.argmax(np.abs(errors))])


def resistance(admittance):
    """Series resistance of the filter from its admittance well above the zero, where C1 is a short.

    Returns 1 / Re(Y). Raises on a real part that is not positive.
    """
    admittance = complex(admittance)
    if not np.isfinite(admittance.real) or not np.isfinite(admittance.imag):
        raise MeasureError("admittance is not a finite number")
    if admittance.real <= 0:
        raise MeasureError(f"admittance {admittance:g} has no positive real part")
    return 1 / admittance.real


def charge(t, i, start, stop):
    """Charge in coulombs carried by current i from start to stop, trapezoidal over the samples."""
    t = _finite(t, "time")
    i = _finite(i, "current")
    if t.size != i.size:
        raise MeasureError(f"{t.size} times but {i.size} currents")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the data ({t[0]:g} to {t[-1]:g} s)")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    currents = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.sum((currents[1:] + currents[:-1]) / 2 * np.diff(times)))


def _edges_or_none(t, v, level, edge):
    # The input is checked already, so the only error left is a waveform without such an edge
    try:
        return crossings(t, v, level, edge)
    except MeasureError:
        return np.array([])


def pulse(t, v, level, start, stop):
    """Rise and fall time of the one pulse of v above level between start and stop.

    Raises when the window holds no such pulse, more than one, or a pulse cut by the window.
    """
    t = _finite(t, "time")
    v = _finite(v, "voltage")
    if t.size != v.size:
        raise MeasureError(f"{t.size} times but {v.size} voltages")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    rises, falls = _edges_or_none(t, v, level, "rise"), _edges_or_none(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"{rises.size} rises and {falls.size} falls from {start:g} to {stop:g} s, not one pulse")
    if falls[0] <= rises[0]:
        raise MeasureError(f"the pulse from {start:g} s falls before it rises")
    return float(rises[0]), float(falls[0])


def overlap(first, second):
    """Time that two pulses, each given as (rise, fall), are both high. Raises when they do not overlap."""
    width = min(first[1], second[1]) - max(first[0], second[0])
    if width <= 0:
        raise MeasureError("the two pulses do not overlap")
    return width


def dead_zone(errors, moved):
    """Smallest phase error in a descending search down to which every error moved charge the right way.

    errors are positive phase errors in any unit, largest first. moved[k] is True when both +errors[k]
    and -errors[k] moved charge of their own sign, relative to aligned inputs. Returns the last error
    of the unbroken run of True from the largest. Raises when the largest already fails.
    """
    errors = _finite(errors, "phase errors")
    if len(moved) != errors.size:
        raise MeasureError(f"{errors.size} phase errors but {len(moved)} results")
    if np.any(np.diff(errors) >= 0) or np.any(errors <= 0):
        raise MeasureError("phase errors must be positive and strictly descending")
    if not moved[0]:
        raise MeasureError(f"even {errors[0]:g} moved no charge of the right sign")
    smallest = errors[0]
    for error, ok in zip(errors, moved):
        if not ok:
            break
        smallest = error
    return float(smallest)


def early_ok(excess, error, net, sign, tolerance=0.15):
    """True when one output's pulse outlasted the other's by the phase error, within tolerance, and net charge had the given sign.

    excess and error are in seconds, net in coulombs, sign is +1 for the reference early (up) and -1 for feedback early.
    """
    if not error > 0:
        raise MeasureError("phase error must be positive")
    if sign not in (1, -1):
        raise MeasureError("sign must be +1 or -1")
    for value in (excess, net):
        if not np.isfinite(value):
            raise MeasureError("a width or charge is not a finite number")
    return bool(abs(excess / error - 1) <= tolerance and net * sign > 0)
