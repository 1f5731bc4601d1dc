import importlib.util
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("monitor_selftest_bench", ROOT / "benches" / "monitor_selftest.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
WINDOW = {"MON_ZERO_MIN": 2, "MON_ZERO_MAX": 44, "MON_FULL_MIN": 206, "MON_FULL_MAX": 250}
PACKAGE = """
  localparam int MON_ZERO_MIN = 2;
  localparam int MON_ZERO_MAX = 44;
  localparam int MON_FULL_MIN = 206;
  localparam int MON_FULL_MAX = 250;
"""


def test_window_is_read_from_the_package():
    assert bench.acceptance(PACKAGE) == WINDOW


def test_the_window_in_the_tree_reads_and_is_ordered():
    window = bench.acceptance(bench.PACKAGE.read_text())
    assert window["MON_ZERO_MAX"] < window["MON_FULL_MIN"]


def test_a_missing_window_limit_fails():
    with pytest.raises(bench.BenchError):
        bench.acceptance(PACKAGE.replace("MON_FULL_MAX", "MON_FULL_TOP"))


def test_a_window_out_of_order_fails():
    with pytest.raises(bench.BenchError):
        bench.acceptance(PACKAGE.replace("MON_ZERO_MAX = 44", "MON_ZERO_MAX = 220"))
    with pytest.raises(bench.BenchError):
        bench.acceptance(PACKAGE.replace("MON_FULL_MAX = 250", "MON_FULL_MAX = 256"))


def test_margin_is_the_nearest_edge_of_either_window():
    assert bench.margin(22, 228, WINDOW) == 20
    # the zero reading nearer its top edge, then the full reading nearer its bottom edge
    assert bench.margin(40, 228, WINDOW) == 4
    assert bench.margin(22, 209, WINDOW) == 3
    assert bench.margin(3, 228, WINDOW) == 1
    assert bench.margin(22, 249, WINDOW) == 1


def test_margin_is_negative_outside_and_takes_the_worst_of_two_misses():
    assert bench.margin(0, 228, WINDOW) == -2
    assert bench.margin(47, 228, WINDOW) == -3
    assert bench.margin(47, 255, WINDOW) == -5
    assert bench.margin(0, 203, WINDOW) == -3
    assert bench.margin(22, 203, WINDOW) == -3


def test_stops_read_each_decision_one_search_step_apart():
    times = bench.stop_times()
    assert len(times) == 9
    assert times[0] == pytest.approx(10e-9)
    assert all(later - earlier == pytest.approx(60e-9) for earlier, later in zip(times, times[1:]))


def test_breakpoints_cover_the_first_nanoseconds_of_every_clock_high():
    line = next(line for line in bench.fine_source() if line.startswith("Vfine"))
    times = [float(word) for word in re.findall(r"[-+0-9.e]+", line.split("pwl(")[1])[::2]]
    assert times == sorted(times)
    for step in range(8):
        rise = 10e-9 + step * 60e-9 + 20e-9
        inside = [t for t in times if rise - 1e-15 <= t <= rise + bench.FINE_WINDOW + 1e-15]
        assert len(inside) == round(bench.FINE_WINDOW / bench.FINE_STEP) + 1
    # nothing while the clock is low, after the window of the first evaluation
    assert not [t for t in times if 10e-9 + 20e-9 + bench.FINE_WINDOW + 1e-12 < t < 10e-9 + 80e-9 - 1e-12]


def levels(lines, last, value):
    """Old and new level of each code bit that the alter lines would set, worked out here in Python."""
    found = []
    names = {"last": last, "trial": value}
    for line in lines:
        match = re.fullmatch(r"let (new|old) = \(floor\((\w+)/(\d+)\) - 2\*floor\(\w+/(\d+)\)\)\*([\d.]+)", line)
        if match:
            number = names[match[2]]
            weight, double = int(match[3]), int(match[4])
            found.append((match[1], (math.floor(number / weight) - 2 * math.floor(number / double)) * float(match[5])))
    return found


@pytest.mark.parametrize("last, value", [(255, 128), (128, 192), (0b10100101, 0b01011010)])
def test_code_lines_move_each_bit_from_its_last_level_to_the_trial(last, value):
    lines = bench.set_code("trial", 70e-9, VDD)
    found = levels(lines, last, value)
    assert [level for kind, level in found if kind == "new"] == [VDD * ((value >> bit) & 1) for bit in range(8)]
    assert [level for kind, level in found if kind == "old"] == [VDD * ((last >> bit) & 1) for bit in range(8)]
    alters = [line for line in lines if line.startswith("alter")]
    assert len(alters) == 8
    assert all("7e-08 1e-10 1e-10" in line for line in alters)
    assert lines[-1] == "let last = trial"


def test_search_tries_half_steps_below_each_kept_code():
    control = bench.search_control("zero", VDD)
    trials = [line for line in control if line.startswith("let trial")]
    assert trials == ["let trial = 128"] + [f"let trial = code + {2 ** (7 - step)}" for step in range(1, 8)]
    assert sum(line == "resume" for line in control) == 8
    assert control[-1] == 'echo "zero_code = $&code"'
