"""The swap of a drawn block's wire estimate in the benches' decks."""

import pytest

from asaro import spice

SCHEMATIC = """* cells
.subckt ring_core vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
xa0 vdd vss ph0 ph1 ring_inverter
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt lpf vctrl vss
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
"""
EXTRACTED = """* cells
.subckt lpf vctrl vss
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
.subckt ring_core vdd vss vring start ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
XM0 ph0 ph3 vcp_a0 vcp_a0 sky130_fd_pr__pfet_01v8_lvt w=8.9 l=0.35 nf=5
Cw0 ph0 ph1 5.2e-16
.ends
"""
INCLUDES = ["benches/sampler_load.sp", "spice/wires/lpf_wires.spice", "spice/wires/ring_core_wires.spice"]


def test_drawn_cells_finds_only_the_cell_with_plain_capacitors():
    assert spice.drawn_cells(SCHEMATIC) == set()
    assert spice.drawn_cells(EXTRACTED) == {"ring_core"}


def test_schematic_keeps_every_wire_estimate():
    assert spice.wiring(INCLUDES, SCHEMATIC) == INCLUDES


def test_drawn_ring_core_takes_its_drawn_wiring_and_nothing_else_moves():
    swapped = spice.wiring(INCLUDES, EXTRACTED)
    assert swapped == ["benches/sampler_load.sp", "spice/wires/lpf_wires.spice", "spice/wires/ring_core_drawn.spice"]
    assert list(reversed(spice.wiring(list(reversed(INCLUDES)), EXTRACTED))) == swapped


def test_drawn_block_without_its_drawn_file_fails():
    text = EXTRACTED.replace("ring_core", "nokit_block")
    with pytest.raises(spice.SimulationError, match="nokit_block_drawn.spice"):
        spice.wiring(["spice/wires/nokit_block_wires.spice"], text)


def test_deck_fails_on_a_missing_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SimulationError, match="missing.spice"):
        spice.deck("x", "benches/ring.sp", includes=INCLUDES)


def test_drawn_wiring_defines_the_same_subcircuit_as_the_estimate():
    estimate = (spice.ROOT / "spice/wires/ring_core_wires.spice").read_text()
    drawn = (spice.ROOT / "spice/wires/ring_core_drawn.spice").read_text()
    head = [line for line in estimate.splitlines() if line.startswith(".subckt")]
    assert head and head == [line for line in drawn.splitlines() if line.startswith(".subckt")]
