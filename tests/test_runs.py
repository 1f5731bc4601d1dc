import pytest

from asaro import runs

CELLS = "* The cells of bench ring\n* ring_core, extracted by the project\n* ring_core\n.subckt ring_core a\n.ends\n* bias\n.subckt bias a\n.ends\n"


def test_held_netlists(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert runs.held_netlists(path) == {"ring_core": "extracted", "bias": "schematic"}
    assert runs.describe(runs.held_netlists(path)) == "extracted ring_core, the rest schematic"
    assert runs.describe({"bias": "schematic"}) == "schematic"
    assert runs.describe({"ring_core": "extracted"}) == "extracted ring_core"


@pytest.mark.parametrize("text, message", [
    ("* some other file\n* bias\n", "does not begin as signoff's cells file"),
    ("* The cells of bench ring\n.subckt bias a\n.ends\n", "names no cell"),
])
def test_garbled_cells_fail(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(runs.RunError, match=message):
        runs.held_netlists(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(runs.RunError, match="is missing"):
        runs.held_netlists(tmp_path / "cells.spice")
    with pytest.raises(runs.RunError, match="no cells.spice"):
        runs.bench_netlists(tmp_path, "ring")
    with pytest.raises(runs.RunError, match="is missing"):
        runs.cpu_seconds(tmp_path / "command.log")


def test_cpu_seconds_takes_the_last(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cpu_s = 12.5\nf = 3\ncpu_s = 40.0\n")
    assert runs.cpu_seconds(log) == 40.0
    log.write_text("cpu_s = -1\n")
    with pytest.raises(runs.RunError, match="cpu_s is -1"):
        runs.cpu_seconds(log)
