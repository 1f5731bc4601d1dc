import numpy as np
import pytest

from asaro import measure
from asaro.measure import MeasureError

VDD = 1.8
MID = VDD / 2
RAMP = 40e-12
STEP = 2.5e-12


def clock(t, rises, falls, ramp=RAMP):
    """A 0 to VDD clock whose linear edges cross VDD/2 at the given times."""
    edges = sorted([(time, VDD) for time in rises] + [(time, 0.0) for time in falls])
    level = 0.0 if edges[0][1] == VDD else VDD
    times, values = [t[0]], [level]
    for time, target in edges:
        times += [time - ramp / 2, time + ramp / 2]
        values += [level, target]
        level = target
    times.append(t[-1])
    values.append(level)
    return np.interp(t, times, values)


def periodic(t, period, rise_at, fall_at):
    """A clock of the given period that rises at rise_at and falls at fall_at (seconds) within each period."""
    starts = period * np.arange(-2, int(t[-1] / period) + 2)
    inside = lambda edges: edges[(edges - RAMP > t[0]) & (edges + RAMP < t[-1])]
    return clock(t, inside(starts + rise_at), inside(starts + fall_at))


def square(t, frequency, duty=50.0, delay=0.0):
    period = 1 / frequency
    return periodic(t, period, delay, delay + duty / 100 * period)


def grid(stop):
    return np.arange(0, stop, STEP)


# Crossings

def test_crossings_interpolate_and_keep_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.5, 0.0, 2.0])
    assert measure.crossings(t, v, 0.8, "rise") == pytest.approx([0.8, 3.4])
    assert measure.crossings(t, v, 0.8, "fall") == pytest.approx([1.4])
    assert measure.crossings(t, v, 0.8, "both") == pytest.approx([0.8, 1.4, 3.4])


def test_crossings_of_a_clock():
    t = grid(10e-9)
    v = square(t, 600e6, 48, delay=137e-12)
    period = 1 / 600e6
    assert measure.crossings(t, v, MID, "rise")[:3] == pytest.approx(137e-12 + period * np.arange(3), abs=1e-16)
    assert measure.crossings(t, v, MID, "fall")[0] == pytest.approx(137e-12 + 0.48 * period, abs=1e-16)


def test_crossings_reject_bad_input():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossings(t, t, 0.5, "up")
    with pytest.raises(MeasureError, match="unequal length"):
        measure.crossings(t, t[:-1], 0.5, "rise")
    with pytest.raises(MeasureError, match="NaN"):
        measure.crossings(t, np.array([0, 1, np.nan, 0, 1]), 0.5, "rise")
    with pytest.raises(MeasureError, match="backwards"):
        measure.crossings(t[::-1], t, 0.5, "rise")
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossings(t, t, 0.5, "fall")


# Frequency and duty

def test_frequency_of_a_600_mhz_clock():
    t = grid(20e-9)
    assert measure.frequency(t, square(t, 600e6, 48), MID) == pytest.approx(600e6, rel=1e-9)
    assert measure.frequency(t, square(t, 450e6, 30), MID) == pytest.approx(450e6, rel=1e-9)


def test_frequency_after_start_skips_a_starting_ring():
    t = grid(30e-9)
    period = 1 / 600e6
    settled = 10e-9 + period * np.arange(30)
    rises = np.concatenate((1e-9 + np.array([0, 2.4e-9, 4.4e-9, 6.2e-9, 7.8e-9]), settled))
    rises = rises[rises < 29e-9]
    v = clock(t, rises, rises + period / 2)
    assert measure.frequency(t, v, MID, start=9.9e-9) == pytest.approx(600e6, rel=1e-9)
    with pytest.raises(MeasureError, match="spread"):
        measure.frequency(t, v, MID)


@pytest.mark.parametrize("long, passes", [(1.04, True), (1.06, False)])
def test_frequency_spread_limit_of_5_percent(long, passes):
    t = grid(25e-9)
    periods = np.tile([1.6e-9, 1.6e-9 * long], 7)
    rises = 0.5e-9 + np.concatenate(([0], np.cumsum(periods)))
    v = clock(t, rises, rises + 0.7e-9)
    if passes:
        assert measure.frequency(t, v, MID) == pytest.approx(1 / (1.6e-9 * (1 + long) / 2), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="spread"):
            measure.frequency(t, v, MID)


