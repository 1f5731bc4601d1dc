import importlib.util
from pathlib import Path

import pytest

from model.tuning import TuningCurve

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tuning_cases", ROOT / "tools" / "tuning_cases.py")
tuning_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning_cases)

CORE = "* ring_core, extracted by Magic\n.subckt ring_core vdd vss\nxm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n.ends ring_core\n"
MIRROR = "* vco_mirror\n.subckt vco_mirror vdd\nr1 vdd 0 1k\n.ends vco_mirror\n"
BIAS = "* bias\n.subckt bias vdd\nr1 vdd 0 2k\n.ends\n"


def run_folder(tmp_path, corner="tt", figures=None, extracted=True):
    """A ring bench run folder as signoff sim leaves it, with its netlists stripped of comments."""
    folder = tmp_path / "asaro_phase.sim.ring"
    run = folder / "spec" / "ring" / corner
    run.mkdir(parents=True)
    if figures is None:
        figures = {f"f_b{band}_{level}_mhz": 400 + 20 * band + (240 if level == "hi" else 0)
                   for band in range(8) for level in ("lo", "hi")}
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()) + "band_overlap_pct = 16.2\n")
    (run / "cells.spice").write_text("* The cells of bench ring\n" + ("* ring_core, extracted by the project\n" if extracted else "* ring_core\n"))
    netlists = folder / "netlists"
    netlists.mkdir()
    (netlists / "ring_core.spice").write_text(".subckt ring_core vdd vss\nxm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    (netlists / "vco_mirror.schematic.spice").write_text(".subckt vco_mirror vdd\nr1 vdd 0 1k\n.ends\n")
    (netlists / "bias.schematic.spice").write_text(".subckt bias vdd\nr1 vdd 0 2k\n.ends\n")
    return folder


def project(tmp_path, core=CORE):
    root = tmp_path / "project"
    for (path, _), text in zip(tuning_cases.NETLISTS.values(), (core, MIRROR, BIAS)):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    return root


def test_curves_from_a_run_folder(tmp_path):
    path = tuning_cases.write(run_folder(tmp_path, "ss"), tmp_path)
    assert path.name == "tuning_ss.csv"
    text = path.read_text()
    assert "ring --corner ss" in text and "extracted ring core" in text
    curve = TuningCurve.load("ss", tmp_path)
    # band 5: 500 MHz at 0.5 V and 740 MHz at 1.3 V, 300 MHz/V
    assert curve.frequency(5, 0.5) == pytest.approx(500e6)
    assert curve.frequency(5, 1.3) == pytest.approx(740e6)
    assert curve.gain(5, 0.9) == pytest.approx(300e6)
    assert curve.frequency(7, 0.9) > curve.frequency(6, 0.9)


def test_run_hashes_match_the_commented_project_netlists(tmp_path):
    path = tuning_cases.write(run_folder(tmp_path), tmp_path)
    assert tuning_cases.committed_hashes(path) == tuning_cases.project_hashes(project(tmp_path))


def test_a_changed_device_changes_the_hash(tmp_path):
    path = tuning_cases.write(run_folder(tmp_path), tmp_path)
    root = project(tmp_path, CORE.replace("w=1", "w=2"))
    hashes = tuning_cases.project_hashes(root)
    assert hashes["ring_core"] != tuning_cases.committed_hashes(path)["ring_core"]
    assert hashes["bias"] == tuning_cases.committed_hashes(path)["bias"]


def test_missing_extracted_core_fails(tmp_path):
    root = project(tmp_path)
    (root / tuning_cases.NETLISTS["ring_core"][0]).unlink()
    with pytest.raises(tuning_cases.CaseError):
        tuning_cases.project_hashes(root)


@pytest.mark.parametrize("change", ["missing", "garbled", "zero"])
def test_missing_or_garbled_figure_fails(tmp_path, change):
    figures = {f"f_b{band}_{level}_mhz": 500 for band in range(8) for level in ("lo", "hi")}
    if change == "missing":
        del figures["f_b7_hi_mhz"]
    elif change == "garbled":
        figures["f_b3_lo_mhz"] = "fast"
    else:
        figures["f_b0_lo_mhz"] = 0
    with pytest.raises(tuning_cases.CaseError):
        tuning_cases.write(run_folder(tmp_path, figures=figures), tmp_path)


def test_schematic_core_run_is_refused(tmp_path):
    with pytest.raises(tuning_cases.CaseError):
        tuning_cases.write(run_folder(tmp_path, extracted=False), tmp_path)


def test_folder_without_a_ring_run_fails(tmp_path):
    with pytest.raises(tuning_cases.CaseError):
        tuning_cases.write(tmp_path, tmp_path)


def test_file_without_hashes_fails(tmp_path):
    path = tmp_path / "tuning_tt.csv"
    path.write_text("band,vctrl_v,f_mhz\n0,0.5,400\n0,1.3,640\n")
    with pytest.raises(tuning_cases.CaseError):
        tuning_cases.committed_hashes(path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_curves_come_from_the_present_netlists(corner):
    # needs make build, which writes the extracted ring core
    path = ROOT / "tests" / "cases" / f"tuning_{corner}.csv"
    assert tuning_cases.committed_hashes(path) == tuning_cases.project_hashes(), (
        f"{path.name} was made from other ring core, mirror or bias netlists: rerun the ring bench and {tuning_cases.SCRIPT}")
