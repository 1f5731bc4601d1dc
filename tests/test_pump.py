import numpy as np
import pytest

from asaro.measure import MeasureError
from asaro.pump import charge, dead_zone, early_ok, match_pct, overlap, pulse, resistance, worst


# match_pct

def test_match_reads_the_worst_pair():
    up = [40e-6, 40e-6, 40e-6]
    down = [40e-6, 42e-6, 39e-6]
    assert match_pct(up, down) == pytest.approx(2 / 41 * 100)


def test_match_worst_in_either_order():
    up = [40e-6, 40e-6]
    down = [42e-6, 39e-6]
    assert match_pct(up, down) == pytest.approx(match_pct(up[::-1], down[::-1]))
    assert match_pct(up, down) == pytest.approx(match_pct(down, up))


def test_match_catches_half_current():
    assert match_pct([40e-6], [20e-6]) == pytest.approx(200 / 3)


@pytest.mark.parametrize("up, down", [([], []), ([40e-6], [np.nan]), ([40e-6, 40e-6], [40e-6]), ([40e-6], [0.0]), ([-40e-6], [40e-6])])
def test_match_refuses_garbled_currents(up, down):
    with pytest.raises(MeasureError):
        match_pct(up, down)


# worst

def test_worst_keeps_the_sign_of_the_largest_error():
    assert worst([0.011, -0.002, -0.017]) == pytest.approx(-0.017)
    assert worst([-0.017, -0.002, 0.011]) == pytest.approx(-0.017)
    assert worst([0.004, 0.009]) == pytest.approx(0.009)
    assert worst([0.009, 0.004]) == pytest.approx(0.009)


@pytest.mark.parametrize("errors", [[], [0.01, np.nan], [[0.01], [0.02]]])
def test_worst_refuses_garbled_errors(errors):
    with pytest.raises(MeasureError):
        worst(errors)


# resistance

def test_resistance_from_the_filter_admittance():
    omega = 2 * np.pi * 100e6
    admittance = 1j * omega * 1.5e-12 + 1 / (9e3 + 1 / (1j * omega * 60e-12))
    assert resistance(admittance) == pytest.approx(9e3, rel=1e-5)


@pytest.mark.parametrize("admittance", [0j, -1e-4 + 1e-3j, complex(np.nan, 0), 1j])
def test_resistance_refuses_no_real_part(admittance):
    with pytest.raises(MeasureError):
        resistance(admittance)


# charge

def test_charge_of_a_rectangle():
    t = np.array([0, 1e-9, 1.001e-9, 2e-9, 2.001e-9, 5e-9])
    i = np.array([0, 0, 40e-6, 40e-6, 0, 0])
    assert charge(t, i, 0, 5e-9) == pytest.approx(40e-6 * 1e-9 + 40e-6 * 1e-12, rel=1e-9)


def test_charge_keeps_its_sign_and_window():
    t = np.linspace(0, 4e-9, 401)
    i = np.where(t < 2e-9, -10e-6, 30e-6)
    assert charge(t, i, 0, 1e-9) == pytest.approx(-10e-15, rel=1e-6)
    assert charge(t, i, 3e-9, 4e-9) == pytest.approx(30e-15, rel=1e-6)


@pytest.mark.parametrize("t, i, start, stop", [
    ([0, 1e-9, 0.5e-9], [0, 0, 0], 0, 0.5e-9),
    ([0, 1e-9], [0, 0], 0, 2e-9),
    ([0, 1e-9], [0, 0, 0], 0, 1e-9),
    ([0, 1e-9], [0, np.nan], 0, 1e-9),
    ([0, 1e-9], [0, 0], 0.5e-9, 0.5e-9),
])
def test_charge_refuses_garbled_input(t, i, start, stop):
    with pytest.raises(MeasureError):
        charge(t, i, start, stop)


# pulse and overlap

def trapezoid(t, rise, fall, edge=100e-12, high=1.8):
    return np.clip(np.minimum((t - rise) / edge, (fall + edge - t) / edge), 0, 1) * high


def test_pulse_finds_its_half_level_edges():
    t = np.linspace(0, 4e-9, 4001)
    v = trapezoid(t, 1e-9, 1.5e-9)
    rise, fall = pulse(t, v, 0.9, 0, 4e-9)
    assert rise == pytest.approx(1.05e-9, abs=1e-13)
    assert fall == pytest.approx(1.55e-9, abs=1e-13)


@pytest.mark.parametrize("v", [
    lambda t: np.zeros_like(t),
    lambda t: trapezoid(t, 1e-9, 1.5e-9) + trapezoid(t, 2.5e-9, 3e-9),
    lambda t: trapezoid(t, -1e-9, 1.5e-9),
])
def test_pulse_refuses_none_two_or_cut(v):
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(MeasureError):
        pulse(t, v(t), 0.9, 0, 4e-9)


def test_pulse_refuses_time_that_runs_backwards():
    with pytest.raises(MeasureError):
        pulse([0, 2e-9, 1e-9, 3e-9], [0, 1.8, 1.8, 0], 0.9, 0, 3e-9)


def test_overlap_in_either_order():
    assert overlap((1e-9, 3e-9), (2e-9, 4e-9)) == pytest.approx(1e-9)
    assert overlap((2e-9, 4e-9), (1e-9, 3e-9)) == pytest.approx(1e-9)


def test_overlap_refuses_disjoint_pulses():
    with pytest.raises(MeasureError):
        overlap((1e-9, 2e-9), (3e-9, 4e-9))


# early reference or feedback

def test_early_ok_wants_the_error_and_the_sign():
    assert early_ok(1.01e-9, 1e-9, 40e-15, +1)
    assert early_ok(1.01e-9, 1e-9, -40e-15, -1)
    assert not early_ok(1.01e-9, 1e-9, -40e-15, +1)
    assert not early_ok(2e-9, 1e-9, 40e-15, +1)
    assert not early_ok(0.5e-9, 1e-9, 40e-15, +1)
    assert not early_ok(-1e-9, 1e-9, 40e-15, +1)


@pytest.mark.parametrize("excess, error, net, sign", [(1e-9, 0, 1e-15, 1), (np.nan, 1e-9, 1e-15, 1), (1e-9, 1e-9, 1e-15, 0)])
def test_early_ok_refuses_garbled_input(excess, error, net, sign):
    with pytest.raises(MeasureError):
        early_ok(excess, error, net, sign)


# dead zone

ERRORS = [200, 100, 50, 20, 10, 5]


def test_dead_zone_reaches_the_smallest_tried():
    assert dead_zone(ERRORS, [True] * 6) == 5


def test_dead_zone_stops_at_the_first_failure():
    assert dead_zone(ERRORS, [True, True, False, True, True, True]) == 100
    assert dead_zone(ERRORS, [True, True, True, True, True, False]) == 10


@pytest.mark.parametrize("errors, moved", [
    (ERRORS, [False] + [True] * 5),
    (ERRORS, [True] * 5),
    ([5, 10, 20], [True] * 3),
    ([20, 20, 5], [True] * 3),
    ([], []),
])
def test_dead_zone_refuses(errors, moved):
    with pytest.raises(MeasureError):
        dead_zone(errors, moved)
