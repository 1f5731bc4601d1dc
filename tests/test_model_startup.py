import numpy as np
import pytest

from model import startup
from model.loop import Loop
from model.package import parse
from tests.test_model_package import GOOD

PACKAGE = dict(parse(GOOD), TRIM_SPAN_075=702, TRIM_SPAN_100=546, TRIM_SPAN_125=447)
TAPS = (0.5, 0.9, 1.3)
SCALES = (0.75, 1.0, 1.25, 1.5)


def LOOP(code):
    return Loop(40e-6 * SCALES[code], 9e3, 60e-12, 1.5e-12, 12, 300e6, mirror_pole=70e6, fref=50e6)


def bands(step=25e6, base=380e6, gain=300e6):
    return lambda band, volts: base + step * band + gain * (volts - 0.5)


def test_count():
    # 600 MHz over 12 at 50 MHz counts 64 in 64 cycles; a hair less counts 63
    assert startup.count(600e6, 64, 12, 50e6) == 64
    assert startup.count(599e6, 64, 12, 50e6) == 63


def test_search_keeps_the_band_nearest_the_target():
    # band k at the middle tap runs 500 + 25k MHz, so band 4 is exactly 600 MHz; it counts 64, which
    # is not below the target, so the search settles on band 3 and its neighbour wins
    chosen, trials, spent = startup.search(bands(), 0.9, PACKAGE, 12, 50e6)
    assert chosen == 4
    assert [band for band, _ in trials] == [4, 2, 3, 3, 4]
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
    gain, code = startup.trim_from_counts(100, 151, (0.5, 1.3), 12, 50e6, 128, PACKAGE)
    assert gain == pytest.approx(51 * 12 * 50e6 / 128 / 0.8)
    assert code == 1
    assert startup.trim_from_counts(100, 125, (0.5, 1.3), 12, 50e6, 128, PACKAGE)[1] == 3
    assert startup.trim_from_counts(100, 170, (0.5, 1.3), 12, 50e6, 128, PACKAGE)[1] == 0
    with pytest.raises(startup.CalibrationError):
        startup.trim_from_counts(120, 100, (0.5, 1.3), 12, 50e6, 128, PACKAGE)


def test_trim_code_needs_the_thresholds():
    assert startup.trim_code(546, PACKAGE) == 2
    assert startup.trim_code(547, PACKAGE) == 1
    with pytest.raises(startup.CalibrationError):
        startup.trim_code(600, parse(GOOD))


def test_trim_choices_within_one_count():
    # a difference of 46 counts is a span of 552, six above 546, so one count less takes trim 2
    assert startup.trim_choices(100, 146, 12, PACKAGE) == [1, 2]
    # 50 counts is 600, at least 48 from every threshold
    assert startup.trim_choices(100, 150, 12, PACKAGE) == [1]
    # 58 counts is 696, six below 702, so one count more takes trim 0
    assert startup.trim_choices(100, 158, 12, PACKAGE) == [0, 1]


def test_trim_choices_fail_on_garbled_counts():
    with pytest.raises(startup.CalibrationError):
        startup.trim_choices(150, 100, 12, PACKAGE)
    with pytest.raises(startup.CalibrationError):
        startup.trim_choices(100.5, 150, 12, PACKAGE)


def test_gain_extremes_in_both_orders():
    icp = {0: 30e-6, 1: 40e-6, 2: 50e-6, 3: 60e-6}
    assert startup.gain_extremes([1, 2], icp) == (1, 2)
    assert startup.gain_extremes([2, 1], icp) == (1, 2)
    assert startup.gain_extremes([3], icp) == (3, 3)
    # a pump whose codes run the other way still gives the lowest current first
    falling = {0: 60e-6, 1: 50e-6, 2: 40e-6, 3: 30e-6}
    assert startup.gain_extremes([1, 2], falling) == (2, 1)


def test_gain_extremes_fail_on_garbled_input():
    with pytest.raises(startup.CalibrationError):
        startup.gain_extremes([], {1: 40e-6})
    with pytest.raises(startup.CalibrationError):
        startup.gain_extremes([1, 2], {1: 40e-6})
    with pytest.raises(startup.CalibrationError):
        startup.gain_extremes([1], {1: float("nan")})


def test_window_step():
    assert startup.window_step(120, 140, 128) == 0
    assert startup.window_step(130, 140, 128) == -1
    assert startup.window_step(110, 125, 128) == 1


