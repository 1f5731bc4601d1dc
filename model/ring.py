"""Measurements of the ring's transients: its settled frequency and the phase shift of each charge kick."""

import numpy as np
from numpy.polynomial import legendre

from asaro.measure import MeasureError

# time constants tried for the band bias's recovery after start falls
TAUS = np.geomspace(3e-9, 300e-9, 200)


def block_frequencies(edges, cycles):
    """Mean frequency and mid time of each run of `cycles` whole periods between rising edges."""
    edges = np.asarray(edges, dtype=float)
    blocks = (edges.size - 1) // cycles
    if blocks < 3:
        raise MeasureError(f"{edges.size} edges make fewer than three blocks of {cycles} cycles")
    starts = edges[: blocks * cycles : cycles]
    stops = edges[cycles : blocks * cycles + 1 : cycles]
    return (starts + stops) / 2, cycles / (stops - starts)


def settled_frequency(times, hertz, limit=0.03):
    """Frequency that a run settling as f + A exp(-t / tau) tends to, from block frequencies.

    tau is searched over TAUS with f and A fitted for each. Raises when the answer lies more than
    `limit` (a fraction) from the last block, since then the run was too short to trust it.
    """
    times = np.asarray(times, dtype=float)
    hertz = np.asarray(hertz, dtype=float)
    if times.size < 3 or times.size != hertz.size:
        raise MeasureError("fewer than three block frequencies")
    if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise MeasureError("a block frequency is not a positive number")
    best = None
    for tau in TAUS:
        basis = np.column_stack((np.ones_like(times), np.exp(-(times - times[0]) / tau)))
        solution, residual, *_ = np.linalg.lstsq(basis, hertz, rcond=None)
        error = float(np.sum((basis @ solution - hertz) ** 2))
        if best is None or error < best[0]:
            best = (error, solution[0])
    settled = float(best[1])
    if abs(settled / hertz[-1] - 1) > limit:
        raise MeasureError(f"the frequency settles toward {settled / 1e6:.1f} MHz, {abs(settled / hertz[-1] - 1) * 100:.1f}% from its last block")
    return settled


def kick_shifts(crossings, kinds, kicks, guard, order=8):
    """Delay that each kick adds to every later crossing, in seconds, by least squares.

    crossings are the times of the ring's differential crossings, kinds the crossing each is (an
    integer per pair and direction), and kicks the times of the charge kicks. Crossings less than
    `guard` after a kick are left out, while the ring's amplitude recovers. The undisturbed ring is
    a Legendre series of `order` in the crossing count, which takes up a slowly settling frequency,
    plus a fixed offset per kind.
    """
    crossings = np.asarray(crossings, dtype=float)
    kinds = np.asarray(kinds)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if crossings.size != kinds.size or crossings.size == 0:
        raise MeasureError("crossings and kinds differ in length, or are empty")
    if np.any(np.diff(crossings) <= 0):
        raise MeasureError("crossings must rise")
    if kicks.size == 0 or kicks[0] <= crossings[0] or kicks[-1] >= crossings[-1]:
        raise MeasureError("every kick must fall inside the crossings")

    keep = np.ones(crossings.size, bool)
    for kick in kicks:
        keep &= ~((crossings > kick) & (crossings < kick + guard))
    for previous, following in zip(kicks[:-1], kicks[1:]):
        if not np.any((crossings > previous + guard) & (crossings < following)):
            raise MeasureError("no crossing is left between two kicks")

    count = np.arange(crossings.size, dtype=float)
    scaled = 2 * count / count[-1] - 1
    columns = [legendre.legval(scaled, np.eye(order + 1)[degree]) for degree in range(order + 1)]
    for kind in np.unique(kinds)[1:]:
        columns.append((kinds == kind).astype(float))
    for kick in kicks:
        columns.append((crossings > kick).astype(float))
    basis = np.column_stack(columns)[keep]
    solution, *_ = np.linalg.lstsq(basis, crossings[keep], rcond=None)
    return solution[-kicks.size:]


def kick_phases(kicks, rising):
    """Phase of each kick in the cycle, as a fraction from the rising crossing before it."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for kick in kicks:
        index = np.searchsorted(rising, kick) - 1
        if index < 0 or index + 1 >= rising.size:
            raise MeasureError("a kick has no whole cycle of rising crossings around it")
        phases.append((kick - rising[index]) / (rising[index + 1] - rising[index]))
    return np.array(phases)
