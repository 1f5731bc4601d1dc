import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro import spice
from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("ring_bench", Path(__file__).resolve().parents[1] / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

INVERTER = """.subckt ring_inverter vdd vss vring in inb out vcp vcn
xmp1 out in vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4.9 l=0.35
xmn2 xn in vss vss sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 nf=48
xmn3 vcn inb vss vcn sky130_fd_pr__nfet_01v8 w=7.98
+ l=0.15 nf=19
xmp2 xp in vring vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15
xmp3 vcp inb vring vcp sky130_fd_pr__pfet_01v8_hvt w=17.7 l=0.15
.ends
"""

# thresholds flat in body bias, so the known answers below need no interpolation
TABLE = {name: np.full(len(ring.BIAS_POINTS), value) for name, value in (("mn2", 0.7), ("mn3", 0.7), ("mp2", 0.75), ("mp3", 0.8))}


def test_pump_switches_read_sizes(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(INVERTER)
    found = ring.pump_switches(path)
    assert found["mn2"] == ("sky130_fd_pr__nfet_01v8", 20.16, 0.15, 48)
    assert found["mn3"] == ("sky130_fd_pr__nfet_01v8", 7.98, 0.15, 19)
    assert found["mp3"][0] == "sky130_fd_pr__pfet_01v8_hvt"


def test_pump_switches_missing_switch_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(INVERTER.replace("xmp3", "xmp9"))
    with pytest.raises(spice.SimulationError):
        ring.pump_switches(path)


def test_pump_switches_without_inverter_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        ring.pump_switches(path)


def test_threshold_interpolates_body_bias():
    table = {"mn3": np.array(ring.BIAS_POINTS) * 0.1 + 0.7}
    assert ring.vth(table, "mn3", 0.2) == pytest.approx(0.72)
    assert ring.vth(table, "mn3", -0.15) == pytest.approx(0.685)


def nodes(low=None, high=None, swing=0.6):
    """Eight inverters on complementary sine clocks about 0.5 V, rails at -0.1 and 1.2 V, vring 1.0 V."""
    t = np.linspace(0, 10e-9, 20001)
    data = {"time": t, "v(vring)": np.full_like(t, 1.0)}
    for k in range(8):
        data[f"v(ph{k})"] = 0.5 + swing * np.sin(2 * np.pi * 600e6 * t - k * np.pi / 4)
    for name in ring.INVERTERS:
        data[f"v(xring.vcn_{name})"] = np.full_like(t, (low or {}).get(name, -0.1))
        data[f"v(xring.vcp_{name})"] = np.full_like(t, (high or {}).get(name, 1.2))
    return data


def test_margins_known_answer():
    # NMOS: max(0.7 - a, 0.7 - (b + 0.1)) with a + b = 1 is least at a = 0.55, 0.15 V
    # PMOS: max(0.75 - (1 - a), 0.8 - (1.2 - b)) is least at a = 0.425, 0.175 V
    worst = ring.margins(nodes(), TABLE, 1.8, 0.0)
    assert worst["n"] == pytest.approx(0.15, abs=2e-3)
    assert worst["p"] == pytest.approx(0.175, abs=2e-3)


@pytest.mark.parametrize("inverter", ["a0", "b3"])
def test_margins_take_the_worst_inverter(inverter):
    # a low rail 0.2 V deeper on one inverter only: NMOS margin falls by 0.1 V wherever that inverter sits
    worst = ring.margins(nodes(low={inverter: -0.3}), TABLE, 1.8, 0.0)
    assert worst["n"] == pytest.approx(0.05, abs=2e-3)
    assert worst["p"] == pytest.approx(0.175, abs=2e-3)


def test_margins_negative_when_switches_overlap():
    # a high rail at 1.7 V: max(a - 0.25, 0.8 - (1.7 - b)) is least at a = 0.175, -0.075 V
    worst = ring.margins(nodes(high={"a1": 1.7}), TABLE, 1.8, 0.0)
    assert worst["p"] == pytest.approx(-0.075, abs=2e-3)


def test_margins_of_a_stopped_ring_fail():
    with pytest.raises(MeasureError):
        ring.margins(nodes(swing=0.0), TABLE, 1.8, 0.0)


FLAT_CORE = """* extracted ring core, flat
.subckt ring_core vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
X0 ph0 ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


class Stop(Exception):
    pass


def test_switches_come_from_the_schematic_on_an_extracted_core(tmp_path, monkeypatch):
    flat = tmp_path / "cells.spice"
    flat.write_text(FLAT_CORE)
    for key, value in {"SIGNOFF_NETLIST": flat, "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                       "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": tmp_path}.items():
        monkeypatch.setenv(key, str(value))
    seen = {}

    def read(switches):
        seen.update(switches)
        raise Stop

    monkeypatch.setattr(ring, "thresholds", read)
    with pytest.raises(Stop):
        ring.main()
    assert set(seen) == set(ring.SWITCHES)
    assert seen == ring.pump_switches(ring.SCHEMATIC)
    assert seen["mn2"][0] == "sky130_fd_pr__nfet_01v8" and seen["mp3"][0] == "sky130_fd_pr__pfet_01v8_hvt"
    with pytest.raises(spice.SimulationError):
        ring.pump_switches(flat)