def test_frequency_needs_enough_cycles():
    t = grid(10e-9)
    v = square(t, 600e6)
    assert measure.frequency(t, v, MID, min_cycles=4) == pytest.approx(600e6, rel=1e-9)
    with pytest.raises(MeasureError, match="fewer than 20"):
        measure.frequency(t, v, MID, min_cycles=20)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.frequency(t, v, MID, start=11e-9)


def test_frequency_of_a_ring_that_stopped_raises():
    t = grid(40e-9)
    period = 1 / 600e6
    rises = 1e-9 + period * np.arange(12)
    v = clock(t, rises, rises + period / 2)
    with pytest.raises(MeasureError, match="stopped"):
        measure.frequency(t, v, MID)


def test_differential_frequency():
    t = grid(20e-9)
    phase = 2 * np.pi * 525e6 * t
    vp = 1.2 + 0.3 * np.sin(phase)
    vn = 1.2 - 0.3 * np.sin(phase)
    assert measure.differential_frequency(t, vp, vn) == pytest.approx(525e6, rel=1e-4)
    assert measure.differential_frequency(t, vn, vp) == pytest.approx(525e6, rel=1e-4)
    with pytest.raises(MeasureError, match="unequal"):
        measure.differential_frequency(t, vp, vn[:-1])


def test_duty_of_48_percent():
    t = grid(20e-9)
    assert measure.duty(t, square(t, 600e6, 48), MID) == pytest.approx(48, abs=1e-6)
    assert measure.duty(t, VDD - square(t, 600e6, 48), MID) == pytest.approx(52, abs=1e-6)
    assert measure.duty(t, square(t, 600e6, 48, delay=0.9e-9), MID, start=5e-9) == pytest.approx(48, abs=1e-6)


# Delay and phase

def test_delay_of_137_ps():
    t = grid(20e-9)
    a = square(t, 600e6, 48, delay=0.3e-9)
    b = square(t, 600e6, 48, delay=0.3e-9 + 137e-12)
    period = 1 / 600e6
    assert measure.delay(t, a, b, MID, MID, "rise", "rise") == pytest.approx(137e-12, abs=1e-16)
    assert measure.delay(t, a, b, MID, MID, "fall", "fall") == pytest.approx(137e-12, abs=1e-16)
    assert measure.delay(t, b, a, MID, MID, "rise", "rise") == pytest.approx(period - 137e-12, abs=1e-16)
    assert measure.delay(t, a, VDD - b, MID, MID, "rise", "fall") == pytest.approx(137e-12, abs=1e-16)
    assert measure.delay(t, a, b, MID, MID, "rise", "fall") == pytest.approx(0.48 * period + 137e-12, abs=1e-16)


def test_delay_uses_each_threshold():
    t = np.linspace(0, 10e-9, 1001)
    a = np.clip((t - 1e-9) / 1e-9, 0, 1) * VDD
    b = np.clip((t - 3e-9) / 1e-9, 0, 1) * VDD
    assert measure.delay(t, a, b, 0.45, 1.35, "rise", "rise") == pytest.approx(2.5e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="no fall edge"):
        measure.delay(t, a, b, MID, MID, "rise", "fall")


def test_phase_of_exactly_50_degrees():
    t = grid(20e-9)
    period = 1 / 600e6
    a = square(t, 600e6, delay=0.2e-9)
    b = square(t, 600e6, delay=0.2e-9 + period * 50 / 360)
    assert measure.phase_deg(t, a, b, MID) == pytest.approx(50, abs=1e-6)
    assert measure.phase_deg(t, a, b, MID, "fall") == pytest.approx(50, abs=1e-6)
    assert measure.phase_deg(t, b, a, MID) == pytest.approx(310, abs=1e-6)


def test_phase_near_zero_does_not_average_to_180():
    t = grid(20e-9)
    period = 1 / 500e6
    rises = 0.5e-9 + period * np.arange(9)
    late = np.where(np.arange(9) % 2 == 0, 2, -1) * period / 360
    a = clock(t, rises, rises + period / 2)
    b = clock(t, rises + late, rises + late + period / 2)
    assert measure.phase_deg(t, a, b, MID) == pytest.approx(0.5, abs=1e-3)


def test_phase_of_different_frequencies_raises():
    t = grid(20e-9)
    with pytest.raises(MeasureError, match="different frequencies"):
        measure.phase_deg(t, square(t, 300e6), square(t, 600e6), MID)


