"""Device ratings read from node voltages (asaro/ratings.py)."""

import numpy as np
import pytest

from asaro import ratings
from asaro.measure import MeasureError

NETLIST = """* cells
.subckt ring_core vdd vss vring start ph0 ph1
XMa ph0 ph1 rail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xin ph1 rail vring vdd half
.ends
.subckt half out rail vring vdd
XMp out rail vring vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; a comment
.ends
.subckt phase_buffer vdd vss inp inn out
Xna a inp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
Xpb b inn vdd vdd sky130_fd_pr__pfet_01v8 w=1
+ l=0.3
Xno out a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends
"""
DECK = """* bench
vdd vdd 0 1.8
xring vdd vss vring start ph0 ph1 ring_core
xbuf0 vdd vss ph0 ph1 clk_ph0 phase_buffer
"""


def test_devices_flattened_with_ngspice_node_names():
    devices = ratings.ring_devices(NETLIST, DECK)
    found = {path: (kind, nodes) for path, kind, *nodes in devices}
    assert found["xring.xma"] == ("n", ["ph0", "ph1", "xring.rail", "vss"])
    assert found["xring.xin.xmp"] == ("p", ["ph1", "xring.rail", "vring", "vdd"])
    # the buffer's input devices only, not its output stage
    assert found["xbuf0.xna"] == ("n", ["xbuf0.a", "ph0", "vss", "vss"])
    assert found["xbuf0.xpb"] == ("p", ["xbuf0.b", "ph1", "vdd", "vdd"])
    assert "xbuf0.xno" not in found
    assert ratings.nodes(devices) == ["v(ph0)", "v(ph1)", "v(vring)", "v(xbuf0.a)", "v(xbuf0.b)", "v(xring.rail)"]


def test_a_deck_without_the_core_fails():
    with pytest.raises(MeasureError):
        ratings.ring_devices(NETLIST, "xbuf0 vdd vss ph0 ph1 clk_ph0 phase_buffer\n")


def test_an_instance_with_the_wrong_net_count_fails():
    with pytest.raises(MeasureError):
        ratings.ring_devices(NETLIST, "xring vdd vss vring ph0 ph1 ring_core\nxbuf0 vdd vss ph0 ph1 clk_ph0 phase_buffer\n")


DEVICES = [
    ("first", "n", "d1", "g1", "s1", "vss"),
    ("second", "n", "d2", "g2", "vss", "vss"),
    ("third", "p", "vring", "g3", "p3", "vring"),
]


def waves(t):
    pulse = (t > 5e-9) & (t < 6e-9)
    return {
        "time": t,
        # first: gate at 1.2 V over a source pumped to -0.5 V, so Vgs 1.7 V and the body 0.5 V forward
        "v(d1)": np.full(t.size, 0.2), "v(g1)": np.full(t.size, 1.2), "v(s1)": np.full(t.size, -0.5),
        # second: drain at 2.0 V for 1 ns from 5 ns, so Vds 2.0 V then, the largest
        "v(d2)": np.where(pulse, 2.0, 1.0), "v(g2)": np.full(t.size, 0.3),
        # third: PMOS source 0.05 V above its well at vring
        "v(vring)": np.full(t.size, 1.0), "v(g3)": np.full(t.size, 0.8), "v(p3)": np.full(t.size, 1.05),
    }


@pytest.mark.parametrize("order", [DEVICES, DEVICES[::-1]])
def test_known_answer_in_either_order(order):
    t = np.linspace(0, 10e-9, 1001)
    worst = ratings.stress(waves(t), order, 1.8, 1e-9)
    volts, device, what, when = worst["terminal"]
    assert (device, what) == ("second", "ds") and volts == pytest.approx(2.0) and 5e-9 < when < 6e-9
    volts, device, what, _ = worst["forward_n"]
    assert (device, what) == ("first", "bs") and volts == pytest.approx(0.5)
    volts, device, what, _ = worst["forward_p"]
    assert (device, what) == ("third", "sb") and volts == pytest.approx(0.05)


def test_the_read_starts_at_start():
    t = np.linspace(0, 10e-9, 1001)
    worst = ratings.stress(waves(t), DEVICES, 1.8, 7e-9)
    assert worst["terminal"][:3] == (pytest.approx(1.7), "first", "gs")


def test_reversed_junctions_read_negative():
    t = np.linspace(0, 10e-9, 101)
    data = waves(t)
    data["v(s1)"] = np.full(t.size, 0.1)
    assert ratings.stress(data, DEVICES, 1.8, 0)["forward_n"][0] == pytest.approx(0.0)


def test_a_missing_vector_fails():
    t = np.linspace(0, 10e-9, 101)
    data = waves(t)
    del data["v(g3)"]
    with pytest.raises(MeasureError):
        ratings.stress(data, DEVICES, 1.8, 0)


def test_a_garbled_vector_fails():
    t = np.linspace(0, 10e-9, 101)
    data = waves(t)
    data["v(g1)"][50] = np.nan
    with pytest.raises(MeasureError):
        ratings.stress(data, DEVICES, 1.8, 0)


def test_no_samples_after_start_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        ratings.stress(waves(t), DEVICES, 1.8, 20e-9)
