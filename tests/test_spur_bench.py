import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("spur_bench", BENCHES / "spur.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

def test_cycle_windows_open_before_each_reference_edge():
    assert bench.cycle_start(2) == pytest.approx(bench.FIRST + 2 * bench.PERIOD - bench.PERIOD / 4)
    assert bench.cycle_start(3) - bench.cycle_start(2) == pytest.approx(bench.PERIOD)


TUNED = {"calibration": {"band": 4, "trim": 3}, "vlock": 0.9, "gain": 300e6, "vring_lock": 1.25, "hz_per_amp": 100e9,
         "transconductance": 3e-3, "current": 5e-3}


@pytest.fixture
def pumped(monkeypatch):
    """The bench on the loop deck's tuning above, with pump runs whose charge is zero 30 ps early and whose ripple is known."""
    runs = []
    monkeypatch.setattr(bench.loop_deck, "tuning", lambda vdd, counts: TUNED)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")

    def pump(params, delays, cycles, nodes):
        runs.append((params, list(delays), nodes))
        t = np.linspace(0, bench.FIRST + (bench.WARM_CYCLES + cycles) * bench.PERIOD, 20001)
        if nodes == "i(vsense)":
            # 1 fC a cycle for every 10 ps of delay past -30 ps
            return [{"time": t, "i(vsense)": np.full(t.size, (delay + 30e-12) / 10e-12 * 1e-15 / bench.PERIOD)} for delay in delays]
        tone = np.sin(2 * np.pi * bench.REFERENCE * t)
        return [{"time": t, "v(vctrl)": 0.9 + 20e-6 * tone, "i(vring)": 40e-9 * tone}]

    monkeypatch.setattr(bench, "pump", pump)
    return runs


def test_spur_on_the_loop_decks_tuning(pumped, capsys):
    bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the logic's band and trim, and the loop deck's lock point and vring, go into the pump runs
    assert pumped[0][0] == {"trim": 3, "vlock": "0.9", "band": 4, "vring_lock": "1.25"}
    assert pumped[0][1] == list(bench.DELAYS)
    assert pumped[1][1] == [pytest.approx(-30e-12, rel=1e-6, abs=0)]
    assert float(printed["trim"]) == 3 and float(printed["band"]) == 4
    assert float(printed["offset_ps"]) == pytest.approx(30, abs=0.01)
    assert float(printed["gain_mhz_per_v"]) == pytest.approx(300)
    assert float(printed["ripple_uv"]) == pytest.approx(20, rel=1e-3)
    # 300 MHz/V on 20 uV at 50 MHz is a deviation of 6 kHz, a sideband of 20 log(6k / 100M) = -84.4 dBc
    assert float(printed["ref_spur_dbc"]) == pytest.approx(20 * np.log10(300e6 * 20e-6 / 2 / 50e6), abs=0.01)
    assert float(printed["ref_spur_mirror_dbc"]) == pytest.approx(20 * np.log10(100e9 * 40e-9 / 2 / 50e6), abs=0.01)


def test_spur_fails_without_a_calibration(pumped, monkeypatch):
    def fail(vdd, counts):
        raise bench.startup.CalibrationError("band 7 counts 50 to 60 over the window, not 128")

    monkeypatch.setattr(bench.loop_deck, "tuning", fail)
    with pytest.raises(bench.startup.CalibrationError):
        bench.main()
    assert pumped == []
