import numpy as np
import pytest

from asaro.measure import MeasureError
from model import fit

F = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)


def test_filter_values_recovered():
    y = fit.admittance(F, 10.8e3, 67e-12, 1.85e-12, 3e-8)
    assert fit.filter_values(F, y) == pytest.approx((10.8e3, 67e-12, 1.85e-12), rel=1e-6)


def test_filter_values_catch_a_tenfold_c2():
    y = fit.admittance(F, 9e3, 60e-12, 15e-12)
    r, c1, c2 = fit.filter_values(F, y)
    assert c2 == pytest.approx(15e-12, rel=1e-6)
    assert r == pytest.approx(9e3, rel=1e-6)


def test_filter_values_refuse_another_network():
    # an inductor's admittance lags, which no network of R and C explains
    y = 1 / (2j * np.pi * np.array(F) * 1e-3)
    with pytest.raises(MeasureError):
        fit.filter_values(F, y)


def test_filter_values_refuse_garbled_input():
    y = fit.admittance(F, 9e3, 60e-12, 1.5e-12)
    y[2] = np.nan
    with pytest.raises(MeasureError):
        fit.filter_values(F, y)
    with pytest.raises(MeasureError):
        fit.filter_values(F[:3], y[:3])
