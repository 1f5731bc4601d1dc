import numpy as np
import pytest

from model import startup
from model.loop import Loop
from model.package import parse
from tests.test_model_package import GOOD

PACKAGE = parse(GOOD)
TAPS = (0.5, 0.9, 1.3)
LOOP = Loop(40e-6, 9e3, 60e-12, 1.5e-12, 12, 300e6, mirror_pole=70e6, fref=50e6)


def bands(step=25e6, base=380e6, gain=300e6):
    return lambda band, volts: base + step * band + gain * (volts - 0.5)


def test_count():
    # 600 MHz over 12 at 50 MHz counts 64 in 64 cycles; a hair less counts 63
    assert startup.count(600e6, 64, 12, 50e6) == 64
    assert startup.count(599e6, 64, 12, 50e6) == 63


def test_search_keeps_the_band_nearest_the_target():
    # band k at the middle tap runs 500 + 25k MHz, so band 4 is exactly 600 MHz
    chosen, trials, spent = startup.search(bands(), 0.9, PACKAGE, 12, 50e6)
    assert chosen == 4
    assert [band for band, _ in trials] == [4, 6, 5, 4, 5]
    assert spent == 5 * (16 + 64)


@pytest.mark.parametrize("offset, expected", [(0, 4), (-30e6, 5), (+30e6, 3)])
def test_search_moves_with_the_ring(offset, expected):
    chosen, _, _ = startup.search(bands(base=380e6 + offset), 0.9, PACKAGE, 12, 50e6)
    assert chosen == expected


def test_search_reaches_band_zero_and_seven():
    assert startup.search(bands(base=480e6), 0.9, PACKAGE, 12, 50e6)[0] == 0
    assert startup.search(bands(base=230e6), 0.9, PACKAGE, 12, 50e6)[0] == 7


def test_trim_from_counts():
    # 0.8 V of window at 300 MHz/V is 240 MHz, 20 MHz at the feedback, 51.2 counts in 128 cycles
    gain, code = startup.trim_from_counts(100, 151, (0.5, 1.3), 12, 50e6, 128)
    assert gain == pytest.approx(51 * 12 * 50e6 / 128 / 0.8)
    assert code == 1
    assert startup.trim_from_counts(100, 125, (0.5, 1.3), 12, 50e6, 128)[1] == 3
    assert startup.trim_from_counts(100, 170, (0.5, 1.3), 12, 50e6, 128)[1] == 0
    with pytest.raises(startup.CalibrationError):
        startup.trim_from_counts(120, 100, (0.5, 1.3), 12, 50e6, 128)


def test_lowest_trimmed_gain():
    # 0.75 and 1 meet at 600/1.75 MHz/V, which the 0.75 scale leaves at 257 MHz/V
    assert startup.lowest_trimmed_gain() == pytest.approx(0.75 * 600e6 / 1.75, rel=1e-3)


def test_cold_start_time():
    result = startup.cold_start(bands(), TAPS, PACKAGE, LOOP)
    fixed = 64 + 32 + 5 * (16 + 64) + 2 * (16 + 128) + 16
    assert result["band"] == 4
    assert result["trim"] == 1
    assert result["close"] == pytest.approx((fixed - 0.5) * 20e-9)
    # four clean windows at least, the last ending on a falling edge
    assert result["acquire"] >= (4 * 16 - 0.5) * 20e-9
    assert result["lock_time"] == pytest.approx(result["close"] + 10e-9 + result["acquire"])
    assert result["lock_time"] < 30e-6


def test_cold_start_far_off_takes_longer():
    near = startup.cold_start(bands(), TAPS, PACKAGE, LOOP)
    # bands 150 MHz apart leave the chosen one 60 MHz slow at the middle tap, 5 MHz at the
    # feedback, and the phase error then runs past half a period before the loop holds it
    far = startup.cold_start(bands(step=150e6, base=-30e6), TAPS, PACKAGE, LOOP)
    assert far["band"] == 3
    assert far["acquire"] >= near["acquire"] + 16 * 20e-9


def test_cold_start_fails_when_no_band_reaches():
    with pytest.raises(startup.CalibrationError):
        startup.cold_start(bands(base=100e6), TAPS, PACKAGE, LOOP)


def test_lock_flag_needs_four_clean_windows():
    period = 20e-9
    feedback = np.arange(200) * period + 1e-9
    active = np.zeros(200, bool)
    run = {"feedback": feedback, "active": active}
    assert startup.lock_flag(run, 0.0, PACKAGE, 50e6) == pytest.approx((64 - 0.5) * period)
    active[20] = True
    assert startup.lock_flag(run, 0.0, PACKAGE, 50e6) == pytest.approx((96 - 0.5) * period)
    slipped = {"feedback": np.delete(feedback, 40), "active": np.zeros(200, bool)}
    assert startup.lock_flag(slipped, 0.0, PACKAGE, 50e6) == pytest.approx((112 - 0.5) * period)