# Eight phases

def eight_phases(t, frequency, rise_deg, fall_deg=None, duty=None):
    """Phases whose rising and falling edges sit at the given angles (degrees) within each period."""
    period = 1 / frequency
    if duty is not None:
        fall_deg = np.array(rise_deg) + np.array(duty) * 3.6
    elif fall_deg is None:
        fall_deg = np.array(rise_deg) + 180
    return [periodic(t, period, rise / 360 * period, fall / 360 * period) for rise, fall in zip(rise_deg, fall_deg)]


def test_spacing_errors_of_even_phases_are_zero():
    t = grid(20e-9)
    phases = eight_phases(t, 600e6, 45 * np.arange(8))
    assert measure.spacing_errors(t, phases, MID) == pytest.approx((0, 0), abs=1e-6)


@pytest.mark.parametrize("late_rise, expected", [({2: 3.0, 5: 1.0}, 3.0), ({2: 1.0, 5: 3.0}, 3.0), ({0: 2.0, 6: 0.5}, 2.0)])
def test_spacing_errors_find_the_worst_rising_edge(late_rise, expected):
    t = grid(20e-9)
    rise = 45.0 * np.arange(8)
    for index, late in late_rise.items():
        rise[index] += late
    phases = eight_phases(t, 600e6, rise, fall_deg=45 * np.arange(8) + 180)
    assert measure.spacing_errors(t, phases, MID) == pytest.approx((expected, 0), abs=1e-6)


def test_spacing_errors_keep_falling_edges_apart():
    t = grid(20e-9)
    fall = 45.0 * np.arange(8) + 180
    fall[4] -= 2.5
    phases = eight_phases(t, 600e6, 45 * np.arange(8), fall_deg=fall)
    assert measure.spacing_errors(t, phases, MID) == pytest.approx((0, 2.5), abs=1e-6)


def test_spacing_errors_include_last_to_first():
    t = grid(20e-9)
    phases = eight_phases(t, 600e6, 44 * np.arange(8))
    rise, fall = measure.spacing_errors(t, phases, MID)
    assert rise == pytest.approx(360 - 7 * 44 - 45, abs=1e-6)
    assert fall == pytest.approx(7, abs=1e-6)


def test_spacings_give_each_pair_with_its_sign():
    t = grid(20e-9)
    rise = 45.0 * np.arange(8)
    rise[0] += 1.5
    phases = eight_phases(t, 600e6, rise, fall_deg=45 * np.arange(8) + 180)
    spacing = measure.spacings(t, phases, MID, "rise")
    # phase 0 late: the pair from 7 to 0 widens, the pair from 0 to 1 narrows
    assert spacing[0] == pytest.approx(43.5, abs=1e-6)
    assert spacing[7] == pytest.approx(46.5, abs=1e-6)
    assert spacing[1:7] == pytest.approx([45] * 6, abs=1e-6)
    assert measure.spacings(t, phases, MID, "fall") == pytest.approx([45] * 8, abs=1e-6)


def test_spacings_need_two_phases():
    t = grid(20e-9)
    with pytest.raises(MeasureError):
        measure.spacings(t, [square(t, 600e6)], MID, "rise")


@pytest.mark.parametrize("duties, expected", [([50, 47, 50, 52, 50, 50, 50, 50], 3), ([50, 53, 50, 48, 50, 50, 50, 50], 3), ([49, 50, 50, 50, 50, 50, 50, 54], 4)])
def test_duty_errors_find_the_worst(duties, expected):
    t = grid(20e-9)
    phases = eight_phases(t, 600e6, 45 * np.arange(8), duty=duties)
    assert measure.duty_errors(t, phases, MID) == pytest.approx(expected, abs=1e-6)


# Pump switches

def test_nonoverlap_margin_where_either_switch_binds():
    vgs_a = np.array([1.2, 0.2, 0.0, 0.0, 0.4, 1.2])
    vgs_b = np.array([0.0, 0.35, 1.2, 1.2, 0.25, 0.0])
    # Handovers at index 1 (a off by 0.3 V, b by 0.15 V) and index 4 (a off by 0.1 V, b by 0.25 V)
    assert measure.nonoverlap_margin(vgs_a, vgs_b, 0.5, 0.5) == pytest.approx(0.25)
    assert measure.nonoverlap_margin(vgs_b, vgs_a, 0.5, 0.5) == pytest.approx(0.25)
    vgs_a[4] = 0.1
    assert measure.nonoverlap_margin(vgs_a, vgs_b, 0.5, 0.5) == pytest.approx(0.3)
    assert measure.nonoverlap_margin(vgs_b, vgs_a, 0.5, 0.5) == pytest.approx(0.3)


