import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro import spice, waves
from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("bias_bench", Path(__file__).resolve().parents[1] / "benches" / "bias.py")
bias = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias)

BETA = bias.BETA.lower()


def run(final=50e-6, start=400e-9, beta=10e-6, off=2e-9, on=140e-6, vdd=1.8):
    """A bias that is off until 100 ns, then rises linearly to its final current over `start`."""
    t = np.arange(0, bias.STOP + 0.25e-9, 0.5e-9)
    enable = np.where(t >= bias.ENABLE_AT, vdd, 0.0)
    share = np.clip((t - bias.ENABLE_AT) / start, 0, 1)
    return {
        "time": t,
        "v(en)": enable,
        "i(vsense_vco)": final * share,
        "i(vsense_mon)": final / 5 * share,
        "i(vdd)": -(off + (on - off) * share),
        BETA: beta * share,
    }


def test_figures_of_a_known_start():
    found = bias.figures(run(), 1.8)
    # the ramp enters the 5% band at 95% of its 400 ns
    assert found["start_ns"] == pytest.approx(380, abs=1)
    assert found["i_vco_ua"] == pytest.approx(50)
    assert found["i_mon_ua"] == pytest.approx(10)
    assert found["i_beta_ua"] == pytest.approx(10)
    assert found["supply_ua"] == pytest.approx(140)
    assert found["off_na"] == pytest.approx(2)


def test_figures_follow_the_start_time():
    assert bias.figures(run(start=800e-9), 1.8)["start_ns"] == pytest.approx(760, abs=1)


def test_bias_that_never_started_fails():
    with pytest.raises(MeasureError, match="did not start"):
        bias.figures(run(final=1e-9), 1.8)


def test_missing_column_fails():
    table = run()
    del table[BETA]
    with pytest.raises(waves.WaveError, match="no column"):
        bias.figures(table, 1.8)


def test_ratios_are_hot_over_cold():
    found = {"cold": {"i_vco_ua": 50.0, "i_beta_ua": 8.0}, "hot": {"i_vco_ua": 40.0, "i_beta_ua": 14.0}}
    assert bias.ratios(found) == pytest.approx({"i_vco_ratio": 0.8, "i_beta_ratio": 1.75})
    found["cold"], found["hot"] = found["hot"], found["cold"]
    assert bias.ratios(found) == pytest.approx({"i_vco_ratio": 1.25, "i_beta_ratio": 8 / 14})


def test_temperature_set_after_the_header():
    text = bias.spice.at_temperature("* deck\n.include header\n.control\ntran 1n 1u\n.endc\n", -40)
    assert text.index(".temp -40") > text.index(".include header")
    assert text.index(".temp -40") < text.index(".control")
    with pytest.raises(ValueError):
        bias.spice.at_temperature("* deck\n.end\n", 125)


def test_log_at_another_temperature_fails():
    bias.spice.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", -40)
    with pytest.raises(spice.SimulationError, match="not 125"):
        bias.spice.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError, match="does not say"):
        bias.spice.check_temperature("no analysis here\n", 27)
