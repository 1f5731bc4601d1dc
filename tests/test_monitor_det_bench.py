import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError
from asaro.waves import WaveError

spec = importlib.util.spec_from_file_location("monitor_det_bench", Path(__file__).resolve().parents[1] / "benches" / "monitor_det.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PERIOD = 1 / 600e6


@pytest.fixture
def corner(monkeypatch):
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", str(VDD)), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, value)


def code_bits(value):
    """Levels that the control lines would put on code0 to code7, worked out here in Python."""
    levels = []
    for line in bench.set_code("trial", VDD):
        found = re.fullmatch(r"let bit = \(floor\(trial/(\d+)\) - 2\*floor\(trial/(\d+)\)\)\*([\d.]+)", line)
        if found:
            weight, double, level = int(found[1]), int(found[2]), float(found[3])
            levels.append((math.floor(value / weight) - 2 * math.floor(value / double)) * level)
    return levels


@pytest.mark.parametrize("value", [0, 1, 128, 0b01100101, 255])
def test_code_lines_set_each_bit_of_the_trial(value):
    assert code_bits(value) == [VDD * ((value >> bit) & 1) for bit in range(8)]


def test_search_steps_one_clock_apart_and_start_after_the_settling():
    times = bench.search_times(60e-9)
    assert len(times) == 9
    assert times[0] == pytest.approx(80e-9)
    assert np.diff(times) == pytest.approx(np.full(8, 20e-9))


def test_corrected_reading_removes_offset_and_gain():
    assert bench.corrected(70, 6, 262) == pytest.approx(0.25)
    assert bench.corrected(6, 6, 262) == 0


def test_corrected_reading_refuses_swapped_self_tests():
    with pytest.raises(MeasureError):
        bench.corrected(100, 250, 3)


def test_drift_counts_ladder_steps_of_the_average():
    t = np.linspace(0, 100e-9, 1001)
    step = bench.LSB_AT_COMPARATOR * VDD
    assert bench.drift_lsb(t, np.full_like(t, 0.3 + 2 * step), 0.3, 80e-9, VDD) == pytest.approx(2.0)
    assert bench.drift_lsb(t, np.full_like(t, 0.3 - 0.5 * step), 0.3, 80e-9, VDD) == pytest.approx(0.5)
    with pytest.raises(WaveError):
        bench.drift_lsb(t, np.full_like(t, 0.3), 0.3, 150e-9, VDD)


def clock(t, delay, duty):
    """Square clock at 600 MHz with 20 ps linear edges, rising at delay, high for duty of the period."""
    phase = (t - delay) % PERIOD
    high = duty * PERIOD
    edge = 20e-12
    wave = np.clip((phase + edge / 2) / edge, 0, 1) * np.clip((high + edge / 2 - phase) / edge, 0, 1)
    return VDD * wave


def test_true_values_read_duty_and_the_mean_of_both_spacings(corner):
    t = np.arange(0, 40e-9, 2e-12)
    # rising spacing 40 degrees, falling spacing 40 + 0.1 * 360 = 76 degrees
    table = {"time": t, "v(clk_ph0)": clock(t, 0.0, 0.5), "v(clk_ph1)": clock(t, 40 / 360 * PERIOD, 0.6)}
    duty, spacing = bench.true_values(table, 5e-9)
    assert duty == pytest.approx(50.0, abs=0.05)
    assert spacing == pytest.approx(58.0, abs=0.1)

    swapped = {"time": t, "v(clk_ph0)": clock(t, 0.0, 0.6), "v(clk_ph1)": clock(t, 40 / 360 * PERIOD, 0.5)}
    duty, spacing = bench.true_values(swapped, 5e-9)
    assert duty == pytest.approx(60.0, abs=0.05)
    assert spacing == pytest.approx(22.0, abs=0.1)


def test_true_values_fail_on_a_still_phase(corner):
    t = np.arange(0, 40e-9, 2e-12)
    table = {"time": t, "v(clk_ph0)": clock(t, 0.0, 0.5), "v(clk_ph1)": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        bench.true_values(table, 5e-9)


ENDS = {"zero": (0.0, 0.065, 1.80), "full": (1.78, 0.643, 1.78)}


def test_steady_state_lies_on_the_line_through_both_self_tests():
    avg, ped = bench.steady_state(0.89, ENDS)
    assert avg == pytest.approx((0.065 + 0.643) / 2)
    assert ped == pytest.approx(1.79)
    assert bench.steady_state(0.0, ENDS)[0] == pytest.approx(0.065)
    assert bench.steady_state(1.78, ENDS)[0] == pytest.approx(0.643)
    # a drive at a quarter of the swing is a quarter of the way up from the pedestal, not from 0 V
    assert bench.steady_state(0.445, ENDS)[0] == pytest.approx(0.065 + 0.25 * 0.578)


def test_steady_state_refuses_self_tests_that_do_not_span_the_swing():
    with pytest.raises(MeasureError):
        bench.steady_state(0.9, {"zero": ENDS["full"], "full": ENDS["zero"]})
    with pytest.raises(MeasureError):
        bench.steady_state(0.9, {"zero": (0.0, 0.065, 1.8), "full": (0.2, 0.1, 1.8)})
