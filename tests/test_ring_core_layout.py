import importlib.util
import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ring_core_layout", ROOT / "layout" / "ring_core.py")
layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout)


@pytest.fixture(scope="module")
def core():
    return layout.build(8)


def boxes(cell, name):
    number, datatype = layout.LAYERS[name]
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_contact_rows_keep_their_spacing_on_the_grid():
    cuts = layout.contact_centres(0.0, 2.225, 0.17, 0.17, 0.06)
    assert len(cuts) == 6
    assert all(abs(b - a - 0.34) < 1e-9 for a, b in zip(cuts, cuts[1:]))
    assert all(abs(round(c / 0.005) * 0.005 - c) < 1e-9 for c in cuts)
    assert cuts[0] - 0.085 >= 0.06 and cuts[-1] + 0.085 <= 2.225 - 0.06
    assert len(layout.contact_centres(0.0, 0.42, 0.17, 0.17, 0.06)) == 1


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


def test_boost_and_start_capacitors_have_the_schematic_sizes(core):
    cell, _ = core
    sides = Counter(round(x1 - x0, 3) for (x0, y0), (x1, y1) in boxes(cell, "capm") if abs((x1 - x0) - (y1 - y0)) < 1e-6)
    assert sides == Counter({layout.BOOST_N: 8, layout.BOOST_P: 8, 10.0: 1})


def test_one_deep_nwell_under_the_recharge_switches(core):
    cell, _ = core
    assert len(boxes(cell, "dnwell")) == 1


def test_written_gds_reads_back(tmp_path, core):
    cell, _ = core
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell.copy("ring_core"))
    path = tmp_path / "ring_core.gds"
    library.write_gds(path)
    assert [c.name for c in gdstk.read_gds(path).top_level()] == ["ring_core"]