def test_cold_start_at_a_forced_trim():
    # a forced trim leaves calibration and the close alone and changes only the closed loop
    low = startup.cold_start(bands(), TAPS, PACKAGE, LOOP, trim=0)
    high = startup.cold_start(bands(), TAPS, PACKAGE, LOOP, trim=3)
    assert low["trim"] == high["trim"] == 1
    assert low["close"] == high["close"]
    assert low["acquire"] != high["acquire"]


def test_cold_start_time():
    result = startup.cold_start(bands(), TAPS, PACKAGE, LOOP)
    fixed = 64 + 32 + (4 + 16) + 5 * (16 + 64) + 2 * (16 + 128)
    assert fixed == 804
    assert result["band"] == 4
    assert result["trim"] == 1
    assert result["close"] == pytest.approx((fixed + 0.5) * 20e-9)
    # four clean windows at least, the last ending on a falling edge
    assert result["acquire"] >= (4 * 16 - 0.5) * 20e-9
    assert result["lock_time"] == pytest.approx(result["close"] + 10e-9 + result["acquire"])
    assert result["lock_time"] < 30e-6


def test_cold_start_from_farther_off_takes_longer():
    # the loop closes from the high tap: 640 MHz with 200 MHz/V, 720 MHz with 300 MHz/V
    near = startup.cold_start(bands(gain=200e6), TAPS, PACKAGE, LOOP)
    far = startup.cold_start(bands(), TAPS, PACKAGE, LOOP)
    assert far["acquire"] >= near["acquire"] + 16 * 20e-9


def test_trim_from_the_package_thresholds():
    package = PACKAGE
    # spans of 708, 696, 480 and 444 against 702, 546 and 447
    assert [startup.trim_from_counts(100, 100 + d, (0.5, 1.3), 12, 50e6, 128, package)[1] for d in (59, 58, 40, 37)] == [0, 1, 2, 3]
    assert [startup.trim_from_counts(100, 100 + d, (0.5, 1.3), 12, 50e6, 128, package)[1] for d in (37, 40, 58, 59)] == [3, 2, 1, 0]


def test_window_check_moves_to_the_neighbour():
    # the search picks band 2 (600 MHz at the middle tap), whose low tap already runs at 610 MHz,
    # so the window check moves down to band 1, which spans 550 to 650 MHz
    def ring(band, volts):
        if volts < 0.6:
            return 610e6 if band >= 2 else 550e6
        return 590e6 + 5e6 * band if volts < 1.0 else 650e6
    result = startup.cold_start(ring, TAPS, PACKAGE, LOOP)
    assert result["trials"][-1] == (2, 64)
    assert result["band"] == 1
    with pytest.raises(startup.CalibrationError):
        startup.cold_start(lambda band, volts: 700e6 + band, TAPS, PACKAGE, LOOP)
    assert result["close"] == pytest.approx((804 + 2 * 144 + 0.5) * 20e-9)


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


def test_release_check_repeats_the_start_of_a_latched_ring():
    # band 0 at the middle tap runs 500 MHz, 13 edges in 16 cycles at N = 12
    clean = startup.calibrate(bands(), TAPS, PACKAGE, 12, 50e6)
    assert (clean["release_count"], clean["starts"]) == (13, 1)
    latched = startup.calibrate(bands(), TAPS, PACKAGE, 12, 50e6, latches=2)
    assert latched["starts"] == 3
    assert latched["cycles"] == clean["cycles"] + 2 * (32 + 4 + 16)
    assert latched["band"] == clean["band"]
    with pytest.raises(startup.CalibrationError):
        startup.calibrate(bands(), TAPS, PACKAGE, 12, 50e6, latches=4)


def test_release_check_threshold():
    # 2 edges in 16 cycles at N = 12 is 75 MHz and passes; 70 MHz counts 1, which no start mends
    assert startup.release(lambda band, volts: 75e6, 0.9, PACKAGE, 12, 50e6)[:2] == (2, 1)
    with pytest.raises(startup.CalibrationError):
        startup.release(lambda band, volts: 70e6, 0.9, PACKAGE, 12, 50e6)
    with pytest.raises(startup.CalibrationError):
        startup.release(bands(), 0.9, dict(PACKAGE, START_TRIES=0), 12, 50e6)
