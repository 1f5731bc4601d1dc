"""layout/merge_fingers.py: fingers of one transistor become one device with nf."""

import importlib.util

import pytest

from asaro import spice

path = spice.ROOT / "layout" / "merge_fingers.py"
specification = importlib.util.spec_from_file_location("merge_fingers", path)
merge_fingers = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merge_fingers)

MAGIC = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=0.42 l=0.15
X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a vss 1e-15
Cw1 vss a 2e-15
Cw2 a b 5e-16
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("XM")}


def test_two_fingers_become_one_device_with_swapped_drain_and_source_summed():
    text, found, caps = merge_fingers.merge(MAGIC)
    lines = list(devices(text).values())
    assert len(lines) == 2
    merged = next(line for line in lines if "nf=2" in line)
    # canonical order is (a, vss): X0 as written, X1 with drain and source swapped
    assert merged.split()[1:5] == ["a", "g", "vss", "vss"]
    values = merge_fingers.parameters(merged.split()[6:])
    assert float(values["w"]) == pytest.approx(0.84)
    assert float(values["ad"]) == pytest.approx(0.1 + 0.4)
    assert float(values["as"]) == pytest.approx(0.3 + 0.2)
    assert float(values["pd"]) == pytest.approx(1 + 4)
    assert float(values["ps"]) == pytest.approx(3 + 2)
    assert "nf=1" in next(line for line in lines if line.split()[1] == "b")


def test_capacitance_is_kept_and_parallel_capacitors_summed():
    text, found, caps = merge_fingers.merge(MAGIC)
    assert caps == {("a", "vss"): pytest.approx(3e-15), ("a", "b"): pytest.approx(5e-16)}
    assert "sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert ".subckt cell a b g vss" in text and ".ends cell" in text


@pytest.mark.parametrize("bad", [
    MAGIC.replace("X2 b g vss vss", "X2 b g vss vss vss"),
    MAGIC.replace("w=1 l=0.15", "w=1 l=0.15 nf=2"),
    MAGIC.replace("Cw2 a b 5e-16", "Cw2 a b 5f"),
    MAGIC.replace(".ends cell\n", ""),
    MAGIC.replace("Cw2 a b 5e-16", "V1 a b 1"),
    "",
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(bad)


def test_command_line_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit, match="merge_fingers"):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])
