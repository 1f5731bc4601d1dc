import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("make_plots", Path(__file__).resolve().parents[1] / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)


def test_hold_drop_takes_the_last_setting(tmp_path):
    deck = tmp_path / "loop_closed.sp"
    deck.write_text(".param thold=1\n.include \"x\"\n.param thold=2.391e-07\n.param tref=1.9e-08\n")
    assert make_plots.hold_drop(deck) == pytest.approx(239.1e-9)


def test_hold_drop_without_a_setting_fails(tmp_path):
    deck = tmp_path / "loop_closed.sp"
    deck.write_text(".param tref=1.9e-08\n.param thold=\n")
    with pytest.raises(SystemExit):
        make_plots.hold_drop(deck)
