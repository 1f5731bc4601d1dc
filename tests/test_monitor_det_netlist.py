"""Both XOR inputs of every spacing reading take the same gate positions through their selectors."""

import re
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "monitor_det.spice"


class PathError(ValueError):
    pass


def instances(text, subckt="monitor_det"):
    """Instance lines of one subcircuit as (nodes, cell), continuation lines joined."""
    body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends {subckt}\b", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise PathError(f"no subcircuit {subckt}")
    joined = re.sub(r"\n\+", " ", body.group(0))
    found = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and not any("=" in word for word in words):
            found.append((words[1:-1], words[-1]))
    return found


def decoded(cells):
    """Phase index that each decoder output selects, from which of sel0 to sel2 enter inverted."""
    index = {}
    for nodes, cell in cells:
        if cell == "monitor_nor3" and len(nodes) == 6 and all(re.fullmatch(r"sel[0-2](_b)?", n) for n in nodes[:3]):
            index[nodes[3]] = sum(1 << int(n[3]) for n in nodes[:3] if n.endswith("_b"))
    return index


def selector_paths(text):
    """For each selector (group_a, group_b) and reading k: the phase taken and its input positions in the NAND4 and NOR3."""
    cells = instances(text)
    index = decoded(cells)
    position = {}
    for nodes, cell in cells:
        if cell in ("monitor_nand4", "monitor_nor3"):
            for place, node in enumerate(nodes[:-3]):
                position.setdefault(node, []).append((cell, place, nodes[-3]))
    paths = {"group_a": {}, "group_b": {}}
    for nodes, cell in cells:
        if cell != "monitor_nand3" or nodes[2] not in paths:
            continue
        phase = re.fullmatch(r"clk_ph([0-7])", nodes[0])
        if not phase or nodes[1] not in index:
            raise PathError(f"selector gate with inputs {nodes[:3]}")
        trail, node = [], nodes[3]
        for cell_type in ("monitor_nand4", "monitor_nor3"):
            hits = [hit for hit in position.get(node, []) if hit[0] == cell_type]
            if len(hits) != 1:
                raise PathError(f"{node} enters {len(hits)} gates of type {cell_type}")
            trail.append(hits[0][1])
            node = hits[0][2]
        reading = index[nodes[1]]
        if reading in paths[nodes[2]]:
            raise PathError(f"reading {reading} has two gates in {nodes[2]}")
        paths[nodes[2]][reading] = (int(phase.group(1)), tuple(trail))
    for group, readings in paths.items():
        if sorted(readings) != list(range(8)):
            raise PathError(f"{group} serves readings {sorted(readings)}")
    return paths


def test_each_spacing_reading_takes_phase_k_and_k_plus_1_by_the_same_positions():
    paths = selector_paths(NETLIST.read_text())
    assert sorted(paths["group_a"]) == sorted(paths["group_b"]) == list(range(8))
    for reading in range(8):
        first_phase, first_trail = paths["group_a"][reading]
        second_phase, second_trail = paths["group_b"][reading]
        assert first_phase == reading
        assert second_phase == (reading + 1) % 8
        assert first_trail == second_trail, f"reading {reading}: {first_trail} against {second_trail}"


def test_the_grouping_by_phase_is_caught():
    # the second selector as it was first drawn: NAND4 inputs by phase index, not by reading
    text = NETLIST.read_text()
    for reading in range(8):
        phase = (reading + 1) % 8
        text = re.sub(rf"^Xsb{reading} clk_ph{phase} d{reading} group_b nb{reading}\b",
                      f"Xsb{reading} clk_ph{phase} d{reading} group_b nb_phase{phase}", text, flags=re.MULTILINE)
    for phase in range(8):
        text = re.sub(rf"\bnb{phase}\b(?= .*monitor_nand4)", f"nb_phase{phase}", text)
    paths = selector_paths(text)
    assert paths["group_b"][0] == (1, (1, 0))
    assert paths["group_a"][0] == (0, (0, 0))
    assert paths["group_b"][7] == (0, (0, 0))
    assert paths["group_a"][7] == (7, (3, 1))


def test_a_selector_gate_feeding_no_nand4_fails():
    text = NETLIST.read_text().replace("Xsb_lo nb0 ", "Xsb_lo nb_open ")
    with pytest.raises(PathError, match="nb0"):
        selector_paths(text)


def test_a_missing_decoder_fails():
    text = NETLIST.read_text().replace("Xd5 sel0_b sel1 sel2_b d5", "Xd5 sel0 sel1 sel2 d5")
    with pytest.raises(PathError, match="reading 0 has two gates"):
        selector_paths(text)


def test_a_missing_subcircuit_fails():
    with pytest.raises(PathError):
        selector_paths("* nokit\n")
