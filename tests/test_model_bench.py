import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro import loop_blocks
from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_mirror_pole_of_a_single_pole():
    f = np.geomspace(1e4, 1e9, 200)
    response = 2.8e-3 / (1 + 1j * f / 70e6)
    # the phase at 10 kHz is taken as zero, which reads the pole 0.2% high
    assert loop_blocks.mirror_pole(f, response) == pytest.approx(70e6, rel=3e-3)


def test_mirror_pole_against_the_low_frequency_phase():
    # an inverting V-to-I reads the same pole
    f = np.geomspace(1e4, 1e9, 200)
    assert loop_blocks.mirror_pole(f, -2.8e-3 / (1 + 1j * f / 40e6)) == pytest.approx(40e6, rel=3e-3)


def test_mirror_pole_refuses_a_lead():
    f = np.geomspace(1e4, 1e9, 200)
    with pytest.raises(MeasureError):
        loop_blocks.mirror_pole(f, 2.8e-3 * (1 + 1j * f / 70e6))


def test_kicks_step_through_the_cycle(tmp_path):
    period = 1 / 600e6
    centres, signs = bench.kick_source(period, tmp_path / "kicks.sp")
    assert centres.size == bench.KICKS
    phases = ((centres - centres[0]) / period) % 1
    assert np.sort(phases) == pytest.approx(np.arange(bench.KICKS) / bench.KICKS, abs=1e-9)
    assert set(signs[::2]) == {1.0} and set(signs[1::2]) == {-1.0}
    text = (tmp_path / "kicks.sp").read_text()
    assert text.splitlines()[1].startswith("ikick vss ph0 pwl(")


def test_spectrum_reads_and_squares(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1.0e3 2.0e-12\n 1.0e4 1.0e-12\n")
    f, level = loop_blocks.spectrum(path)
    assert f == pytest.approx([1e3, 1e4])
    assert level == pytest.approx([4e-24, 1e-24])
    path.write_text(" frequency inoise_spectrum\n 1.0e3 2.0e-12\n 1.0e4 1.0e-12\n")
    with pytest.raises(Exception):
        loop_blocks.spectrum(path)


FLAT = """* ring core
.subckt ring_core vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
XM0 ph0 ph3 vcp_a0 vcp_a0 sky130_fd_pr__pfet_01v8_lvt w=8.9 l=0.35
XM1 vcn_b0 ph3 vss vcn_b0 sky130_fd_pr__nfet_01v8 w=9.24 l=0.15
XM3 vss ph2 xb3_xn vss sky130_fd_pr__nfet_01v8 w=19.74 l=0.15
XM7 vcp_a1 gp_a1 vring vcp_a1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends
.subckt bias vdd vss
XM9 vcn_a0 ph0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""

HIERARCHY = """.subckt ring_inverter vdd vss vring in inb out vcp vcn
xmp1 out in vcp vcp sky130_fd_pr__pfet_01v8_lvt w=8.9 l=0.35
xmn2 xn in vss vss sky130_fd_pr__nfet_01v8 w=19.74 l=0.15
xmn3 vcn inb vss vcn sky130_fd_pr__nfet_01v8 w=9.24 l=0.15
.ends
"""


def test_pump_switches_of_the_flat_core():
    # the core pair on a rail, the start tie and the other cell's device are not pump switches
    assert bench.pump_switches(FLAT) == {"xring.xm1", "xring.xm3"}


def test_pump_switches_of_the_schematic_core():
    found = bench.pump_switches(HIERARCHY)
    assert "xring.xa0.xmn2" in found and "xring.xb3.xmn3" in found
    assert not any(path.endswith("xmp1") for path in found)
    assert len(found) == 16


def test_pump_switches_fail_without_a_core():
    with pytest.raises(MeasureError):
        bench.pump_switches(".subckt bias vdd vss\n.ends\n")


def raw(path, densities):
    names = ["frequency"] + list(densities)
    lines = ["Title: * noise", "Plotname: Noise Spectral Density Curves", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t1.0e+09"] + [f"\t{value:.6e}" for value in densities.values()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_device_noise_reads_each_total(tmp_path):
    path = raw(tmp_path / "devices.raw", {"onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8": 3e-14,
                                          "onoise.m.xring.xm1.msky130_fd_pr__nfet_01v8.id": 3e-14,
                                          "onoise.m.xring.xm3.msky130_fd_pr__nfet_01v8": 4e-14, "onoise_spectrum": 5e-14})
    found, total = bench.device_noise(path)
    assert found == pytest.approx({"xring.xm1": 9e-28, "xring.xm3": 16e-28})
    assert total == pytest.approx(25e-28)


def test_device_noise_fails_on_garbled_input(tmp_path):
    with pytest.raises(Exception):
        bench.device_noise(tmp_path / "none.raw")
    path = raw(tmp_path / "devices.raw", {"onoise_spectrum": 5e-14})
    with pytest.raises(Exception):
        bench.device_noise(path)
    path.write_text(path.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(Exception):
        bench.device_noise(path)


def test_pump_switch_share_weights_by_the_sensitivity():
    # the switch carries 1 of 4 units at the first point and 3 of 4 at the second, which counts four times as much
    devices = [({"xring.xm1": 1.0, "xring.xm0": 3.0}, 4.0), ({"xring.xm1": 3.0, "xring.xm0": 1.0}, 4.0)]
    assert bench.pump_switch_share(devices, {"xring.xm1"}, [1.0, 2.0]) == pytest.approx((1 + 4 * 3) / (4 + 4 * 4))
    assert bench.pump_switch_share(devices[::-1], {"xring.xm1"}, [2.0, 1.0]) == pytest.approx((1 + 4 * 3) / (4 + 4 * 4))
    with pytest.raises(MeasureError):
        bench.pump_switch_share([({}, 0.0)], {"xring.xm1"}, [1.0])
