import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from asaro import spice
from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("drift_bench", Path(__file__).resolve().parents[1] / "benches" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)


def source_points(text, node):
    line = next(line for line in text.splitlines() if line.startswith(f"v{node} "))
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level_at(points, t):
    times, values = zip(*points)
    return float(np.interp(t, times, values))


def test_stimulus_holds_each_slot():
    slots = [(5, "mid"), (2, "low"), (7, "high")]
    text = drift.stimulus(slots, 1.8)
    for (start, stop), (band, tap) in zip(drift.windows(3), slots):
        middle = (start + stop) / 2
        bits = [level_at(source_points(text, f"b{bit}_src"), middle) for bit in range(3)]
        assert bits == [1.8 * ((band >> bit) & 1) for bit in range(3)]
        assert level_at(source_points(text, "vctl_src"), middle) == pytest.approx(drift.TAPS[tap] * 1.8)


def test_taps_follow_the_supply():
    text = drift.stimulus([(0, "low"), (0, "high")], 1.71)
    (start, stop), (later, end) = drift.windows(2)
    assert level_at(source_points(text, "vctl_src"), start) == pytest.approx(0.475)
    assert level_at(source_points(text, "vctl_src"), later) == pytest.approx(1.235)


def test_windows_follow_release_and_slots():
    spans = drift.windows(2)
    assert spans[0] == pytest.approx((drift.RELEASE + drift.SETTLE, drift.RELEASE + drift.SETTLE + drift.SLOT - drift.SLOT_SETTLE))
    assert spans[1][0] - spans[0][0] == pytest.approx(drift.SLOT)


def test_stimulus_rejects_unknown_tap():
    with pytest.raises(ValueError):
        drift.stimulus([(3, "top")], 1.8)
    with pytest.raises(ValueError):
        drift.stimulus([(8, "mid")], 1.8)


def test_temperature_set_after_the_header():
    text = "* deck\n.include \"header.spice\"\n.include \"cells.spice\"\n.control\ntran 1n 2n\n.endc\n.end\n"
    changed = drift.at_temperature(text, -40)
    assert changed.index(".temp -40") > changed.index("header.spice")
    assert changed.index(".temp -40") < changed.index(".control")


def test_temperature_override_without_control_fails():
    with pytest.raises(ValueError):
        drift.at_temperature("* deck\n.end\n", 125)


def test_temperature_read_from_the_log():
    drift.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        drift.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        drift.check_temperature("no analysis line\n", -40)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_band_nearest_target(order):
    mid = {0: 520e6, 1: 560e6, 2: 597e6, 3: 610e6, 4: 650e6}
    mid = dict(list(mid.items())[::order])
    assert drift.pick_band(mid) == 2


def test_pick_band_above_target():
    assert drift.pick_band({3: 580e6, 4: 605e6}) == 4
    assert drift.pick_band({4: 605e6, 3: 580e6}) == 4


def test_pick_band_of_nothing_fails():
    with pytest.raises(MeasureError):
        drift.pick_band({})


def test_window_margin_inside_and_outside():
    # 600 MHz in 540 to 660 MHz: 10% either side; in 500 to 630 MHz the near end is 5% away
    assert drift.window_margin_pct(540e6, 660e6) == pytest.approx(10.0)
    assert drift.window_margin_pct(500e6, 630e6) == pytest.approx(5.0)
    assert drift.window_margin_pct(612e6, 700e6) == pytest.approx(-2.0)
    assert drift.window_margin_pct(450e6, 588e6) == pytest.approx(-2.0)


def test_window_that_falls_fails():
    with pytest.raises(MeasureError):
        drift.window_margin_pct(660e6, 540e6)


def ring(t, pieces):
    """Complementary sine waves whose frequency steps at the given times."""
    cycles = np.zeros_like(t)
    for (start, hertz), (stop, _) in zip(pieces, pieces[1:] + [(t[-1] + 1, 0)]):
        inside = (t >= start) & (t < stop)
        cycles[inside] = cycles[t < start][-1] + hertz * (t[inside] - start) if start > t[0] else hertz * (t[inside] - start)
    wave = np.sin(2 * np.pi * cycles)
    return {"time": t, "v(ph0)": 0.5 + 0.4 * wave, "v(ph4)": 0.5 - 0.4 * wave, "v(vring)": np.ones_like(t)}


def test_slot_frequencies_known_answer():
    spans = drift.windows(2)
    t = np.arange(0, spans[-1][1] + 1e-12, 2e-12)
    pieces = [(0.0, 500e6), (spans[1][0] - drift.SLOT_SETTLE, 700e6)]
    found = drift.slot_frequencies(ring(t, pieces), spans, "test")
    assert found[0] == pytest.approx(500e6, rel=2e-3)
    assert found[1] == pytest.approx(700e6, rel=2e-3)


def test_slot_of_a_stopped_ring_fails():
    spans = drift.windows(1)
    t = np.arange(0, spans[-1][1] + 1e-12, 2e-12)
    data = {"time": t, "v(ph0)": np.full_like(t, 0.9), "v(ph4)": np.full_like(t, 0.1), "v(vring)": np.ones_like(t)}
    with pytest.raises(MeasureError):
        drift.slot_frequencies(data, spans, "test")
