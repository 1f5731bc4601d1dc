import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("spur_bench", BENCHES / "spur.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
SLOPE = 120e9  # Hz per ampere, 120 MHz/mA
RING_CURRENT = 3.7e-3


def curves(step=0.25e-3, transconductance=2.8e-3, base=2.4e-3):
    """Straight mirror curves, each band a fixed step above the last."""
    volts = np.arange(0.35, 1.45, 0.005)
    return [(volts, base + band * step + transconductance * (volts - 0.9)) for band in range(8)]


def test_locked_band_is_the_nearest_at_the_middle_tap():
    # bands 4 and 5 carry 3.4 and 3.65 mA at 0.9 V, so band 5 is nearest 3.7 mA and locks at 0.918 V
    band, lock, transconductance = bench.locked_band(curves(), VDD, RING_CURRENT, SLOPE)
    assert band == 5
    assert lock == pytest.approx(0.9 + 0.05e-3 / 2.8e-3, abs=1e-4)
    assert transconductance == pytest.approx(2.8e-3, rel=1e-6)


@pytest.mark.parametrize("current, expected", [(3.40e-3 + 0.10e-3, 4), (3.40e-3 + 0.15e-3, 5)])
def test_locked_band_from_either_side(current, expected):
    band, lock, _ = bench.locked_band(curves(), VDD, current, SLOPE)
    assert band == expected
    assert 5 / 18 * VDD <= lock <= 13 / 18 * VDD


def test_locked_band_refuses_a_target_out_of_reach():
    with pytest.raises(MeasureError, match="not the ring's"):
        bench.locked_band(curves(), VDD, 20e-3, SLOPE)
    with pytest.raises(MeasureError, match="outside the hold driver's taps"):
        bench.locked_band(curves(step=1e-3, transconductance=0.5e-3), VDD, 3.65e-3, SLOPE)


def test_locked_band_refuses_a_falling_mirror():
    falling = [(volts, amps[::-1]) for volts, amps in curves()]
    with pytest.raises(MeasureError, match="does not rise"):
        bench.locked_band(falling, VDD, RING_CURRENT, SLOPE)


def test_cycle_windows_open_before_each_reference_edge():
    assert bench.cycle_start(2) == pytest.approx(bench.FIRST + 2 * bench.PERIOD - bench.PERIOD / 4)
    assert bench.cycle_start(3) - bench.cycle_start(2) == pytest.approx(bench.PERIOD)


def test_lock_point_known_answer():
    # 580 and 620 MHz at 0.85 and 0.95 V: 600 MHz at 0.9 V, 400 MHz/V, 4 mA/V, so 100 MHz/mA
    points = [(580e6, 5.0e-3, 1.20), (620e6, 5.4e-3, 1.24)]
    lock, gain, slope, transconductance, current, vring = bench.lock_point((0.85, 0.95), points)
    assert lock == pytest.approx(0.9)
    assert gain == pytest.approx(400e6)
    assert slope == pytest.approx(100e9)
    assert transconductance == pytest.approx(4e-3)
    assert current == pytest.approx(5.2e-3)
    assert vring == pytest.approx(1.22)


def test_lock_point_off_the_pair_extrapolates():
    lock, *_, current, _ = bench.lock_point((0.85, 0.95), [(560e6, 5.0e-3, 1.2), (580e6, 5.4e-3, 1.24)])
    assert lock == pytest.approx(1.05)
    assert current == pytest.approx(5.8e-3)


def test_lock_point_refuses_swapped_or_falling_runs():
    points = [(580e6, 5.0e-3, 1.20), (620e6, 5.4e-3, 1.24)]
    with pytest.raises(MeasureError, match="rising order"):
        bench.lock_point((0.95, 0.85), points)
    with pytest.raises(MeasureError, match="speed up"):
        bench.lock_point((0.85, 0.95), points[::-1])
    with pytest.raises(MeasureError, match="speed up"):
        bench.lock_point((0.85, 0.95), [(580e6, 5.4e-3, 1.2), (620e6, 5.0e-3, 1.24)])
