import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro import loop_blocks, taps
from asaro import loop_deck as deck
from asaro.measure import MeasureError
from model import package, startup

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


def test_phase_error_sign():
    ref = np.arange(10) * 20e-9
    assert loop.phase_error(ref, ref[2:8] + 150e-12) == pytest.approx(150e-12)
    assert loop.phase_error(ref, ref[2:8] - 80e-12) == pytest.approx(-80e-12)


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


# Lock point through the mirror's current
GRID = np.linspace(0.45, 1.35, 451)


def mirror_current(v, vring):
    # a knee near 0.6 V, then 3 mA/V, plus 2% a volt of output conductance against vring
    return (2e-3 + 3e-3 * np.logaddexp(0, (v - 0.6) / 0.05) * 0.05) * (1 + 0.02 * (1.2 - vring))


def ring_hertz(current):
    return 150e6 + 160e9 * current - 4e12 * current**2


def ring_volts(current):
    return 0.8 + 60 * current


def tap_readings(volts):
    currents = [mirror_current(v, ring_volts(mirror_current(v, 1.0))) for v in volts]
    # vring follows the ring's current; one fixed-point pass settles it well inside the test's tolerance
    rings = [ring_volts(current) for current in currents]
    currents = [mirror_current(v, r) for v, r in zip(volts, rings)]
    rings = [ring_volts(current) for current in currents]
    currents = [mirror_current(v, r) for v, r in zip(volts, rings)]
    return [ring_hertz(c) for c in currents], rings, [(GRID, mirror_current(GRID, r)) for r in rings]


def true_lock():
    from scipy.optimize import brentq as solve

    def hertz(v):
        current = mirror_current(v, 1.0)
        for _ in range(20):
            current = mirror_current(v, ring_volts(current))
        return ring_hertz(current)

    volt = solve(lambda v: hertz(v) - 600e6, 0.6, 1.3, xtol=1e-9)
    return volt, (hertz(volt + 1e-5) - hertz(volt - 1e-5)) / 2e-5


def test_lock_through_current_known_answer():
    volts = [0.5, 0.9, 1.3]
    hertz, rings, curves = tap_readings(volts)
    volt, gain = loop_blocks.lock_through_current(volts, hertz, rings, curves)
    expected_volt, expected_gain = true_lock()
    assert volt == pytest.approx(expected_volt, abs=0.5e-3)
    assert gain == pytest.approx(expected_gain, rel=0.03)


def test_lock_through_current_beats_the_quadratic_in_vctrl():
    # the knee bends the quadratic through the taps, and the current's curve does not
    volts = [0.5, 0.9, 1.3]
    hertz, rings, curves = tap_readings(volts)
    expected, _ = true_lock()
    old, _ = loop.lock_point(volts, hertz)
    new, _ = loop_blocks.lock_through_current(volts, hertz, rings, curves)
    assert abs(new - expected) < abs(old - expected) / 3


def test_lock_through_current_needs_the_target_inside():
    volts = [0.5, 0.9, 1.3]
    hertz, rings, curves = tap_readings(volts)
    with pytest.raises(MeasureError):
        loop_blocks.lock_through_current(volts, [h - 200e6 for h in hertz], rings, curves)


def test_lock_through_current_fails_on_a_falling_curve():
    volts = [0.5, 0.9, 1.3]
    hertz, rings, curves = tap_readings(volts)
    falling = [(grid, current[::-1]) for grid, current in curves]
    with pytest.raises(MeasureError):
        loop_blocks.lock_through_current(volts, hertz, rings, falling)
    with pytest.raises(MeasureError):
        loop_blocks.lock_through_current(volts, hertz[::-1], rings, curves)


@pytest.mark.parametrize("garble", ["nan", "missing", "short"])
def test_lock_through_current_fails_on_garbled_input(garble):
    volts = [0.5, 0.9, 1.3]
    hertz, rings, curves = tap_readings(volts)
    if garble == "nan":
        hertz[1] = float("nan")
    elif garble == "missing":
        curves = curves[:2]
    else:
        curves[0] = (GRID[:2], curves[0][1][:2])
    with pytest.raises(MeasureError):
        loop_blocks.lock_through_current(volts, hertz, rings, curves)


# Hold release
def release_waves(kick=-0.02, settle=0.97, c1_before=0.9705, start=0.95, tau=10e-9, drop=30e-9):
    t = np.linspace(0, 110e-9, 11001)
    after = np.clip(t - drop, 0, None)
    vctrl = np.where(t < drop + 1e-12, start, settle + (start + kick - settle) * np.exp(-after / tau))
    zero = c1_before + (settle - c1_before) * np.clip(after / 1e-9, 0, 1)
    return t, vctrl, zero, drop


def test_release_known_answer():
    # vctrl 40 mV under C1's end value, decaying with 10 ns: an area of -0.4 mV*us
    shift, area, held = deck.release_figures(*release_waves(kick=-0.02, start=0.95, settle=0.97, c1_before=0.9705))
    assert shift == pytest.approx(-0.5e-3)
    assert area == pytest.approx(-0.04 * 10e-9, rel=0.01)
    assert held == pytest.approx(0.95)


def test_release_area_sign_follows_vctrl():
    _, below, _ = deck.release_figures(*release_waves(start=0.95, kick=0.0, settle=0.97))
    _, above, _ = deck.release_figures(*release_waves(start=0.99, kick=0.0, settle=0.97))
    assert below == pytest.approx(-above, rel=1e-6)
    assert below < 0


