import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("make_plots", Path(__file__).resolve().parents[1] / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)


def test_hold_drop_from_the_log(tmp_path):
    log = tmp_path / "loop_closed.log"
    log.write_text("close_edge = 2.761e-07\nhold_drop = 2.561e-07\nstep_stop = 5.3e-07\n")
    assert make_plots.hold_drop(log) == pytest.approx(256.1e-9)


def test_hold_drop_missing_or_repeated_fails(tmp_path):
    log = tmp_path / "loop_closed.log"
    log.write_text("close_edge = 2.761e-07\nhold_drop =\n")
    with pytest.raises(SystemExit):
        make_plots.hold_drop(log)
    log.write_text("hold_drop = 2.561e-07\nhold_drop = 2.6e-07\n")
    with pytest.raises(SystemExit):
        make_plots.hold_drop(log)
