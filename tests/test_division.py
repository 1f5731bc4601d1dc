import numpy as np
import pytest

from asaro.division import clock_to_output, division_errors
from asaro.measure import MeasureError

VDD = 1.8
MID = VDD / 2
STEP = 5e-12
RAMP = 40e-12


def wave(t, rises, falls):
    """A 0 to VDD signal whose linear edges cross VDD/2 at the given times."""
    edges = sorted([(time, VDD) for time in rises] + [(time, 0.0) for time in falls])
    level = 0.0 if not edges or edges[0][1] == VDD else VDD
    times, values = [t[0]], [level]
    for time, target in edges:
        times += [time - RAMP / 2, time + RAMP / 2]
        values += [level, target]
        level = target
    times.append(t[-1])
    values.append(level)
    return np.interp(t, times, values)


def divider(period, modulus, clocks, delay, fall_delay, skip=()):
    """Clock and a divided output that rises `delay` after every modulus-th clock edge and falls
    `fall_delay` after the edge half a count later. Output edges listed in skip are left out."""
    t = np.arange(0, (clocks + 1) * period, STEP)
    clk_rises = period * (np.arange(clocks) + 0.5)
    clk = wave(t, clk_rises, clk_rises + period / 2)
    starts = [index for index in range(0, clocks - modulus // 2 - 1, modulus) if index not in skip]
    rises = [clk_rises[index] + delay for index in starts]
    falls = [clk_rises[index + modulus // 2] + fall_delay for index in starts]
    return t, clk, wave(t, rises, falls)


@pytest.mark.parametrize("modulus", [9, 12])
def test_right_count_passes(modulus):
    t, clk, out = divider(1 / 1.2e9, modulus, 80, 300e-12, 500e-12)
    counts, wrong = division_errors(t, clk, out, MID, modulus, 0.0)
    assert counts == [modulus] * {9: 8, 12: 6}[modulus]
    assert not wrong


def test_half_or_double_rate_is_wrong():
    t, clk, out = divider(1 / 1.2e9, 9, 80, 300e-12, 500e-12)
    assert division_errors(t, clk, out, MID, 18, 0.0)[1]
    t, clk, out = divider(1 / 1.2e9, 18, 80, 300e-12, 500e-12)
    counts, wrong = division_errors(t, clk, out, MID, 9, 0.0)
    assert counts == [18] * 3
    assert wrong


def test_one_dropped_output_edge_is_wrong():
    t, clk, out = divider(1 / 1.2e9, 10, 80, 300e-12, 500e-12, skip=(30,))
    counts, wrong = division_errors(t, clk, out, MID, 10, 0.0)
    assert 20 in counts
    assert wrong


def test_start_leaves_out_the_first_counts():
    t, clk, out = divider(1 / 1.2e9, 11, 100, 300e-12, 500e-12, skip=(11,))
    assert division_errors(t, clk, out, MID, 11, 0.0)[1]
    counts, wrong = division_errors(t, clk, out, MID, 11, 20 / 1.2e9)
    assert counts == [11] * 6
    assert not wrong


def test_too_few_periods_is_wrong():
    t, clk, out = divider(1 / 200e6, 12, 47, 300e-12, 500e-12)
    counts, wrong = division_errors(t, clk, out, MID, 12, 0.0)
    assert counts == [12] * 3
    assert wrong


def test_output_that_stops_is_wrong():
    t, clk, out = divider(1 / 1.2e9, 9, 120, 300e-12, 500e-12, skip=(81, 90, 99, 108))
    counts, wrong = division_errors(t, clk, out, MID, 9, 0.0)
    assert counts == [9] * 8
    assert wrong


def test_flat_output_raises():
    t, clk, _ = divider(1 / 1.2e9, 9, 40, 300e-12, 500e-12)
    with pytest.raises(MeasureError):
        division_errors(t, clk, np.zeros_like(t), MID, 9, 0.0)
    with pytest.raises(MeasureError):
        division_errors(t, clk, np.full_like(t, VDD), MID, 9, 0.0)


def test_one_output_edge_raises():
    t, clk, out = divider(1 / 1.2e9, 9, 40, 300e-12, 500e-12)
    with pytest.raises(MeasureError):
        division_errors(t, clk, out, MID, 9, 20 / 1.2e9)


def test_garbled_input_raises():
    t, clk, out = divider(1 / 1.2e9, 9, 40, 300e-12, 500e-12)
    out[100] = np.nan
    with pytest.raises(MeasureError):
        division_errors(t, clk, out, MID, 9, 0.0)
    with pytest.raises(MeasureError):
        division_errors(t, clk, out[:-1], MID, 9, 0.0)


def test_clock_to_output_uses_the_rising_edge():
    t, clk, out = divider(1 / 1.2e9, 12, 80, 310e-12, 520e-12)
    assert clock_to_output(t, clk, out, MID, 0.0) == pytest.approx(310e-12, abs=1e-13)
    t, clk, out = divider(1 / 1.2e9, 12, 80, 520e-12, 310e-12)
    assert clock_to_output(t, clk, out, MID, 0.0) == pytest.approx(520e-12, abs=1e-13)


def test_clock_to_output_of_a_flat_output_raises():
    t, clk, _ = divider(1 / 1.2e9, 12, 40, 300e-12, 500e-12)
    with pytest.raises(MeasureError):
        clock_to_output(t, clk, np.zeros_like(t), MID, 0.0)
