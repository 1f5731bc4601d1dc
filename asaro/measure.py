"""Measurements on simulated waveforms, each raising MeasureError when the answer is not in the data."""

import numpy as np


class MeasureError(ValueError):
    """No edge, too few cycles, a flat or stopped waveform, or garbled input.

    A bench lets this end the run, so a stopped ring prints no figure rather than 0 Hz.
    """


EDGES = ("rise", "fall", "both")


def _arrays(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    for array in arrays:
        if array.ndim != 1:
            raise MeasureError("waveforms must be one-dimensional")
        if array.size < 2:
            raise MeasureError("fewer than two samples")
        if not np.all(np.isfinite(array)):
            raise MeasureError("waveform holds a NaN or an infinity")
    if len({array.size for array in arrays}) != 1:
        raise MeasureError(f"arrays of unequal length: {[array.size for array in arrays]}")
    return arrays


def _time(t, *signals):
    t, *signals = _arrays(t, *signals)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return (t, *signals)


def _check_start(t, start):
    if start is not None and not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")


def _edges(t, v, level, edge, start=None):
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, not {edge!r}")
    if not np.isfinite(level):
        raise MeasureError("level is not a number")

    # A sample exactly at the level counts as high, so a touch reads as one rise and one fall.
    high = v >= level
    before, after = high[:-1], high[1:]
    if edge == "rise":
        index = np.flatnonzero(~before & after)
    elif edge == "fall":
        index = np.flatnonzero(before & ~after)
    else:
        index = np.flatnonzero(before != after)

    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    if start is not None:
        times = times[times >= start]
    return times


def crossings(t, v, level, edge):
    """Times at which v crosses level on the given edge, interpolated linearly between samples."""
    t, v = _time(t, v)
    times = _edges(t, v, level, edge)
    if times.size == 0:
        raise MeasureError(f"no {edge} crossing of {level:g}")
    return times


def _cycles(t, edges, min_cycles):
    if edges.size - 1 < min_cycles:
        raise MeasureError(f"{max(edges.size - 1, 0)} whole cycles, fewer than {min_cycles}")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if t[-1] - edges[-1] > 2 * period:
        raise MeasureError(f"no edge in the last {(t[-1] - edges[-1]) / period:.1f} periods, so the waveform stopped")


def cycle_window(t, v, level, start, cycles):
    """Times of the first rising crossing after start and of the rising crossing whole cycles later.

    Raises when fewer than that many whole cycles follow start, or when the waveform stops before the
    end of the data.
    """
    t, v = _time(t, v)
    _check_start(t, start)
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasureError(f"cycles must be a whole number of at least one, not {cycles!r}")
    rises = _edges(t, v, level, "rise", start)
    _cycles(t, rises, cycles)
    return float(rises[0]), float(rises[cycles])


def frequency(t, v, level, start=None, min_cycles=4):
    """Mean frequency from the rising crossings after start.

    Raises when fewer than min_cycles whole cycles are found, when no rising edge falls in the last
    two periods of the data, or when the longest and shortest periods differ by more than 5% of the
    mean, as for a ring that is still starting or dying.
    """
    t, v = _time(t, v)
    _check_start(t, start)
    rises = _edges(t, v, level, "rise", start)
    _cycles(t, rises, min_cycles)

    periods = np.diff(rises)
    mean = periods.mean()
    spread = (periods.max() - periods.min()) / mean
    if spread > 0.05:
        raise MeasureError(f"periods spread by {spread * 100:.1f}%, so the waveform is not a steady oscillation")
    return float(1 / mean)


def differential_frequency(t, vp, vn, start=None, min_cycles=4):
    """Frequency of vp - vn crossing zero, as for frequency."""
    t, vp, vn = _time(t, vp, vn)
    return frequency(t, vp - vn, 0.0, start, min_cycles)


def duty(t, v, level, start=None, min_cycles=1):
    """Mean high fraction in percent, over the whole cycles (rise to rise) after start."""
    t, v = _time(t, v)
    _check_start(t, start)
    rises = _edges(t, v, level, "rise", start)
    falls = _edges(t, v, level, "fall", start)
    _cycles(t, rises, min_cycles)

    # Edges alternate, so the first fall after each rise ends its high time.
    ends = falls[np.searchsorted(falls, rises[:-1])]
    high = ends - rises[:-1]
    return float(100 * high.sum() / (rises[-1] - rises[0]))


def delay(t, a, b, level_a, level_b, edge_a, edge_b):
    """Mean time from each edge of a to the next edge of b. Edges of a with no later edge of b are left out."""
    t, a, b = _time(t, a, b)
    starts = _edges(t, a, level_a, edge_a)
    ends = _edges(t, b, level_b, edge_b)
    if starts.size == 0 or ends.size == 0:
        raise MeasureError(f"no {edge_a} edge on a or no {edge_b} edge on b")

    following = np.searchsorted(ends, starts, side="left")
    paired = following < ends.size
    if not np.any(paired):
        raise MeasureError("no edge of b follows an edge of a")
    return float(np.mean(ends[following[paired]] - starts[paired]))


def phase_deg(t, a, b, level, edge="rise", start=None):
    """Mean phase of b after a, in degrees from 0 to 360, over the whole cycles of a after start.

    Every edge of b inside those cycles is read against the edge of a before it. Raises when b does
    not run at the frequency of a (its edge count over the cycles of a is off by more than one).
    """
    t, a, b = _time(t, a, b)
    _check_start(t, start)
    edges_a = _edges(t, a, level, edge, start)
    edges_b = _edges(t, b, level, edge, start)
    _cycles(t, edges_a, 1)
    if edges_b.size == 0:
        raise MeasureError(f"no {edge} edge on b")

    cycles = edges_a.size - 1
    inside = edges_b[(edges_b >= edges_a[0]) & (edges_b < edges_a[-1])]
    if abs(inside.size - cycles) > 1 or inside.size == 0:
        raise MeasureError(f"b has {inside.size} edges over {cycles} cycles of a, so the two run at different frequencies")

    # Each edge of b is read against the cycle of a that holds it
    cycle = np.searchsorted(edges_a, inside, side="right") - 1
    phases = 2 * np.pi * (inside - edges_a[cycle]) / (edges_a[cycle + 1] - edges_a[cycle])

    # Average as unit vectors, because a phase near 0 wraps to 359 on some cycles and would read 180.
    mean = np.degrees(np.angle(np.mean(np.exp(1j * phases)))) % 360

    # A mean a hair below zero rounds up to exactly 360 here
    return 0.0 if mean >= 360 else float(mean)


def spacings(t, phases, level, edge, start=None):
    """Spacing in degrees from each phase to the next, last to first included, on one kind of edge."""
    if len(phases) < 2:
        raise MeasureError("fewer than two phases")
    return [phase_deg(t, phase, phases[(index + 1) % len(phases)], level, edge, start) for index, phase in enumerate(phases)]


def spacing_errors(t, phases, level, start=None):
    """Largest |spacing - 360/n| in degrees over adjacent pairs of n phases in order, last to first included.

    Returns (rising, falling), one worst for the rising edges and one for the falling edges.
    """
    if len(phases) < 2:
        raise MeasureError("fewer than two phases")
    nominal = 360 / len(phases)
    return tuple(max(abs(spacing - nominal) for spacing in spacings(t, phases, level, edge, start)) for edge in ("rise", "fall"))


def duty_errors(t, phases, level, start=None):
    """Largest |duty - 50| in percent over the phases."""
    if len(phases) == 0:
        raise MeasureError("no phases")
    return max(abs(duty(t, phase, level, start) - 50) for phase in phases)


def nonoverlap_margin(vgs_a, vgs_b, vth_a, vth_b):
    """Least over time of max(vth_a - vgs_a, vth_b - vgs_b), in volts.

    Positive means one pump switch is below threshold by at least that much at every instant,
    negative that both conduct together. For PMOS switches pass source-gate voltages. A threshold
    may be a scalar or an array over the same samples. Raises when either switch never turns on or
    never turns off, since a stopped ring can leave both off and read as a wide margin.
    """
    vgs_a, vgs_b = _arrays(vgs_a, vgs_b)
    vth_a = np.full_like(vgs_a, vth_a) if np.ndim(vth_a) == 0 else vth_a
    vth_b = np.full_like(vgs_b, vth_b) if np.ndim(vth_b) == 0 else vth_b
    vgs_a, vgs_b, vth_a, vth_b = _arrays(vgs_a, vgs_b, vth_a, vth_b)

    off_a = vth_a - vgs_a
    off_b = vth_b - vgs_b
    for name, off in (("a", off_a), ("b", off_b)):
        if np.min(off) >= 0:
            raise MeasureError(f"switch {name} never turns on, so the pump is not clocked")
        if np.max(off) <= 0:
            raise MeasureError(f"switch {name} never turns off, so the pump is not clocked")
    return float(np.min(np.maximum(off_a, off_b)))


def band_overlap_pct(bands):
    """Least overlap of adjacent bands, (f_high[k] - f_low[k+1]) / f_low[k+1] in percent.

    bands holds (f_low, f_high) for each band in code order. Negative means a gap.
    Raises on a band whose top is not above its bottom, or on bands that do not rise with the code.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2:
        raise MeasureError("bands must be a list of (f_low, f_high) pairs")
    if bands.shape[0] < 2:
        raise MeasureError("fewer than two bands")
    if not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise MeasureError("a band frequency is not a positive number")
    low, high = bands[:, 0], bands[:, 1]
    if np.any(high <= low):
        raise MeasureError(f"band {int(np.argmax(high <= low))} does not rise across the control window")
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise MeasureError("bands do not rise with the code")
    return float(np.min((high[:-1] - low[1:]) / low[1:] * 100))


def threshold(vgs, id, w, l, criterion=100e-9):
    """Constant-current threshold: the gate voltage at which |Id| reaches criterion * W / L.

    vgs must rise through the sweep. The first crossing is interpolated linearly.
    """
    vgs, current = _arrays(vgs, id)
    if not (w > 0 and l > 0 and criterion > 0):
        raise MeasureError("w, l and criterion must be positive")
    if np.any(np.diff(vgs) <= 0):
        raise MeasureError("vgs does not rise through the sweep")
    target = criterion * w / l
    current = np.abs(current)

    reached = np.flatnonzero(current >= target)
    if reached.size == 0:
        raise MeasureError(f"drain current never reaches {target:g} A")
    index = reached[0]
    if index == 0:
        raise MeasureError(f"drain current is already above {target:g} A at the start of the sweep")
    low, high = index - 1, index
    return float(vgs[low] + (target - current[low]) * (vgs[high] - vgs[low]) / (current[high] - current[low]))


def lock_cycles(t, ref, fb, level, tolerance_s):
    """Consecutive reference cycles at the end of the run that are in lock.

    Each rising edge of ref owns the time from the midpoint with the edge before to the midpoint with
    the edge after. A cycle is in lock when exactly one rising edge of fb falls in that span and lies
    within tolerance_s of the ref edge. The last ref edge is judged only when the data covers its span.
    Returns 0 when the last judged cycle is out of lock.
    """
    t, ref, fb = _time(t, ref, fb)
    if not tolerance_s > 0:
        raise MeasureError("tolerance must be positive")
    edges_ref = _edges(t, ref, level, "rise")
    edges_fb = _edges(t, fb, level, "rise")
    if edges_ref.size < 2 or edges_fb.size < 2:
        raise MeasureError(f"{edges_ref.size} ref and {edges_fb.size} fb rising edges, fewer than two")

    midpoints = (edges_ref[:-1] + edges_ref[1:]) / 2
    lower = np.concatenate(([edges_ref[0] - (edges_ref[1] - edges_ref[0]) / 2], midpoints))
    upper = np.concatenate((midpoints, [edges_ref[-1] + (edges_ref[-1] - edges_ref[-2]) / 2]))
    judged = edges_ref.size if upper[-1] <= t[-1] else edges_ref.size - 1

    locked = []
    for index in range(judged):
        owned = edges_fb[(edges_fb >= lower[index]) & (edges_fb < upper[index])]
        locked.append(owned.size == 1 and abs(owned[0] - edges_ref[index]) <= tolerance_s)

    count = 0
    for state in reversed(locked):
        if not state:
            break
        count += 1
    return count


def settling(t, v, final, band, start):
    """Time after which v stays within band of final, from start on. Returns an absolute time.

    The exit from the last excursion is interpolated. Raises when v is outside the band at the end,
    or when v is flat over the whole run, since then nothing was simulated to settle.
    """
    t, v = _time(t, v)
    _check_start(t, start)
    if not band > 0:
        raise MeasureError("band must be positive")
    if np.ptp(v) == 0:
        raise MeasureError("waveform is flat")

    after = t >= start
    error = np.abs(v - final)
    outside = np.flatnonzero(after & (error > band))
    if outside.size == 0:
        return float(start)
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"waveform is {error[-1]:g} from its final value at the end, outside the band of {band:g}")

    # Edge of the band on the side that v leaves from
    edge = final + band * np.sign(v[last] - final)
    return float(t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last]))


def count_edges_between(t, clk, out, level):
    """Number of clk rising edges from each out rising edge up to (not including) the next, as a list."""
    t, clk, out = _time(t, clk, out)
    edges_clk = _edges(t, clk, level, "rise")
    edges_out = _edges(t, out, level, "rise")
    if edges_clk.size == 0:
        raise MeasureError("clk has no rising edge")
    if edges_out.size < 2:
        raise MeasureError(f"{edges_out.size} out rising edges, fewer than two")
    counts = np.diff(np.searchsorted(edges_clk, edges_out, side="left"))
    return [int(count) for count in counts]


def tone_amplitude(t, v, frequency, start, cycles, harmonics=20):
    """Peak amplitude of the component of v at frequency, over whole cycles from start.

    A straight line and the harmonics up to the given order are fitted together with the tone, so a
    slow drift of v and the sharp shape of each cycle do not leak into the answer. Raises when the
    data does not cover the cycles.
    """
    t, v = _time(t, v)
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError("frequency must be a positive number")
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasureError(f"cycles must be a whole number of at least one, not {cycles!r}")
    stop = start + cycles / frequency
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-9):
        raise MeasureError(f"{cycles} cycles from {start:g} s are not inside the data ({t[0]:g} to {t[-1]:g} s)")
    if np.count_nonzero((t >= start) & (t <= stop)) < 4 * cycles:
        raise MeasureError("fewer than four samples a cycle")

    # Resample evenly, a whole number of points a cycle, so the harmonics stay apart
    points = 64 * max(harmonics, 1) * cycles
    grid = start + np.arange(points) * (stop - start) / points
    values = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones(points), (grid - (start + stop) / 2) * frequency]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return float(np.hypot(fit[2], fit[3]))


def sideband_dbc(gain, amplitude, reference):
    """Each reference sideband against the carrier, in dBc, for narrow-band FM.

    gain is the oscillator's gain in Hz/V, amplitude the peak ripple at the reference frequency in
    volts, reference that frequency in Hz: the ratio is gain * amplitude / (2 * reference).
    """
    for name, value in (("gain", gain), ("amplitude", amplitude), ("reference", reference)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")
    return float(20 * np.log10(gain * amplitude / (2 * reference)))


def zero_charge_offset(delays, charges):
    """Reference-to-feedback offset, in the unit of delays, at which the net charge per cycle is zero.

    delays[k] is the feedback edge's time after the reference edge, charges[k] the net charge into
    the filter over that cycle. A late feedback edge must move charge up, so the line fitted through
    the points must rise. Returns t_ref - t_fb at zero charge, the static offset, so a negative answer
    means that the feedback edge lags the reference in lock. Raises on fewer than two delays, a
    falling line, or a zero further outside the delays than their own span.
    """
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or charges.shape != delays.shape:
        raise MeasureError("delays and charges must be lists of equal length")
    if np.unique(delays).size < 2:
        raise MeasureError("fewer than two different delays")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise MeasureError("a delay or charge is not a finite number")
    slope, intercept = np.polyfit(delays, charges, 1)
    if not slope > 0:
        raise MeasureError("charge does not rise as the feedback edge comes later, so up and down are swapped")
    zero = -intercept / slope
    span = np.ptp(delays)
    if not delays.min() - span <= zero <= delays.max() + span:
        raise MeasureError(f"zero charge at {zero:g} lies far outside the delays tried")
    return float(-zero)