def test_nonoverlap_margin_with_thresholds_per_switch_and_sample():
    vgs_a = np.array([1.2, 0.5, 0.0, 0.0])
    vgs_b = np.array([0.0, 0.5, 1.2, 0.0])
    assert measure.nonoverlap_margin(vgs_a, vgs_b, 0.6, 0.45) == pytest.approx(0.1)
    assert measure.nonoverlap_margin(vgs_a, vgs_b, 0.45, 0.6) == pytest.approx(0.1)
    vth_b = np.array([0.45, 0.7, 0.45, 0.45])
    assert measure.nonoverlap_margin(vgs_a, vgs_b, 0.45, vth_b) == pytest.approx(0.2)


def test_nonoverlap_margin_is_negative_when_both_conduct():
    vgs_a = np.array([1.2, 0.8, 0.0, 0.0])
    vgs_b = np.array([0.0, 0.7, 1.2, 0.0])
    assert measure.nonoverlap_margin(vgs_a, vgs_b, 0.5, 0.5) == pytest.approx(-0.2)


def test_nonoverlap_margin_of_an_unclocked_pump_raises():
    running = np.array([0.0, 1.2, 0.0, 0.0])
    with pytest.raises(MeasureError, match="never turns on"):
        measure.nonoverlap_margin(running, np.zeros(4), 0.5, 0.5)
    with pytest.raises(MeasureError, match="never turns off"):
        measure.nonoverlap_margin(running, np.full(4, 1.2), 0.5, 0.5)
    with pytest.raises(MeasureError, match="unequal"):
        measure.nonoverlap_margin(running, running[::-1], 0.5, np.full(3, 0.5))


# Bands

def test_band_overlap_smallest_last_and_first():
    assert measure.band_overlap_pct([(400e6, 520e6), (480e6, 600e6), (560e6, 700e6)]) == pytest.approx(40 / 560 * 100)
    assert measure.band_overlap_pct([(400e6, 510e6), (490e6, 600e6), (560e6, 700e6)]) == pytest.approx(20 / 490 * 100)


def test_band_gap_reads_negative():
    assert measure.band_overlap_pct([(400e6, 450e6), (460e6, 560e6)]) == pytest.approx(-10 / 460 * 100)


@pytest.mark.parametrize(
    "bands, message",
    [
        ([(480e6, 600e6), (400e6, 520e6)], "do not rise"),
        ([(400e6, 520e6), (480e6, 500e6)], "do not rise"),
        ([(400e6, 520e6), (600e6, 480e6)], "band 1"),
        ([(400e6, 400e6), (480e6, 600e6)], "band 0"),
        ([(400e6, 520e6)], "fewer than two"),
        ([(400e6, np.nan), (480e6, 600e6)], "not a positive"),
        ([(0.0, 520e6), (480e6, 600e6)], "not a positive"),
        ([400e6, 520e6], "pairs"),
    ],
)
def test_bad_bands_raise(bands, message):
    with pytest.raises(MeasureError, match=message):
        measure.band_overlap_pct(bands)


# Threshold

def sweep(w, l, vth):
    """Subthreshold drain current at 90 mV a decade that reaches 100 nA * W/L at vth, as ngspice signs it."""
    vgs = np.linspace(0, 1.8, 1801)
    return vgs, -100e-9 * w / l * 10 ** ((vgs - vth) / 0.09)


def test_threshold_from_sweep():
    vgs, current = sweep(2.0, 0.5, 0.47)
    assert measure.threshold(vgs, current, 2.0, 0.5) == pytest.approx(0.47, abs=0.5e-3)
    assert measure.threshold(vgs, current, 0.5, 2.0) == pytest.approx(0.47 - 0.09 * np.log10(16), abs=0.5e-3)
    assert measure.threshold(vgs, current, 2.0, 0.5, criterion=200e-9) == pytest.approx(0.47 + 0.09 * np.log10(2), abs=0.5e-3)


