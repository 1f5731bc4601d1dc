import importlib.util
import shutil
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASE = HERE / "cases" / "datasheet"
spec = importlib.util.spec_from_file_location("fill_datasheet", HERE.parent / "tools" / "fill_datasheet.py")
fill_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fill_datasheet)


@pytest.fixture
def project(tmp_path):
    """A made-up project and build folder laid out as the script expects."""
    root, build = tmp_path / "project", tmp_path / "build"
    (root / "signoff").mkdir(parents=True)
    (root / "doc" / "plots").mkdir(parents=True)
    spec_folder = build / "signoff" / "case" / "spec"
    spec_folder.mkdir(parents=True)
    shutil.copy(CASE / "case.toml", root / "signoff" / "case.toml")
    shutil.copy(CASE / "pending", root / "signoff" / "pending")
    shutil.copy(CASE / "datasheet.md", root / "doc" / "datasheet.md")
    for name in ("ring_tuning.png", "lock_transient.png", "phase_noise.png"):
        (root / "doc" / "plots" / name).write_bytes(b"")
    shutil.copy(CASE / "table.md", spec_folder / "table.md")
    shutil.copy(CASE / "values.csv", spec_folder / "values.csv")
    shutil.copy(CASE / "report.json", spec_folder.parent / "report.json")
    shutil.copy(CASE / "README.md", root / "README.md")
    # each run's deck record and log, as signoff leaves them
    for bench, seconds in (("ring", 60.0), ("model", 30.0)):
        for corner in ("tt", "ss", "ff"):
            run_folder = spec_folder / bench / corner
            run_folder.mkdir(parents=True)
            shutil.copy(CASE / f"{bench}_cells.spice", run_folder / "cells.spice")
            (run_folder / "command.log").write_text(f"f_low_mhz = 400\ncpu_s = {seconds * (2 if corner == 'ss' else 1)}\n")
    return root, build


def run(project, label="the test run"):
    root, build = project
    fill_datasheet.fill(build, root=root, config="signoff/case.toml", label=label)
    return (root / "doc" / "datasheet.md").read_text()


