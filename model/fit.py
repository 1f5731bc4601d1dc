"""Loop filter values from its admittance at a few frequencies."""

import numpy as np
from scipy.optimize import least_squares

from asaro.measure import MeasureError


def admittance(f, r, c1, c2, g=0.0):
    """Y of R in series with C1, in shunt with C2 and a conductance g (the pump's output)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return g + s * c2 + 1 / (r + 1 / (s * c1))


def filter_values(f, y, guess=(9e3, 60e-12, 1.5e-12)):
    """R, C1 and C2 fitted to admittances y (siemens) at frequencies f, with a free shunt conductance.

    The frequencies must reach below the zero and above the pole, so that each value shows.
    Raises when a fitted value is not positive or the fit leaves more than 1% of |Y| unexplained.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.size < 4 or f.size != y.size:
        raise MeasureError("the filter needs at least four admittances, one a frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasureError("an admittance is not a finite number")

    def residual(x):
        r, c1, c2 = np.exp(x[:3])
        model = admittance(f, r, c1, c2, x[3] * 1e-6)
        error = (model - y) / np.abs(y)
        return np.concatenate((error.real, error.imag))

    start = np.concatenate((np.log(guess), [0.0]))
    result = least_squares(residual, start, x_scale=[1, 1, 1, 1e-3])
    r, c1, c2 = np.exp(result.x[:3])
    worst = np.max(np.hypot(*np.split(result.fun, 2)))
    if not result.success or worst > 0.01:
        raise MeasureError(f"the filter model leaves {worst * 100:.1f}% of the admittance unexplained")
    return float(r), float(c1), float(c2)
