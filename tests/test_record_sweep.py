import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("record_sweep", Path(__file__).resolve().parents[1] / "tools" / "record_sweep.py")
record_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record_sweep)


def test_figure_lines_in_order():
    output = "bias ss_cold: i_vco_ua=30.8, i_mon_ua=6.1\nNot a sign-off.\ndivider tt_hot: count_errors=0\n"
    assert record_sweep.parse(output) == [("bias", "ss_cold", "i_vco_ua=30.8, i_mon_ua=6.1"), ("divider", "tt_hot", "count_errors=0")]


def test_garbled_output_gives_no_rows():
    assert record_sweep.parse("Traceback (most recent call last):\n  error: no such bench\n") == []