def row_cells(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}` |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split(" | ")]


def test_known_table(project):
    text = run(project)
    # row, figure, limit, tt, ss, ff, from, status
    assert row_cells(text, "freq_low")[2:] == ["at most 450 MHz", "400", "**460**", "420.2",
                                               "`ring` bench, extracted ring_core, the rest schematic (signoff's label: schematic)",
                                               "missed on the schematic"]
    margin = row_cells(text, "margin")
    assert margin[1].endswith("(worst of 3 mismatch samples a corner)")
    assert margin[3:6] == ["**−2**", "—", "—"]
    assert margin[-1] == "missed on the schematic, pending"
    bandwidth = row_cells(text, "bandwidth")
    assert bandwidth[3:6] == ["1", "2.35", "0.9"]
    assert bandwidth[6] == "`model` bench, model, from blocks on the schematic (signoff's label: schematic)"
    power = text.splitlines()[[line.startswith("| `power` |") for line in text.splitlines()].index(True)]
    assert "whole IP | in lock" not in power and r"whole IP \| in lock" in power
    assert power.endswith("| — | — | `power` bench, no figure | not measured, pending |")


def test_sections_replaced_and_hand_text_kept(project):
    text = run(project)
    for words in ("Hand-written text before.", "Hand-written text between.", "Hand-written text after."):
        assert text.count(words) == 1
    assert "stale" not in text
    assert "from the test run (signoff 0.0, verdict OPEN, report written " in text
    assert "No block has a layout in this tree's configuration yet" in text
    assert "| row `margin` | missed at tt by 2 mV in sample 2 |" in text
    assert "| part `layout` | the core is not drawn yet |" in text
    assert "![Ring tuning](plots/ring_tuning.png)" in text
    assert "layout is not drawn yet" in text and "ring_core_layout" not in text

    # a second fill gives the same text
    assert run(project) == text


def test_layout_plot_when_present(project):
    root, _ = project
    (root / "doc" / "plots" / "ring_core_layout.png").write_bytes(b"")
    text = run(project)
    assert "![Ring core layout](plots/ring_core_layout.png)" in text
    assert "not drawn yet, so" not in text


def test_drawn_block_is_named(project):
    root, build = project
    with open(root / "signoff" / "case.toml", "a") as stream:
        stream.write('\n[[cell]]\nname = "ring_core"\nlayout = "layout/ring_core.gds"\n')
    text = run(project)
    assert "gives a layout for `ring_core`, which is simulated as extracted" in text

    # the words follow the decks, not the configuration
    for corner in ("tt", "ss", "ff"):
        cells = build / "signoff" / "case" / "spec" / "ring" / corner / "cells.spice"
        cells.write_text(cells.read_text().replace("* ring_core, extracted by the project\n", ""))
    assert row_cells(run(project), "freq_low")[6] == "`ring` bench, schematic (signoff's label: schematic)"


def test_deck_held_both_ways_fails(project):
    _, build = project
    cells = build / "signoff" / "case" / "spec" / "ring" / "ss" / "cells.spice"
    cells.write_text(cells.read_text().replace("* ring_core, extracted by the project\n", ""))
    with pytest.raises(fill_datasheet.DatasheetError, match="held as extracted in one run of ring and schematic"):
        run(project)


def test_readme_gets_the_same_results_and_the_cpu(project):
    root, build = project
    datasheet = run(project)
    readme = (root / "README.md").read_text()
    block = lambda text: text.split("<!-- begin generated: results -->")[1].split("<!-- end generated: results -->")[0]
    assert block(readme) == block(datasheet)
    assert "Hand-written text." in readme and "stale" not in readme
    lines = [line for line in readme.splitlines() if line.startswith("| case |")]
    # ring printed 60, 120 and 60 s at tt, ss and ff; model half that
    assert "| case | `model` | 3 | 0.5 | 1.0 | 0.5 | 2.0 |" in lines
    assert "| case | `ring` | 3 | 1.0 | 2.0 | 1.0 | 4.0 |" in lines
    assert "6.0 CPU-minutes in all" in readme
    assert "holds no `ci_time.txt`" in readme

    # mismatch samples and supply points sum into their corner, and a fault's reruns stand apart
    case = build / "signoff" / "case"
    for folder, seconds in (("spec/phases/tt_sample_1", 6), ("spec/phases/tt_sample_2", 12),
                            ("spec/ends/ss_temp_-40_vdd_1.71", 30), ("faults/slip/run/spec/ring/tt", 60)):
        (case / folder).mkdir(parents=True)
        (case / folder / "command.log").write_text(f"cpu_s = {seconds}\n")
    readme = (root / "README.md").read_text() if run(project) else ""
    assert "| case | `phases` | 2 | 0.3 | — | — | 0.3 |" in readme
    assert "| case | `ends` | 1 | — | 0.5 | — | 0.5 |" in readme
    assert "| case | `ring` (fault slip) | 1 | 1.0 | — | — | 1.0 |" in readme

    (build / "ci_time.txt").write_text("wall_s = 1710\nchildren = 140m12.500s 1m30.000s\n")
    readme = (root / "README.md").read_text() if run(project) else ""
    assert "took 28.5 minutes of wall time and 141.7 CPU-minutes (user 140.2, system 1.5)" in readme


@pytest.mark.parametrize("text, message", [
    ("f_low_mhz = 400\n", "prints no cpu_s"),
    ("cpu_s = fast\n", "is not a number"),
])
def test_garbled_cpu_fails(project, text, message):
    _, build = project
    (build / "signoff" / "case" / "spec" / "model" / "tt" / "command.log").write_text(text)
    with pytest.raises(fill_datasheet.DatasheetError, match=message):
        run(project)


def test_garbled_ci_time_fails(project):
    _, build = project
    (build / "ci_time.txt").write_text("wall_s = 1710\nchildren = soon\n")
    with pytest.raises(fill_datasheet.DatasheetError, match="lacks wall_s or a children line"):
        run(project)


def test_changed_input_is_named(project):
    root, build = project
    report = build / "signoff" / "case" / "report.json"
    report.write_text(report.read_text().replace('"inputs": {}', '"inputs": {"spice/ring.spice": "00"}'))
    assert "differ from this tree's in `spice/ring.spice`" in run(project)


@pytest.mark.parametrize("values, low, high, expected", [
    ([1.0, 2.0], None, 3.0, 2.0),
    ([2.0, 1.0], None, 3.0, 2.0),
    ([1.0, 2.0], 0.0, None, 1.0),
    ([2.0, 1.0], 0.0, None, 1.0),
    ([0.9, 2.35], 0.8, 2.4, 2.35),
    ([2.35, 0.9], 0.8, 2.4, 2.35),
    ([0.85, 2.3], 0.8, 2.4, 0.85),
    ([2.3, 0.85], 0.8, 2.4, 0.85),
    ([-3.0, 5.0], 0.0, None, -3.0),
    ([5.0, -3.0], 0.0, None, -3.0),
])
def test_worst_in_both_orders(values, low, high, expected):
    assert fill_datasheet.worst(values, low, high) == expected


def test_limits_and_numbers():
    assert fill_datasheet.parse_limit("at least 0.8, at most 2.4") == (0.8, 2.4)
    assert fill_datasheet.parse_limit("at most -141") == (None, -141.0)
    assert fill_datasheet.number(-70.1957) == "−70.2"
    assert fill_datasheet.number(131.0) == "131"
    with pytest.raises(fill_datasheet.DatasheetError, match="unparsed limit"):
        fill_datasheet.parse_limit("about 5")


@pytest.mark.parametrize("name", ["table.md", "values.csv", "report.json"])
def test_missing_run_file_fails(project, name):
    _, build = project
    folder = build / "signoff" / "case"
    (folder / name if name == "report.json" else folder / "spec" / name).unlink()
    with pytest.raises(fill_datasheet.DatasheetError, match=f"{name} is missing"):
        run(project)


def test_missing_pending_or_plot_fails(project):
    root, _ = project
    (root / "doc" / "plots" / "phase_noise.png").unlink()
    with pytest.raises(fill_datasheet.DatasheetError, match="phase_noise.png is missing"):
        run(project)
    (root / "signoff" / "pending").unlink()
    with pytest.raises(fill_datasheet.DatasheetError, match="pending is missing"):
        run(project)


def test_main_reports_a_failure(project, capsys):
    _, build = project
    assert fill_datasheet.main([str(build / "nowhere")]) == 1
    assert "is missing" in capsys.readouterr().err


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("file, old, new, message", [
    ("table.md", "| 460 | MHz | ss |", "| 460 | MHz ss |", "cells where the table has"),
    ("table.md", "| Row | Limit |", "| Name | Limit |", "the header is not"),
    ("table.md", "at most 450", "below 450", "unparsed limit"),
    ("table.md", "| 460 | MHz |", "| 470 | MHz |", "the worst of values.csv is 460"),
    ("table.md", "| lowest frequency |", "| highest frequency |", "row 1 reads 'highest frequency'"),
    ("values.csv", "freq_low,ss,460.0", "freq_low,ss,4x60", "'4x60' is not a number"),
    ("values.csv", "freq_low,ff,420.25,MHz,schematic", "freq_low,ff,420.25,MHz", "unparsed line"),
    ("values.csv", "unit,netlist", "unit", "the columns are"),
    ("values.csv", "margin,tt sample 3", "margin,tt trial 3", "unparsed place"),
    ("values.csv", "freq_low,tt,400.0,MHz", "freq_lo,tt,400.0,MHz", "which the configuration does not have"),
    ("values.csv", "freq_low,tt,400.0,MHz", "freq_low,tt,400.0,kHz", "in 'kHz'"),
    ("pending", "layout  the core is not drawn yet", "layout", "unparsed line"),
    ("report.json", '"verdict": "OPEN", ', "", "has no 'verdict'"),
])
def test_garbled_input_fails(project, file, old, new, message):
    _, build = project
    folder = build / "signoff" / "case"
    path = {"table.md": folder / "spec" / "table.md", "values.csv": folder / "spec" / "values.csv",
            "report.json": folder / "report.json", "pending": project[0] / "signoff" / "pending"}[file]
    edit(path, old, new)
    with pytest.raises(fill_datasheet.DatasheetError, match=message):
        run(project)


def test_extra_table_row_fails(project):
    _, build = project
    table = build / "signoff" / "case" / "spec" / "table.md"
    table.write_text(table.read_text() + "| another row | at most 1 |  | V |  |  |  | not measured |\n")
    with pytest.raises(fill_datasheet.DatasheetError, match="table.md has 5 rows and the configuration 4"):
        run(project)


def test_missing_marker_fails(project):
    root, _ = project
    edit(root / "doc" / "datasheet.md", "<!-- end generated: pending -->\n", "")
    with pytest.raises(fill_datasheet.DatasheetError, match="end generated: pending"):
        run(project)