def test_threshold_not_in_sweep_raises():
    vgs, current = sweep(1.0, 1.0, 2.5)
    with pytest.raises(MeasureError, match="never reaches"):
        measure.threshold(vgs, current, 1.0, 1.0)
    vgs, current = sweep(1.0, 1.0, -0.2)
    with pytest.raises(MeasureError, match="already above"):
        measure.threshold(vgs, current, 1.0, 1.0)
    vgs, current = sweep(1.0, 1.0, 0.5)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.threshold(vgs[::-1], current[::-1], 1.0, 1.0)


# Lock

REF = 50e6


def lock_bench(offsets):
    """Reference at 50 MHz and feedback whose rising edges sit offsets[k] after reference edge k (None: no edge)."""
    period = 1 / REF
    t = np.arange(0, (len(offsets) + 0.75) * period, 50e-12)
    rises = 10e-9 + period * np.arange(len(offsets))
    ref = clock(t, rises, rises + period / 2, ramp=200e-12)
    fb_rises = np.array([rise + offset for rise, offset in zip(rises, offsets) if offset is not None])
    fb = clock(t, fb_rises, fb_rises + 2e-9, ramp=200e-12)
    return t, ref, fb


def test_lock_cycles_counts_from_the_end():
    offsets = [3e-9] * 8 + [80e-12, 30e-12, -40e-12] * 4
    assert measure.lock_cycles(*lock_bench(offsets), MID, 100e-12) == 12
    assert measure.lock_cycles(*lock_bench(offsets), MID, 60e-12) == 2


def test_lock_cycles_is_zero_when_the_last_cycle_slips():
    offsets = [0.0] * 15 + [150e-12]
    assert measure.lock_cycles(*lock_bench(offsets), MID, 100e-12) == 0
    offsets = [0.0] * 15 + [-150e-12]
    assert measure.lock_cycles(*lock_bench(offsets), MID, 100e-12) == 0


def test_lock_cycles_needs_one_feedback_edge_a_cycle():
    offsets = [0.0] * 10 + [None] + [0.0] * 5
    assert measure.lock_cycles(*lock_bench(offsets), MID, 100e-12) == 5

    t, ref, fb = lock_bench([0.0] * 16)
    extra = clock(t, [10e-9 + 12.5 / REF], [10e-9 + 12.5 / REF + 2e-9], ramp=200e-12)
    assert measure.lock_cycles(t, ref, np.maximum(fb, extra), MID, 100e-12) == 3


def test_lock_cycles_leave_out_a_last_edge_the_data_does_not_cover():
    t, ref, fb = lock_bench([80e-12] * 10)
    keep = t <= 10e-9 + 9 / REF + 50e-12
    assert measure.lock_cycles(t[keep], ref[keep], fb[keep], MID, 100e-12) == 9
    assert measure.lock_cycles(t, ref, fb, MID, 100e-12) == 10


def test_lock_cycles_with_too_few_edges_raises():
    t, ref, fb = lock_bench([0.0] * 6)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.lock_cycles(t, ref, np.zeros_like(t), MID, 100e-12)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.lock_cycles(t, np.where(t < 30e-9, ref, 0.0), fb, MID, 100e-12)


# Settling

def test_settling_from_below_and_above():
    t = np.arange(0, 40.01e-9, 0.2e-9)
    v = np.interp(t, [0, 10e-9, 20e-9, 30e-9, 40e-9], [0.0, 1.2, 0.95, 1.0, 1.0])
    assert measure.settling(t, v, 1.0, 0.0125, 0.0) == pytest.approx(27.5e-9, rel=1e-9)
    assert measure.settling(t, 2 - v, 1.0, 0.0125, 0.0) == pytest.approx(27.5e-9, rel=1e-9)
    assert measure.settling(t, v, 1.0, 0.0125, 31e-9) == pytest.approx(31e-9)


def test_settling_with_overshoot_last():
    t = np.arange(0, 40.01e-9, 0.2e-9)
    v = np.interp(t, [0, 10e-9, 20e-9, 30e-9, 40e-9], [0.0, 0.9, 1.05, 1.0, 1.0])
    assert measure.settling(t, v, 1.0, 0.02, 0.0) == pytest.approx(26e-9, rel=1e-9)


