"""Checks on a divider's output against its clock."""

import numpy as np

from asaro.measure import MeasureError, count_edges_between, crossings


def division_errors(t, clk, out, level, modulus, start, min_periods=4):
    """Counts of clk rising edges between successive out rising edges after start, and whether any is wrong.

    Returns (counts, wrong). The run is wrong when a count differs from modulus, when fewer than
    min_periods counts were made, or when more than modulus clk edges follow the last out edge, as
    for a divider that stopped. Raises MeasureError when out has fewer than two rising edges after
    start, since then nothing was counted.
    """
    t, clk, out = (np.asarray(array, dtype=float) for array in (t, clk, out))
    if not t.shape == clk.shape == out.shape:
        raise MeasureError(f"arrays of unequal shape: {t.shape}, {clk.shape}, {out.shape}")
    if not modulus >= 1 or not min_periods >= 1:
        raise MeasureError("modulus and min_periods must be at least 1")
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"start {start:g} s leaves fewer than two samples")
    t, clk, out = t[keep], clk[keep], out[keep]

    counts = count_edges_between(t, clk, out, level)
    last_out = crossings(t, out, level, "rise")[-1]
    trailing = np.count_nonzero(crossings(t, clk, level, "rise") > last_out)
    wrong = any(count != modulus for count in counts) or len(counts) < min_periods or trailing > modulus
    return counts, wrong


def clock_to_output(t, clk, out, level, start):
    """Mean time from the last clk rising edge before each out rising edge to that edge, after start.

    This is the clock-to-output delay only while that delay is shorter than one clock period.
    """
    edges_clk = crossings(t, clk, level, "rise")
    edges_out = crossings(t, out, level, "rise")
    edges_out = edges_out[(edges_out >= start) & (edges_out > edges_clk[0])]
    if edges_out.size == 0:
        raise MeasureError("no out rising edge after start follows a clk rising edge")
    before = edges_clk[np.searchsorted(edges_clk, edges_out, side="left") - 1]
    return float(np.mean(edges_out - before))