def test_release_fails_on_garbled_input():
    t, vctrl, zero, drop = release_waves()
    with pytest.raises(MeasureError):
        deck.release_figures(t, vctrl[:-1], zero, drop)
    vctrl = vctrl.copy()
    vctrl[5] = np.nan
    with pytest.raises(MeasureError):
        deck.release_figures(t, vctrl, zero, drop)
    with pytest.raises(MeasureError):
        deck.release_figures(*release_waves()[:3], 105e-9)


# The logic's calibration on the bench's own runs
def synthetic_ring(base=450e6, step=25e6, gain=300e6, vdd=1.8):
    middle = taps.volts("mid", vdd)
    return lambda band, volts: base + step * band + gain * (volts - middle)


@pytest.fixture
def probes(monkeypatch):
    runs = []

    def install(ring, vdd=1.8):
        def middle(band, supply):
            runs.append(("middle", band))
            return ring(band, taps.volts("mid", supply))

        def three_taps(band, supply):
            runs.append(("taps", band))
            volts = list(taps.all_volts(supply))
            return volts, [ring(band, volt) for volt in volts], [1.2, 1.3, 1.4]

        monkeypatch.setattr(deck, "probe_middle", middle)
        monkeypatch.setattr(deck, "probe_taps", three_taps)
        return runs

    return install


def test_calibrate_known_answer(probes):
    # band 6 runs 600 MHz at the middle tap; the taps 0.4 V either side read 480 and 720 MHz, counts of
    # 102 and 153, a span of 612 between 546 and 702, so trim 1
    runs = probes(synthetic_ring())
    found = deck.calibrate(1.8, package.read())
    assert found["band"] == 6
    assert [band for band, _ in found["trials"]] == [4, 6, 5, 5, 6]
    assert (found["count_low"], found["count_high"]) == (102, 153)
    assert found["trim"] == 1
    # each band the search visits runs once at the middle tap, and the chosen band runs its taps
    assert runs == [("middle", 4), ("middle", 6), ("middle", 5), ("taps", 6)]


def test_calibrate_trim_follows_the_gain(probes):
    probes(synthetic_ring(gain=200e6))
    assert deck.calibrate(1.8, package.read())["trim"] == 3
    probes(synthetic_ring(gain=400e6))
    assert deck.calibrate(1.8, package.read())["trim"] == 0


def test_calibrate_moves_to_the_neighbour(probes):
    # band 6 already counts past the target at the low tap, so the window check moves down to band 5
    ring = synthetic_ring(gain=300e6)

    def stepped(band, volts):
        return ring(band, volts) + (150e6 if band == 6 and volts < 0.7 else 0.0)

    runs = probes(stepped)
    found = deck.calibrate(1.8, package.read())
    assert found["band"] == 5
    assert runs[-2:] == [("taps", 6), ("taps", 5)]


def test_calibrate_fails_when_no_band_reaches(probes):
    probes(synthetic_ring(base=100e6))
    with pytest.raises(startup.CalibrationError):
        deck.calibrate(1.8, package.read())


def test_lock_figures_known_answer():
    # straight lines: 3 mA/V from the mirror at every vring, and 100 MHz/mA in the ring, so 300 MHz/V;
    # 500 MHz at 0.5 V, so 600 MHz at 0.8333 V and 4 mA + 1 mA
    volts = [0.5, 0.9, 1.3]
    currents = [4e-3 + 3e-3 * (v - 0.5) for v in volts]
    hertz = [500e6 + 100e9 * (current - 4e-3) for current in currents]
    rings = [1.1, 1.2, 1.3]
    curves = [(GRID, 4e-3 + 3e-3 * (GRID - 0.5)) for _ in rings]
    found = loop_blocks.lock_figures(volts, hertz, rings, curves)
    assert found["vlock"] == pytest.approx(0.5 + 1 / 3, abs=1e-6)
    assert found["current"] == pytest.approx(5e-3, rel=1e-6)
    assert found["hz_per_amp"] == pytest.approx(100e9, rel=1e-6)
    assert found["transconductance"] == pytest.approx(3e-3, rel=1e-6)
    assert found["gain"] == pytest.approx(300e6, rel=1e-6)
    assert loop_blocks.lock_through_current(volts, hertz, rings, curves) == (found["vlock"], found["gain"])


def test_tuning_reads_the_lock_point_from_the_calibration(monkeypatch):
    volts = [0.5, 0.9, 1.3]
    rings = [1.1, 1.2, 1.3]
    hertz = [500e6 + 100e9 * 3e-3 * (v - 0.5) for v in volts]
    calibration = {"band": 3, "trim": 1, "volts": volts, "hertz": hertz, "rings": rings}
    asked = []
    monkeypatch.setattr(deck, "calibrate", lambda vdd, counts: calibration)

    def mirror(band, vdd, levels):
        asked.append((band, levels))
        return [(GRID, 4e-3 + 3e-3 * (GRID - 0.5)) for _ in levels]

    monkeypatch.setattr(deck, "mirror_curves", mirror)
    found = deck.tuning(1.8, {})
    assert asked == [(3, rings)]
    assert found["calibration"] is calibration
    assert found["vlock"] == pytest.approx(0.5 + 1 / 3, abs=1e-6)
    assert found["vring_lock"] == pytest.approx(1.1 + 0.1 * (1 / 3) / 0.4, abs=1e-6)
    assert found["taps_current"] == pytest.approx([4e-3, 5.2e-3, 6.4e-3])
