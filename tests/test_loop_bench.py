import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("loop_bench", Path(__file__).resolve().parents[1] / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_lock_point_on_a_straight_line():
    # 450 MHz at 0.5 V rising 250 MHz/V: 600 MHz at 1.1 V
    volts, gain = loop.lock_point([0.5, 0.9, 1.3], [450e6, 550e6, 650e6])
    assert volts == pytest.approx(1.1)
    assert gain == pytest.approx(250e6)


def test_lock_point_follows_the_curvature():
    # f = 400 MHz + 300 MHz/V * x + 100 MHz/V^2 * x^2 with x = v - 0.5 reaches 600 MHz where
    # x^2 + 3x - 2 = 0, at x = (sqrt(17) - 3) / 2, with a gain of 300 + 200x MHz/V there
    curve = lambda v: 400e6 + 300e6 * (v - 0.5) + 100e6 * (v - 0.5) ** 2
    volts, gain = loop.lock_point([0.5, 0.9, 1.3], [curve(0.5), curve(0.9), curve(1.3)])
    x = (np.sqrt(17) - 3) / 2
    assert volts == pytest.approx(0.5 + x, abs=1e-6)
    assert gain == pytest.approx((300 + 200 * x) * 1e6, rel=1e-6)


def test_lock_point_outside_the_band_fails():
    with pytest.raises(MeasureError):
        loop.lock_point([0.5, 0.9, 1.3], [300e6, 400e6, 500e6])


def test_lock_point_on_a_falling_curve_fails():
    with pytest.raises(MeasureError):
        loop.lock_point([0.5, 0.9, 1.3], [650e6, 600e6, 550e6])


@pytest.mark.parametrize("gain, code", [(400e6, 0), (300e6, 1), (240e6, 2), (200e6, 3), (150e6, 3)])
def test_trim_code(gain, code):
    assert loop.trim_code(gain) == code


def test_phase_error_sign():
    ref = np.arange(10) * 20e-9
    assert loop.phase_error(ref, ref[2:8] + 150e-12) == pytest.approx(150e-12)
    assert loop.phase_error(ref, ref[2:8] - 80e-12) == pytest.approx(-80e-12)
