import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("phase_buffer_bench", Path(__file__).resolve().parents[1] / "benches" / "phase_buffer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1e-9
T = np.linspace(0, 10 * PERIOD, 20001)


def test_mean_over_reads_the_duty_of_a_square_wave():
    wave = np.where((T % PERIOD) < 0.3 * PERIOD, 1.8, 0.0)
    assert bench.mean_over(T, wave, 2 * PERIOD, 8 * PERIOD) == pytest.approx(0.3 * 1.8, rel=2e-3)


def test_mean_over_keeps_the_sign():
    assert bench.mean_over(T, np.full_like(T, -2e-3), 0, 5 * PERIOD) == pytest.approx(-2e-3)


def test_mean_over_refuses_a_window_outside_the_data():
    with pytest.raises(MeasureError):
        bench.mean_over(T, np.zeros_like(T), 5 * PERIOD, 20 * PERIOD)
    with pytest.raises(MeasureError):
        bench.mean_over(T, np.zeros_like(T), 3 * PERIOD, 3 * PERIOD)


def pulses(first, second):
    """Current pulses of charge first at the start of each period and second half a period later."""
    width = 50e-12
    current = np.zeros_like(T)
    phase = T % PERIOD
    current[phase < width] = first / width
    current[(phase >= PERIOD / 2) & (phase < PERIOD / 2 + width)] = -second / width
    return current


@pytest.mark.parametrize("first, second", [(4e-15, 6e-15), (6e-15, 4e-15)])
def test_switched_capacitance_takes_the_larger_half_cycle(first, second):
    starts = np.concatenate((np.arange(2, 8) * PERIOD, np.arange(2, 8) * PERIOD + PERIOD / 2)) - 10e-12
    capacitance = bench.switched_capacitance(T, pulses(first, second), 1.4, starts, PERIOD / 2)
    assert capacitance == pytest.approx(6e-15 / 1.4, rel=0.01)


def test_switched_capacitance_needs_a_whole_half_cycle_and_a_swing():
    with pytest.raises(MeasureError):
        bench.switched_capacitance(T, pulses(1e-15, 1e-15), 1.4, [9.8 * PERIOD], PERIOD / 2)
    with pytest.raises(MeasureError):
        bench.switched_capacitance(T, pulses(1e-15, 1e-15), 0.0, [2 * PERIOD], PERIOD / 2)
