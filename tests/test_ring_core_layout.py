import importlib.util
import re
import struct
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ring_core_layout", ROOT / "layout" / "ring_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)

MODELS = {("n", "svt"): "nfet_01v8", ("n", "lvt"): "nfet_01v8_lvt", ("p", "svt"): "pfet_01v8",
          ("p", "lvt"): "pfet_01v8_lvt", ("p", "hvt"): "pfet_01v8_hvt"}


@pytest.fixture(scope="module")
def core():
    return layout.build(8)


def boxes(cell, name):
    number, datatype = layout.LAYERS[name]
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def schematic_devices():
    text = (ROOT / "spice" / "ring_core.spice").read_text()
    devices = {}
    for match in re.finditer(r"(?m)^x(\w+)\s.*?sky130_fd_pr__(\w+)\s+([^;\n]*)", text):
        values = dict(re.findall(r"(\w+)=([\d.]+)", match.group(3)))
        devices[match.group(1)] = (match.group(2), {key: float(value) for key, value in values.items()})
    return devices


def test_contact_rows_keep_their_spacing_on_the_grid():
    cuts = layout.contact_centres(0.0, 2.225, 0.17, 0.17, 0.06)
    assert len(cuts) == 6
    assert all(abs(b - a - 0.34) < 1e-9 for a, b in zip(cuts, cuts[1:]))
    assert all(abs(round(c / 0.005) * 0.005 - c) < 1e-9 for c in cuts)
    assert cuts[0] - 0.085 >= 0.06 and cuts[-1] + 0.085 <= 2.225 - 0.06
    assert len(layout.contact_centres(0.0, 0.42, 0.17, 0.17, 0.06)) == 1


def test_device_table_has_the_schematic_sizes():
    schematic = schematic_devices()
    for name, (polarity, flavour, fingers, finger, length) in layout.DEVICES.items():
        model, values = schematic[name]
        assert model == MODELS[polarity, flavour], name
        assert fingers * finger == pytest.approx(values["w"], abs=1e-6), name
        assert length == pytest.approx(values["l"]), name
        assert abs(round(finger / 0.005) * 0.005 - finger) < 1e-9, name
    for name, (width, length) in layout.CAPACITORS.items():
        model, values = schematic[name]
        assert model == "cap_mim_m3_1"
        assert (values["w"], values["l"]) == (width, length), name


def test_every_finger_of_the_table_is_drawn(core):
    cell, _ = core
    diffusions = boxes(cell, "diff")
    gates = 0
    for (x0, y0), (x1, y1) in boxes(cell, "poly"):
        if any(x0 >= a[0] and x1 <= b[0] and y0 < a[1] and y1 > b[1] for a, b in diffusions):
            gates += 1
    half = sum(layout.DEVICES[name][2] for name in layout.TERMINALS if not name.startswith("start"))
    assert gates == 8 * half + layout.DEVICES["startn"][2] + layout.DEVICES["startp"][2]


def test_ports_follow_the_schematic(core):
    cell, ports = core
    text = (ROOT / "spice" / "ring_core.spice").read_text()
    header = re.search(r"(?m)^\.subckt\s+ring_core\s+(.*)$", text).group(1).split()
    assert ports == header
    labels = Counter(label.text for label in cell.labels)
    assert labels == Counter(header)


def test_every_label_sits_on_met4(core):
    cell, _ = core
    metal = boxes(cell, "met4")
    for label in cell.labels:
        x, y = label.origin
        assert (label.layer, label.texttype) == layout.LAYERS["met4pin"]
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for (x0, y0), (x1, y1) in metal), label.text


def test_ring_ports_sit_at_the_left_and_right_ends(core):
    cell, _ = core
    (left, _), (right, _) = cell.bounding_box()
    ends = {label.text: label.origin[0] for label in cell.labels if label.text.startswith("ph")}
    assert {name for name, x in ends.items() if x < left + 1.0} == {"ph0", "ph3", "ph4", "ph7"}
    assert len({round(x, 3) for name, x in ends.items() if name in ("ph1", "ph2", "ph5", "ph6")}) == 1


def test_boost_and_start_capacitors_have_the_schematic_sizes(core):
    cell, _ = core
    sides = Counter((round(x1 - x0, 3), round(y1 - y0, 3)) for (x0, y0), (x1, y1) in boxes(cell, "capm"))
    assert sides == Counter({layout.CAPACITORS["cbn"]: 8, layout.CAPACITORS["cbp"]: 8, layout.CAPACITORS["cstart"]: 1})


def test_one_deep_nwell_under_the_channel(core):
    cell, _ = core
    wells = boxes(cell, "dnwell")
    assert len(wells) == 1
    (x0, y0), (x1, y1) = wells[0]
    assert y0 == pytest.approx(-y1)


def test_spines_of_the_two_rows_that_meet_are_refused_in_either_order():
    frame = (0.0, 0.0, 1, 1)
    clear = [(frame, "ph0", 1.0, -3.0, 1.34, 3.0), (frame, "ph4", 2.0, -3.0, 2.34, 3.0)]
    layout.check_spines(clear)
    meeting = [(frame, "ph0", 1.0, -3.0, 1.34, 3.0), (frame, "ph4", 1.5, 1.0, 1.84, 5.0)]
    for spines in (meeting, meeting[::-1]):
        with pytest.raises(ValueError, match="meet"):
            layout.check_spines(spines)


def test_part_of_the_core_builds_with_its_own_ports():
    cell, ports = layout.build(2)
    assert {"ph0", "ph3", "ph4", "ph7", "vss", "vring"} <= set(ports)
    assert len(boxes(cell, "capm")) == 4


def test_written_gds_reads_back(tmp_path, core):
    cell, _ = core
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell.copy("ring_core"))
    path = tmp_path / "ring_core.gds"
    library.write_gds(path)
    assert [c.name for c in gdstk.read_gds(path).top_level()] == ["ring_core"]


def test_written_gds_has_a_fixed_date(tmp_path):
    script = ROOT / "layout" / "ring_core.py"
    path = tmp_path / "ring_core.gds"
    subprocess.run([sys.executable, str(script), str(path)], check=True, capture_output=True)
    data = path.read_bytes()
    # HEADER, then BGNLIB with its modification and access dates
    assert data[6:10] == b"\x00\x1c\x01\x02"
    dates = struct.unpack(">12h", data[10:34])
    # the year counts from 1900
    assert dates == (100, 1, 1, 0, 0, 0) * 2
