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


# Filter fit
R, C1, C2 = 9e3, 60e-12, 1.5e-12
FREQUENCIES = (30e3, 3e6, 100e6)


def admittance(frequencies, r=R, c1=C1, c2=C2):
    w = 2 * np.pi * np.asarray(frequencies)
    return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


def test_filter_values_known_answer():
    r, c1, c2 = loop.filter_values(FREQUENCIES, admittance(FREQUENCIES))
    assert r == pytest.approx(R, rel=1e-6)
    assert c1 == pytest.approx(C1, rel=1e-6)
    assert c2 == pytest.approx(C2, rel=1e-6)


def test_filter_values_tell_the_capacitors_apart():
    # C1 and C2 swapped in size give another filter, not the same one
    r, c1, c2 = loop.filter_values(FREQUENCIES, admittance(FREQUENCIES, R, 30e-12, 3e-12))
    assert c1 == pytest.approx(30e-12, rel=1e-6)
    assert c2 == pytest.approx(3e-12, rel=1e-6)
    assert r == pytest.approx(R, rel=1e-6)


def test_filter_values_fail_on_a_resistor():
    with pytest.raises(MeasureError):
        loop.filter_values(FREQUENCIES, np.full(3, 1 / R, dtype=complex))


def test_filter_values_fail_on_garbled_input():
    y = admittance(FREQUENCIES)
    with pytest.raises(MeasureError):
        loop.filter_values(FREQUENCIES[:2], y[:2])
    with pytest.raises(MeasureError):
        loop.filter_values(FREQUENCIES[::-1], y[::-1])
    y[1] = np.nan
    with pytest.raises(MeasureError):
        loop.filter_values(FREQUENCIES, y)


# Step errors
PERIOD = 20e-9


def stepped_reference(count=20, step_at=8, step=0.5e-9, start=100e-9):
    edges = start + PERIOD * np.arange(count)
    edges[step_at:] -= step
    return edges


def test_step_errors_known_answer():
    ref = stepped_reference()
    lag = np.linspace(30e-12, -10e-12, ref.size)
    fb = ref + lag
    times, errors, index = loop.step_errors(ref, fb, hold_drop=90e-9, step=0.5e-9)
    assert index == 8
    assert times[index] == pytest.approx(ref[8])
    assert errors == pytest.approx(lag, abs=1e-15)


def test_step_errors_sign_follows_the_feedback():
    ref = stepped_reference()
    _, late, _ = loop.step_errors(ref, ref + 200e-12, 90e-9, 0.5e-9)
    _, early, _ = loop.step_errors(ref, ref - 200e-12, 90e-9, 0.5e-9)
    assert np.all(late == pytest.approx(200e-12))
    assert np.all(early == pytest.approx(-200e-12))


def test_step_errors_start_after_hold():
    ref = stepped_reference()
    times, _, index = loop.step_errors(ref, ref, hold_drop=ref[3] + 1e-9, step=0.5e-9)
    assert times[0] == pytest.approx(ref[4])
    assert index == 4


def test_step_errors_need_exactly_one_step():
    ref = 100e-9 + PERIOD * np.arange(20)
    with pytest.raises(MeasureError):
        loop.step_errors(ref, ref, 90e-9, 0.5e-9)
    twice = stepped_reference()
    twice[14:] -= 0.5e-9
    with pytest.raises(MeasureError):
        loop.step_errors(twice, twice, 90e-9, 0.5e-9)


def test_step_errors_fail_when_the_feedback_stops():
    ref = stepped_reference()
    with pytest.raises(MeasureError):
        loop.step_errors(ref, ref[:10], 90e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        loop.step_errors(ref, np.array([]), 90e-9, 0.5e-9)


# Model agreement
def test_model_error_known_answer():
    response = np.array([500e-12, 300e-12, 100e-12, -20e-12])
    predicted = np.array([500e-12, 250e-12, 120e-12, 0.0])
    assert loop.model_error_pct(response, predicted, 0.5e-9) == pytest.approx(10.0)


def test_model_error_is_symmetric_and_takes_the_worst():
    a = np.array([500e-12, 300e-12, 100e-12])
    b = np.array([500e-12, 200e-12, 130e-12])
    assert loop.model_error_pct(a, b, 0.5e-9) == pytest.approx(20.0)
    assert loop.model_error_pct(b, a, 0.5e-9) == pytest.approx(20.0)
    assert loop.model_error_pct(a[::-1], b[::-1], -0.5e-9) == pytest.approx(20.0)


def test_model_error_fails_on_garbled_input():
    a = np.array([500e-12, 300e-12, 100e-12])
    with pytest.raises(MeasureError):
        loop.model_error_pct(a, a[:2], 0.5e-9)
    with pytest.raises(MeasureError):
        loop.model_error_pct(a, a, 0.0)
    with pytest.raises(MeasureError):
        loop.model_error_pct(a, np.array([500e-12, np.nan, 0.0]), 0.5e-9)
