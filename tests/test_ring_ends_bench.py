import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("ring_ends_bench", Path(__file__).resolve().parents[1] / "benches" / "ring_ends.py")
ends = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ends)

TABLE = {name: np.full(len(ends.ring_deck.BIAS_POINTS), value) for name, value in (("mn2", 0.7), ("mn3", 0.7), ("mp2", 0.75), ("mp3", 0.8))}


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text("* cells\n")


@pytest.mark.parametrize("vdd, low, high", [(1.71, 0.5, 1.3), (1.89, 0.5, 1.3)])
def test_decks_use_the_hold_taps(signoff, vdd, low, high):
    for end, band, volts in (("low", 0, low), ("high", 7, high)):
        name, text = ends.deck(end, vdd)
        assert f".param band={band}\n" in text
        assert float(text.split(".param vctrl_set=")[1].split()[0]) == pytest.approx(volts)
        assert f"ring_ends_b{band}_{end}.txt" in text


def nodes(hertz, start, low_rail=-0.1):
    t = np.linspace(0, start + 40e-9, 200001)
    data = {"time": t, "v(vring)": np.full_like(t, 1.0)}
    for k in range(8):
        data[f"v(ph{k})"] = 0.5 + 0.6 * np.sin(2 * np.pi * hertz * t - k * np.pi / 4)
    for name in ends.ring_deck.INVERTERS:
        data[f"v(xring.vcn_{name})"] = np.full_like(t, low_rail)
        data[f"v(xring.vcp_{name})"] = np.full_like(t, 1.2)
    return data


@pytest.mark.parametrize("end, hertz", [("low", 420e6), ("high", 840e6)])
def test_end_known_answer(end, hertz):
    # margins as in the ring bench's known answer: NMOS 0.15 V, PMOS 0.175 V, so the least is 150 mV
    mhz, margin = ends.measure_end(nodes(hertz, ends.RELEASE + ends.SETTLE), TABLE, 1.8, end)
    assert mhz == pytest.approx(hertz / 1e6, rel=1e-3)
    assert margin == pytest.approx(150, abs=2)


def test_end_takes_the_deeper_rail():
    # a low rail at -0.3 V moves the NMOS margin to 0.05 V
    _, margin = ends.measure_end(nodes(600e6, ends.RELEASE + ends.SETTLE, low_rail=-0.3), TABLE, 1.8, "low")
    assert margin == pytest.approx(50, abs=2)


def test_stopped_end_fails():
    data = nodes(600e6, ends.RELEASE + ends.SETTLE)
    for k in range(8):
        data[f"v(ph{k})"] = np.full_like(data["time"], 0.9 if k < 4 else 0.1)
    with pytest.raises(MeasureError):
        ends.measure_end(data, TABLE, 1.8, "high")


def test_low_end_holds_three_cycles_at_160_mhz(signoff):
    # three whole cycles need up to four periods after the read starts
    _, text = ends.deck("low", 1.71)
    stop = float(text.split("tran 20p ")[-1].split()[0])
    assert stop - (ends.RELEASE + ends.SETTLE) >= 0.999 * 4 / 160e6


def test_switches_come_from_the_schematic_on_an_extracted_core(tmp_path, monkeypatch):
    flat = tmp_path / "cells.spice"
    flat.write_text(".subckt ring_core vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7\n.ends\n")
    for key, value in {"SIGNOFF_NETLIST": flat, "SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71",
                       "SIGNOFF_TEMP": "125", "SIGNOFF_DIR": tmp_path}.items():
        monkeypatch.setenv(key, str(value))
    seen = {}

    class Stop(Exception):
        pass

    def read(switches):
        seen.update(switches)
        raise Stop

    monkeypatch.setattr(ends.ring_deck, "thresholds", read)
    with pytest.raises(Stop):
        ends.main()
    assert seen == ends.ring_deck.pump_switches(ends.ring_deck.SCHEMATIC)
