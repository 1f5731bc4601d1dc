import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError
from asaro.waves import WaveError

spec = importlib.util.spec_from_file_location("power_up_bench", Path(__file__).resolve().parents[1] / "benches" / "power_up.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
CONSTANTS = {"BIAS_CYCLES": 64, "START_CYCLES": 32, "RELEASE_SETTLE_CYCLES": 4, "RELEASE_CYCLES": 16, "RELEASE_MIN_EDGES": 2}
STATES = [(1, 1.23e-6), (2, 2.51e-6), (10, 3.15e-6), (3, 3.55e-6)]


def step(t, rise, fall=None):
    level = (t >= rise).astype(float)
    if fall is not None:
        level[t >= fall] = 0.0
    return VDD * level


def table(start=(2.49e-6, 3.15e-6), ring_en=2.51e-6, ring_from=3.16e-6, ring_hz=500e6, early=None):
    t = np.arange(0, 3.6e-6, 0.05e-9)
    clock = np.where(t >= ring_from, VDD * (np.sin(2 * np.pi * ring_hz * (t - ring_from)) > 0), 0.0)
    if early is not None:
        clock[(t >= early) & (t < early + 10e-9)] = VDD * (np.sin(2 * np.pi * ring_hz * t[(t >= early) & (t < early + 10e-9)]) > 0)
    return {"time": t, "v(start)": step(t, *start), "v(ring_en)": step(t, ring_en), "v(en)": step(t, 1.23e-6),
            "v(clk_ph0)": clock, "v(fb_clk)": np.zeros_like(t), "vsup#branch": np.where(t < 1.2e-6, -3e-6, -5e-3)}


def test_schedule_from_the_counts():
    # edges at 1.01 us and every 20 ns: the first after reset at 1.2 us is 1.21 us, and the trial
    # begins 117 cycles later
    times = bench.schedule(CONSTANTS)
    assert times["first_edge"] == pytest.approx(1.21e-6)
    assert times["start"] == pytest.approx(1.21e-6 + 64 * 20e-9)
    assert times["trial"] == pytest.approx(1.21e-6 + 117 * 20e-9)
    assert times["end"] == pytest.approx(times["trial"] + 40e-9)
    with pytest.raises(bench.SequenceError):
        bench.schedule(CONSTANTS, reset=0.5e-6)


def test_logic_report():
    log = "noise\nlogic state 1 at 1230.0 ns\nlogic state 2 at 2510.0 ns\nlogic release count 7 at 3550.0 ns\n"
    states, releases = bench.logic_report(log)
    assert states == [(1, pytest.approx(1.23e-6)), (2, pytest.approx(2.51e-6))]
    assert releases == [7]
    with pytest.raises(bench.SequenceError):
        bench.logic_report("nothing here\n")


def test_sequence_in_order():
    figures = bench.sequence(table(), VDD, STATES, [7], CONSTANTS)
    assert figures["ring_en_lead_ns"] == pytest.approx(20, abs=0.1)
    assert figures["start_with_ring_cycles"] == pytest.approx(32, abs=0.01)
    assert figures["ring_edges_before_enable"] == 0
    assert figures["ring_edges_in_start"] == 0
    # the first rise of a sine from 3.16 us is at once
    assert figures["ring_first_edge_ns"] == pytest.approx(650, abs=0.1)
    assert figures["f_release_mhz"] == pytest.approx(500, rel=1e-3)
    assert figures["start_ok"] == 1


def test_sequence_out_of_order():
    # ring_en before start, start too short, edges before ring_en, a low count and no trial each fail
    assert bench.sequence(table(ring_en=2.47e-6), VDD, STATES, [7], CONSTANTS)["start_ok"] == 0
    assert bench.sequence(table(start=(2.49e-6, 3.10e-6)), VDD, STATES, [7], CONSTANTS)["start_ok"] == 0
    early = bench.sequence(table(early=1.5e-6), VDD, STATES, [7], CONSTANTS)
    assert early["ring_edges_before_enable"] == 5 and early["start_ok"] == 0
    assert early["ring_first_edge_ns"] == pytest.approx(-1010, abs=1)
    assert bench.sequence(table(), VDD, STATES, [1], CONSTANTS)["start_ok"] == 0
    assert bench.sequence(table(), VDD, STATES[:3], [7], CONSTANTS)["start_ok"] == 0


def test_sequence_fails_on_missing_input():
    with pytest.raises(bench.SequenceError):
        bench.sequence(table(), VDD, STATES, [], CONSTANTS)
    flat = table()
    flat["v(start)"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError):
        bench.sequence(flat, VDD, STATES, [7], CONSTANTS)
    dead = table()
    dead["v(clk_ph0)"] = np.zeros_like(dead["time"])
    with pytest.raises(MeasureError):
        bench.sequence(dead, VDD, STATES, [7], CONSTANTS)


def test_off_current():
    assert bench.off_current(table(), 1.1e-6, 1.19e-6) == pytest.approx(3.0, rel=1e-3)
    with pytest.raises((MeasureError, WaveError)):
        bench.off_current(table(), 5e-6, 6e-6)
