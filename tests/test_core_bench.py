import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("core_bench", Path(__file__).resolve().parents[1] / "benches" / "core.py")
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)

STEP = 10e-12
RELEASE = 5e-9


def ring(stop, period, offsets):
    """Eight sine phases; period and offsets (in periods, against ph0) are functions of time."""
    time = np.arange(0.0, stop, STEP)
    cycles = np.cumsum(STEP / period(time))
    phases = [0.6 + 0.5 * np.sin(2 * np.pi * (cycles - offsets(time, k))) for k in range(8)]
    return time, phases


def steady(k):
    return k / 8


def test_spacing_settles_at_the_known_time():
    # ph1 to ph7 bunched 10 degrees apart until 40 ns, then 45 degrees apart
    time, phases = ring(150e-9, lambda t: np.full_like(t, 2e-9),
                        lambda t, k: np.where(t < 40e-9, k * 10 / 360, steady(k)))
    settle = core.settle_time(time, phases, RELEASE)
    assert settle == pytest.approx(35e-9, abs=2.5e-9)


def test_period_settles_at_the_known_time():
    # right order throughout, the period falls from 2.6 ns to 2.0 ns at 70 ns
    time, phases = ring(160e-9, lambda t: np.where(t < 70e-9, 2.6e-9, 2.0e-9), lambda t, k: np.full_like(t, steady(k)))
    settle = core.settle_time(time, phases, RELEASE)
    assert settle == pytest.approx(65e-9, abs=3e-9)


def test_a_ring_in_order_from_the_start_settles_at_once():
    time, phases = ring(100e-9, lambda t: np.full_like(t, 2e-9), lambda t, k: np.full_like(t, steady(k)))
    assert core.settle_time(time, phases, RELEASE) < 2.5e-9


def test_swapped_phases_never_settle():
    time, phases = ring(100e-9, lambda t: np.full_like(t, 2e-9), lambda t, k: np.full_like(t, steady(k)))
    phases[1], phases[7] = phases[7], phases[1]
    with pytest.raises(MeasureError, match="never settled"):
        core.settle_time(time, phases, RELEASE)


def test_reversed_ring_never_settles():
    time, phases = ring(100e-9, lambda t: np.full_like(t, 2e-9), lambda t, k: np.full_like(t, -steady(k)))
    with pytest.raises(MeasureError):
        core.settle_time(time, phases, RELEASE)


def test_stopped_ring_gives_no_figure():
    time = np.arange(0.0, 100e-9, STEP)
    phases = [np.full_like(time, 0.9) for _ in range(8)]
    with pytest.raises(MeasureError, match="stopped"):
        core.settle_time(time, phases, RELEASE)


def test_missing_phase_or_garbled_input_fails():
    time, phases = ring(100e-9, lambda t: np.full_like(t, 2e-9), lambda t, k: np.full_like(t, steady(k)))
    with pytest.raises(MeasureError, match="7 phases"):
        core.settle_time(time, phases[:7], RELEASE)
    phases[3] = phases[3].copy()
    phases[3][500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        core.settle_time(time, phases, RELEASE)
    with pytest.raises(MeasureError, match="outside"):
        core.settle_time(time, phases[:3] + [phases[4]] * 5, 200e-9)


def test_worse_of_two_in_either_order():
    assert core.worse(12e-9, 31e-9) == 31e-9
    assert core.worse(31e-9, 12e-9) == 31e-9
    with pytest.raises(MeasureError):
        core.worse()


def test_gate_for_current_interpolates_a_falling_curve():
    # a PMOS source gives less current as its gate rises
    vgate = np.linspace(0.0, 1.8, 181)
    current = 6e-3 * (1.8 - vgate) / 1.8
    assert core.gate_for_current(vgate, current, 2e-3) == pytest.approx(1.2, abs=0.01)
    assert core.gate_for_current(vgate, current, 4e-3) == pytest.approx(0.6, abs=0.01)


def test_gate_for_current_out_of_range_or_garbled_fails():
    vgate = np.linspace(0.0, 1.8, 181)
    current = 6e-3 * (1.8 - vgate) / 1.8
    with pytest.raises(MeasureError, match="outside"):
        core.gate_for_current(vgate, current, 8e-3)
    with pytest.raises(MeasureError, match="rise"):
        core.gate_for_current(vgate[::-1], current[::-1], 2e-3)
    with pytest.raises(MeasureError):
        core.gate_for_current(vgate, current[:-1], 2e-3)


def test_source_line_renames_the_drain(tmp_path, monkeypatch):
    line = core.source_line()
    assert line.startswith("xsource drain gate vdd vdd sky130_fd_pr__pfet_01v8")
    (tmp_path / "bench.sp").write_text("* no source\nvdd vdd 0 1.8\n")
    monkeypatch.setattr(core.spice, "ROOT", tmp_path)
    with pytest.raises(core.spice.SimulationError):
        core.source_line("bench.sp")


@pytest.mark.parametrize("low, high", [(2.66e-3, 10.05e-3), (10.05e-3, 2.66e-3)])
def test_ring_current_reads_each_end(low, high):
    log = f"Circuit: core_mirror\ni_low = {low:e}\n\ni_high = {high:e}\n"
    assert core.ring_current(log, "low") == pytest.approx(low)
    assert core.ring_current(log, "high") == pytest.approx(high)


def test_ring_current_missing_garbled_or_reversed_fails():
    with pytest.raises(core.spice.SimulationError):
        core.ring_current("i_low = 2.66e-03\n", "high")
    with pytest.raises(core.spice.SimulationError):
        core.ring_current("i_high = nan\n", "high")
    with pytest.raises(MeasureError):
        core.ring_current("i_high = -1.0e-03\n", "high")


@pytest.mark.parametrize("vdd, low, high", [(1.71, 0.5, 1.3), (1.89, 0.5, 1.3)])
def test_mirror_runs_band_0_at_the_low_tap_and_band_7_at_the_high_tap(tmp_path, monkeypatch, vdd, low, high):
    (tmp_path / "cells.spice").write_text("* cells\n")
    for key, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                       "SIGNOFF_DIR": tmp_path}.items():
        monkeypatch.setenv(key, str(value))
    decks = []

    def run(name, text, **options):
        decks.append(text)
        return "i_low = 2.5e-03\ni_high = 9.5e-03\n"

    monkeypatch.setattr(core.spice, "run", run)
    assert core.mirror_currents(vdd) == pytest.approx([2.5e-3, 9.5e-3])
    (text,) = decks
    for include in ("spice/bias.spice", "spice/vco_mirror.spice", "benches/core_mirror.sp"):
        assert include in text
    control = text.split(".control")[1]
    assert control.index("alterparam band=0") < control.index(f"alterparam vctrl_set={low:g}") < control.index("print i_low")
    assert control.index("alterparam band=7") < control.index(f"alterparam vctrl_set={high:g}") < control.index("print i_high")
    assert control.index("print i_low") < control.index("alterparam band=7")