def test_settling_that_never_happens_raises():
    t = np.arange(0, 40.01e-9, 0.2e-9)
    v = np.interp(t, [0, 40e-9], [0.0, 0.9])
    with pytest.raises(MeasureError, match="outside the band"):
        measure.settling(t, v, 1.0, 0.02, 0.0)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.settling(t, v, 0.9, 0.02, 50e-9)


# Divider counts

def test_count_edges_between_divider_outputs():
    t = grid(80e-9)
    period = 1 / 600e6
    clk_rises = 0.5e-9 + period * np.arange(46)
    clk = clock(t, clk_rises, clk_rises + period / 2)
    picked = clk_rises[[0, 9, 19, 30, 42]] + 120e-12
    out = clock(t, picked, picked + 2 * period)
    assert measure.count_edges_between(t, clk, out, MID) == [9, 10, 11, 12]


def test_count_edges_between_needs_two_outputs():
    t = grid(10e-9)
    clk = square(t, 600e6)
    out = clock(t, [2e-9], [4e-9])
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.count_edges_between(t, clk, out, MID)


# A ring or loop that stopped prints no figure

FLAT = [
    lambda t, v: measure.crossings(t, v, MID, "both"),
    lambda t, v: measure.frequency(t, v, MID),
    lambda t, v: measure.differential_frequency(t, v, v),
    lambda t, v: measure.duty(t, v, MID),
    lambda t, v: measure.delay(t, square(t, 600e6), v, MID, MID, "rise", "rise"),
    lambda t, v: measure.delay(t, v, square(t, 600e6), MID, MID, "rise", "rise"),
    lambda t, v: measure.phase_deg(t, square(t, 600e6), v, MID),
    lambda t, v: measure.phase_deg(t, v, square(t, 600e6), MID),
    lambda t, v: measure.spacing_errors(t, [v] * 8, MID),
    lambda t, v: measure.duty_errors(t, [square(t, 600e6)] * 7 + [v], MID),
    lambda t, v: measure.nonoverlap_margin(v, VDD - square(t, 600e6), 0.5, 0.5),
    lambda t, v: measure.nonoverlap_margin(square(t, 600e6), v, 0.5, 0.5),
    lambda t, v: measure.threshold(t, v, 1.0, 1.0),
    lambda t, v: measure.lock_cycles(t, square(t, 600e6), v, MID, 100e-12),
    lambda t, v: measure.lock_cycles(t, v, square(t, 600e6), MID, 100e-12),
    lambda t, v: measure.settling(t, v, v[0], 0.01, 0.0),
    lambda t, v: measure.settling(t, v, MID, 0.01, 0.0),
    lambda t, v: measure.count_edges_between(t, square(t, 600e6), v, MID),
    lambda t, v: measure.count_edges_between(t, v, square(t, 600e6), MID),
    lambda t, v: measure.cycle_window(t, v, MID, 0.0, 2),
]


@pytest.mark.parametrize("level", [0.0, MID, VDD])
@pytest.mark.parametrize("call", FLAT)
def test_flat_waveform_raises(call, level):
    t = grid(10e-9)
    with pytest.raises(MeasureError):
        call(t, np.full_like(t, level))


