import pytest

from asaro.measure import MeasureError
from model import oscillator

LOG = """search: band 4 counted 60
band = 5
count_low = 105
count_high = 151
trim = 1
vctrl_lock_v = 1.0234
kvco_mhz_per_v = 312.5
mirror_pole_mhz = 61.2
ring_pole_mhz = 410
bandwidth_mhz = 1.4
"""


def write(tmp_path, text=LOG):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_table_round_trip(tmp_path):
    log = write(tmp_path)
    table = tmp_path / "oscillator.toml"
    table.write_text(oscillator.table("0123abc", {"tt": log, "ss": log}))
    entry = oscillator.oscillator("ss", table)
    assert entry["band"] == 5 and entry["count_low"] == 105 and entry["count_high"] == 151
    assert entry["kvco_mhz_per_v"] == pytest.approx(312.5)
    assert entry["ring_pole_mhz"] == pytest.approx(410)
    assert "0123abc" in table.read_text()


def test_table_refuses_a_log_without_a_figure(tmp_path):
    with pytest.raises(SystemExit):
        oscillator.table("0123abc", {"tt": write(tmp_path, LOG.replace("ring_pole_mhz = 410\n", ""))})


def test_reader_refuses_garbled_tables(tmp_path):
    table = tmp_path / "oscillator.toml"
    with pytest.raises(MeasureError):
        oscillator.oscillator("tt", table)
    table.write_text(oscillator.table("0123abc", {"tt": write(tmp_path)}))
    with pytest.raises(MeasureError):
        oscillator.oscillator("ff", table)
    table.write_text(table.read_text().replace("count_low = 105", "count_low = 105.5"))
    with pytest.raises(MeasureError):
        oscillator.oscillator("tt", table)
    table.write_text(oscillator.table("0123abc", {"tt": write(tmp_path)}).replace("kvco_mhz_per_v = 312.5", "kvco_mhz_per_v = -312.5"))
    with pytest.raises(MeasureError):
        oscillator.oscillator("tt", table)
    table.write_text("[tt\nband = ")
    with pytest.raises(MeasureError):
        oscillator.oscillator("tt", table)


def test_the_committed_table_reads():
    for corner in ("tt", "ss", "ff"):
        assert oscillator.oscillator(corner)["band"] in range(8)
