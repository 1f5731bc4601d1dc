import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("monitor_bench", Path(__file__).resolve().parents[1] / "benches" / "monitor.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PERIOD = 1 / 600e6
CONSTANTS = {"MON_SPACING": 8, "MON_ZERO": 16, "MON_FULL": 17, "MON_SETTLE_CYCLES": 48}


def test_schedule_follows_the_sequencer():
    # reset at 35 ns, run requested on the edge at 50 ns, zero reading from 70 ns, 72 cycles each,
    # then the spacing readings and the full-scale reading last
    times = bench.schedule(CONSTANTS, spacings=2, period=20e-9)
    assert times["begin"] == pytest.approx(70e-9)
    assert times["reading"] == pytest.approx(1.44e-6)
    assert times["spacing_starts"] == pytest.approx([1.51e-6, 2.95e-6])
    assert times["full_start"] == pytest.approx(4.39e-6)
    assert times["end"] == pytest.approx(5.83e-6)


def test_schedule_at_the_bench_clock():
    # edges at 2 ns and every 4 ns: run requested at 38 ns, zero reading from 42 ns
    times = bench.schedule(CONSTANTS, period=4e-9)
    assert times["begin"] == pytest.approx(42e-9)
    assert times["reading"] == pytest.approx(288e-9)
    assert times["settle"] == pytest.approx(192e-9)
    assert times["spacing_starts"] == pytest.approx([330e-9])
    assert times["full_start"] == pytest.approx(618e-9)
    assert times["end"] == pytest.approx(906e-9)


def test_schedule_takes_the_settling_wait_from_the_package():
    longer = dict(CONSTANTS, MON_SETTLE_CYCLES=96)
    assert bench.schedule(longer, period=20e-9)["reading"] == pytest.approx(2.4e-6)


def test_schedule_refuses_a_clock_without_a_period():
    with pytest.raises(bench.ScheduleError):
        bench.schedule(CONSTANTS, period=0)


def test_schedule_refuses_no_spacing_reading():
    with pytest.raises(bench.ScheduleError):
        bench.schedule(CONSTANTS, spacings=0)


def test_readings_are_parsed_by_selection():
    log = "vvp started\nmonitor reading 16 code 1\nmonitor reading 17 code 254\nmonitor reading 8 code 64\nDone\n"
    assert bench.readings(log) == {16: 1, 17: 254, 8: 64}


def test_readings_refuse_a_repeat_and_an_overflow():
    with pytest.raises(MeasureError):
        bench.readings("monitor reading 16 code 1\nmonitor reading 16 code 2\n")
    with pytest.raises(MeasureError):
        bench.readings("monitor reading 8 code 300\n")


def test_garbled_reading_lines_are_not_taken():
    assert bench.readings("monitor reading 8 code\nmonitor reading x code 3\n") == {}


def test_a_missing_reading_fails():
    codes = bench.readings("monitor reading 16 code 1\nmonitor reading 8 code 64\n")
    assert bench.reported(codes, 8, "spacing") == 64
    with pytest.raises(MeasureError):
        bench.reported(codes, 17, "self-test")


def test_corrected_reading_in_degrees():
    # a quarter of the span above the zero code is 45 degrees
    assert bench.corrected_deg(70, 6, 262) == pytest.approx(45.0)
    assert bench.corrected_deg(6, 6, 262) == 0
    with pytest.raises(MeasureError):
        bench.corrected_deg(100, 250, 3)


def test_spacing_error_takes_the_largest_gap_either_way():
    assert bench.spacing_error({0: 46.0, 1: 44.5}, {0: 45.0, 1: 45.0}) == pytest.approx(1.0)
    assert bench.spacing_error({0: 44.5, 1: 46.0}, {0: 45.0, 1: 45.0}) == pytest.approx(1.0)
    assert bench.spacing_error({0: 45.0, 1: 45.0}, {0: 43.0, 1: 45.5}) == pytest.approx(2.0)


def test_spacing_error_refuses_unmatched_phases():
    with pytest.raises(MeasureError):
        bench.spacing_error({0: 45.0}, {1: 45.0})
    with pytest.raises(MeasureError):
        bench.spacing_error({}, {})


def clock(t, delay, duty):
    """Square clock at 600 MHz with 20 ps linear edges, rising at delay, high for duty of the period."""
    phase = (t - delay) % PERIOD
    high = duty * PERIOD
    edge = 20e-12
    return VDD * np.clip((phase + edge / 2) / edge, 0, 1) * np.clip((high + edge / 2 - phase) / edge, 0, 1)


def test_true_spacing_reads_both_edges_and_their_mean():
    t = np.arange(0, 40e-9, 2e-12)
    # rising 40 degrees, falling 40 + 0.1 * 360 = 76 degrees
    table = {"time": t, "a": clock(t, 0.0, 0.5), "b": clock(t, 40 / 360 * PERIOD, 0.6)}
    rising, falling, mean = bench.true_spacing(table, "a", "b", VDD / 2, 5e-9)
    assert rising == pytest.approx(40.0, abs=0.1)
    assert falling == pytest.approx(76.0, abs=0.1)
    assert mean == pytest.approx(58.0, abs=0.1)

    swapped = {"time": t, "a": clock(t, 0.0, 0.6), "b": clock(t, 40 / 360 * PERIOD, 0.5)}
    rising, falling, mean = bench.true_spacing(swapped, "a", "b", VDD / 2, 5e-9)
    assert falling == pytest.approx(4.0, abs=0.1)
    assert mean == pytest.approx(22.0, abs=0.1)


def test_true_spacing_fails_on_a_still_output():
    t = np.arange(0, 40e-9, 2e-12)
    table = {"time": t, "a": clock(t, 0.0, 0.5), "b": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        bench.true_spacing(table, "a", "b", VDD / 2, 5e-9)
