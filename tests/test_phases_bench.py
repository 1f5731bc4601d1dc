import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro import measure
from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("phases_bench", Path(__file__).resolve().parents[1] / "benches" / "phases.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
PERIOD = 1 / 600e6


def outputs(t, rise_deg, duty=50.0):
    """Eight clocks with linear 30 ps edges, rising at the given phases."""
    waves = {}
    for index, rise in enumerate(rise_deg):
        # time from the rise, from a quarter period before it
        since = (((t / PERIOD - rise / 360 + 0.25) % 1) - 0.25) * PERIOD
        high = duty / 100 * PERIOD
        ramp = 30e-12
        level = np.clip(np.minimum(since, high - since) / ramp + 0.5, 0, 1)
        waves[f"v(clk_ph{index})"] = VDD * level
    return waves


def data(rise_deg, stop=bench.SETTLE + 30e-9):
    t = np.arange(bench.SETTLE, stop, 5e-12)
    table = {"time": t} | outputs(t, rise_deg)
    table["v(ph0)"] = table["v(clk_ph0)"] - VDD / 2
    table["v(ph4)"] = table["v(clk_ph4)"] - VDD / 2
    return table


def test_whole_cycles_keeps_exactly_the_cycles():
    window = bench.whole_cycles(data(45 * np.arange(8)), VDD)
    rises = measure.crossings(window["time"], window["v(clk_ph0)"], VDD / 2, "rise")
    assert rises.size == bench.CYCLES + 1
    assert rises[-1] - rises[0] == pytest.approx(bench.CYCLES * PERIOD, rel=1e-6)


def test_spacing_read_from_the_window_finds_a_late_phase():
    rise = 45.0 * np.arange(8)
    rise[3] += 2.0
    window = bench.whole_cycles(data(rise), VDD)
    phases = [window[name] for name in bench.OUTPUTS]
    rising, falling = measure.spacing_errors(window["time"], phases, VDD / 2, window["time"][0])
    assert rising == pytest.approx(2.0, abs=0.05)
    assert falling == pytest.approx(2.0, abs=0.05)


def test_whole_cycles_of_a_short_or_stopped_run_raise():
    with pytest.raises(MeasureError):
        bench.whole_cycles(data(45 * np.arange(8), stop=bench.SETTLE + 10e-9), VDD)
    stopped = data(45 * np.arange(8))
    stopped["v(clk_ph0)"] = np.full_like(stopped["time"], VDD)
    with pytest.raises(MeasureError):
        bench.whole_cycles(stopped, VDD)


def test_run_covers_the_cycles_at_the_step():
    lines = bench.control()
    tran = next(line for line in lines if line.startswith("tran"))
    step, stop, start, limit = tran.split()[1:]
    assert step == limit == bench.STEP
    assert float(start) == pytest.approx(bench.SETTLE)
    assert float(stop) - float(start) > (bench.CYCLES + 1) * PERIOD * 1.03
    assert all(name in lines[-1] for name in bench.OUTPUTS)
