import numpy as np
import pytest

from asaro.measure import MeasureError
from model import ring


def test_block_frequencies():
    edges = np.arange(41) / 600e6
    times, hertz = ring.block_frequencies(edges, 4)
    assert hertz == pytest.approx(np.full(10, 600e6))
    assert times[0] == pytest.approx(2 / 600e6)
    with pytest.raises(MeasureError):
        ring.block_frequencies(edges[:9], 4)


def test_settled_frequency_of_an_exponential():
    # 620 MHz falling toward 599 MHz with a 50 ns time constant, read from 12 to 65 ns
    times = np.linspace(12e-9, 65e-9, 9)
    hertz = 599e6 + 21e6 * np.exp(-times / 50e-9)
    assert ring.settled_frequency(times, hertz) == pytest.approx(599e6, rel=2e-4)
    rising = 599e6 - 21e6 * np.exp(-times / 50e-9)
    assert ring.settled_frequency(times, rising) == pytest.approx(599e6, rel=2e-4)


def test_settled_frequency_of_a_steady_ring():
    assert ring.settled_frequency(np.linspace(0, 50e-9, 8), np.full(8, 600e6)) == pytest.approx(600e6)


def test_settled_frequency_refuses_a_far_extrapolation():
    times = np.linspace(12e-9, 65e-9, 9)
    with pytest.raises(MeasureError):
        ring.settled_frequency(times, 500e6 + 200e6 * np.exp(-times / 200e-9))
    with pytest.raises(MeasureError):
        ring.settled_frequency(times[:2], np.full(2, 600e6))


def synthetic(shifts, kicks, period=1 / 600e6, stop=300e-9, drift=0.02):
    """Crossings of four pairs, both directions, with a settling frequency and a delay after each kick."""
    crossings, kinds = [], []
    for pair in range(4):
        for direction in range(2):
            base = np.arange(0, stop / period) * period + (pair + 4 * direction) * period / 8 + 1e-12 * pair
            crossings.append(base)
            kinds.append(np.full(base.size, 2 * pair + direction))
    crossings, kinds = np.concatenate(crossings), np.concatenate(kinds)
    order = np.argsort(crossings)
    crossings, kinds = crossings[order], kinds[order]
    # the period shrinks by drift with a 50 ns time constant, as the band bias settles
    warped = crossings - drift * 50e-9 * (1 - np.exp(-crossings / 50e-9))
    for kick, shift in zip(kicks, shifts):
        warped = warped + shift * (warped > kick)
    return warped, kinds


def test_kick_shifts_recovered_with_alternating_signs():
    period = 1 / 600e6
    kicks = 40e-9 + (3 + 1 / 24) * period * np.arange(24)
    shifts = 1e-12 * (0.5 * np.sin(2 * np.pi * np.arange(24) / 24) - 0.1) * np.where(np.arange(24) % 2, -1, 1)
    crossings, kinds = synthetic(shifts, kicks, stop=kicks[-1] + 4 * period)
    found = ring.kick_shifts(crossings[crossings > 30e-9], kinds[crossings > 30e-9], kicks, 0.75 * period)
    assert found == pytest.approx(shifts, abs=0.02e-12)


def test_kick_shifts_need_crossings_between_kicks():
    period = 1 / 600e6
    kicks = 40e-9 + 0.5 * period * np.arange(4)
    crossings, kinds = synthetic(np.zeros(4), kicks, stop=60e-9)
    with pytest.raises(MeasureError):
        ring.kick_shifts(crossings, kinds, kicks, 0.75 * period)
    with pytest.raises(MeasureError):
        ring.kick_shifts(crossings, kinds, [100e-9], 0.75 * period)


def test_kick_phases():
    rising = np.arange(10) * 1e-9
    assert ring.kick_phases([2.25e-9, 5.9e-9], rising) == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasureError):
        ring.kick_phases([9.5e-9], rising)