def test_nan_raises():
    t = grid(10e-9)
    v = square(t, 600e6)
    v[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.frequency(t, v, MID)
    with pytest.raises(MeasureError, match="NaN"):
        measure.nonoverlap_margin(v, VDD - v, 0.5, 0.5)
    assert issubclass(MeasureError, ValueError)


# Whole cycles

def test_cycle_window_spans_exactly_the_cycles_asked_for():
    t = grid(30e-9)
    v = square(t, 600e6, delay=0.3e-9)
    first, last = measure.cycle_window(t, v, MID, 1e-9, 12)
    period = 1 / 600e6
    assert first == pytest.approx(0.3e-9 + period, abs=1e-13)
    assert last - first == pytest.approx(12 * period, abs=1e-13)


def test_cycle_window_needs_the_cycles_and_a_whole_number():
    t = grid(10e-9)
    v = square(t, 600e6)
    with pytest.raises(MeasureError, match="fewer than 12"):
        measure.cycle_window(t, v, MID, 0.0, 12)
    with pytest.raises(MeasureError, match="whole number"):
        measure.cycle_window(t, v, MID, 0.0, 2.5)
    with pytest.raises(MeasureError, match="outside"):
        measure.cycle_window(t, v, MID, 20e-9, 2)


# Ripple and reference spur

REFERENCE = 50e6


def ripple(t, amplitude, drift=0.0, pulse=0.0):
    """A 0.9 V control voltage with a tone at the reference, a slow drift and a sharp pulse each cycle."""
    phase = (t * REFERENCE) % 1
    return 0.9 + amplitude * np.sin(2 * np.pi * REFERENCE * t + 0.4) + drift * t + pulse * (phase < 0.01)


@pytest.mark.parametrize("amplitude", [20e-6, 1e-3])
def test_tone_amplitude_of_a_sine_under_drift(amplitude):
    t = np.linspace(0, 240e-9, 24001)
    v = ripple(t, amplitude, drift=5e3)
    assert measure.tone_amplitude(t, v, REFERENCE, 20e-9, 8) == pytest.approx(amplitude, rel=0.01)


def test_tone_amplitude_of_a_pulse_train():
    # A 1% wide rectangular pulse of height h has a fundamental of 2 h sin(pi 0.01) / pi
    t = np.linspace(0, 240e-9, 240001)
    v = ripple(t, 0.0, pulse=10e-3)
    expected = 2 * 10e-3 * np.sin(np.pi * 0.01) / np.pi
    assert measure.tone_amplitude(t, v, REFERENCE, 20e-9, 8) == pytest.approx(expected, rel=0.02)


def test_tone_amplitude_needs_the_cycles_in_the_data():
    t = np.linspace(0, 100e-9, 10001)
    v = ripple(t, 1e-3)
    with pytest.raises(MeasureError, match="not inside"):
        measure.tone_amplitude(t, v, REFERENCE, 20e-9, 8)
    with pytest.raises(MeasureError, match="positive"):
        measure.tone_amplitude(t, v, 0.0, 0.0, 2)
    with pytest.raises(MeasureError, match="whole number"):
        measure.tone_amplitude(t, v, REFERENCE, 0.0, 1.5)
    with pytest.raises(MeasureError, match="four samples"):
        measure.tone_amplitude(t[::1000], v[::1000], REFERENCE, 0.0, 4)
    garbled = v.copy()
    garbled[300] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.tone_amplitude(t, garbled, REFERENCE, 0.0, 4)


def test_sideband_of_narrow_band_fm():
    # 300 MHz/V and 1 mV at 50 MHz: a deviation of 300 kHz, beta 6e-3, sidebands at 3e-3
    assert measure.sideband_dbc(300e6, 1e-3, 50e6) == pytest.approx(20 * np.log10(3e-3), abs=1e-9)
    assert measure.sideband_dbc(300e6, 2e-3, 50e6) - measure.sideband_dbc(300e6, 1e-3, 50e6) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("gain, amplitude, reference", [(0, 1e-3, 50e6), (300e6, -1e-3, 50e6), (300e6, 1e-3, 0), (np.nan, 1e-3, 50e6)])
def test_sideband_refuses_a_quantity_that_is_not_positive(gain, amplitude, reference):
    with pytest.raises(MeasureError, match="positive"):
        measure.sideband_dbc(gain, amplitude, reference)


# Static offset

def test_zero_charge_offset_of_a_pump_that_leaks_down():
    # 40 uA of pump current and -2 fC when aligned: zero charge with feedback 50 ps late
    delays = np.array([-100e-12, 0.0, 100e-12])
    charges = -2e-15 + 40e-6 * delays
    assert measure.zero_charge_offset(delays, charges) == pytest.approx(-50e-12, abs=1e-15)
    assert measure.zero_charge_offset(delays, 2e-15 + 40e-6 * delays) == pytest.approx(50e-12, abs=1e-15)


def test_zero_charge_offset_refuses_swapped_or_garbled_points():
    delays = [-100e-12, 0.0, 100e-12]
    with pytest.raises(MeasureError, match="swapped"):
        measure.zero_charge_offset(delays, [4e-15, 0.0, -4e-15])
    with pytest.raises(MeasureError, match="far outside"):
        measure.zero_charge_offset(delays, [100e-15, 101e-15, 102e-15])
    with pytest.raises(MeasureError, match="two different"):
        measure.zero_charge_offset([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(MeasureError, match="equal length"):
        measure.zero_charge_offset(delays, [1e-15, 2e-15])
    with pytest.raises(MeasureError, match="finite"):
        measure.zero_charge_offset(delays, [1e-15, np.nan, 2e-15])
