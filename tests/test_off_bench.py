import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError
from asaro.waves import WaveError

spec = importlib.util.spec_from_file_location("off_bench", Path(__file__).resolve().parents[1] / "benches" / "off.py")
off = importlib.util.module_from_spec(spec)
spec.loader.exec_module(off)

VDD = 1.8


def table(current, stop=off.STOP, reference=True):
    t = np.linspace(0, stop, 4001)
    phase = (t % off.REFERENCE_PERIOD) / off.REFERENCE_PERIOD
    ref = np.where(phase < 0.5, VDD, 0.0) if reference else np.zeros_like(t)
    return {"time": t, "i(vdd)": current(t, phase), "v(ref)": ref,
            "v(xip.xclock.vring)": np.full_like(t, 0.01), "v(xip.xclock.vctrl)": np.full_like(t, 0.02)}


def test_a_steady_draw_reads_its_current():
    found = off.figures(table(lambda t, phase: np.full_like(t, -4e-6)))
    assert found["supply_ua"] == pytest.approx(4.0, rel=1e-3)
    assert found["vring_v"] == pytest.approx(0.01)
    assert found["vctrl_v"] == pytest.approx(0.02)


def test_the_draw_is_the_mean_over_whole_cycles():
    # 2 uA steady and a pulse of 20 uA for a tenth of each reference cycle: 4 uA in all
    pulse = lambda t, phase: -(2e-6 + np.where(phase < 0.1, 20e-6, 0.0))
    assert off.figures(table(pulse))["supply_ua"] == pytest.approx(4.0, rel=0.02)


def test_a_supply_that_takes_current_back_reads_negative():
    assert off.figures(table(lambda t, phase: np.full_like(t, 3e-6)))["supply_ua"] == pytest.approx(-3.0, rel=1e-3)


def test_only_the_last_cycles_count():
    # 1 mA while the IP settles, then 1 uA
    settling = lambda t, phase: np.where(t < off.STOP - off.CYCLES * off.REFERENCE_PERIOD - 1e-9, -1e-3, -1e-6)
    assert off.figures(table(settling))["supply_ua"] == pytest.approx(1.0, rel=1e-2)


def test_a_short_run_fails():
    with pytest.raises(MeasureError):
        off.figures(table(lambda t, phase: np.full_like(t, -1e-6), stop=off.STOP / 2))


def test_a_stopped_reference_fails():
    with pytest.raises(MeasureError):
        off.figures(table(lambda t, phase: np.full_like(t, -1e-6), reference=False))


def test_a_missing_column_fails():
    data = table(lambda t, phase: np.full_like(t, -1e-6))
    del data["i(vdd)"]
    with pytest.raises(WaveError):
        off.figures(data)
