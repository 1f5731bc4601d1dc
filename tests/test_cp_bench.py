import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("cp_bench", Path(__file__).resolve().parents[1] / "benches" / "cp.py")
cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp)


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "cells.spice").write_text("* cells\n")
    return tmp_path


def fake_run(monkeypatch, log, decks):
    def run(name, text, **options):
        decks.append(text)
        return log
    monkeypatch.setattr(cp.spice, "run", run)


def replica_log(skip=None):
    lines = []
    for code in cp.CODES:
        for level in cp.LEVELS:
            key = cp.name("rep", code, level)
            if key != skip:
                lines.append(f"{key} = {0.001 * code - level / 100:.6e}")
    return "\n".join(lines) + "\n"


def test_replica_reads_every_trim_at_every_tap(signoff, monkeypatch):
    decks = []
    fake_run(monkeypatch, replica_log(), decks)
    found = cp.replica(1.8)
    assert found[3, 1.3] == pytest.approx(0.003 - 0.013)
    assert found[0, 0.5] == pytest.approx(-0.005)
    control = decks[0].split(".control")[1]
    assert control.index("alter vctrl dc=0.5") < control.index("v(xcp.vrep) - v(vctrl)")


def test_replica_missing_reading_fails(signoff, monkeypatch):
    fake_run(monkeypatch, replica_log(skip=cp.name("rep", 2, 0.9)), [])
    with pytest.raises(cp.spice.SimulationError):
        cp.replica(1.8)


TAPS_LOG = """held_low = 5.02e-01
tap_low = 5.01e-01
held_mid = 9.01e-01
tap_mid = 9.00e-01
held_high = 1.2991e+00
tap_high = 1.2985e+00
off_supply = 1.5e-09
off_vctrl = 1.0e-08
"""


def test_hold_taps_select_each_tap_then_turn_off(signoff, monkeypatch):
    decks = []
    fake_run(monkeypatch, TAPS_LOG, decks)
    found = cp.hold_taps(1.71)
    assert found["held_high"] == pytest.approx(1.2991)
    control = decks[0].split(".control")[1]
    assert control.index("alter vsel_lo dc=1.71") < control.index("alter vsel_hi dc=1.71") < control.index("alter ven dc=0")
    assert "benches/cp_hold.sp" in decks[0]


@pytest.mark.parametrize("missing", ["held_high", "off_supply"])
def test_hold_taps_missing_reading_fails(signoff, monkeypatch, missing):
    log = "\n".join(line for line in TAPS_LOG.splitlines() if not line.startswith(missing))
    fake_run(monkeypatch, log, [])
    with pytest.raises(cp.spice.SimulationError):
        cp.hold_taps(1.71)


def write_enable(folder, final, tau, end=2e-6):
    t = np.linspace(0, end, 20001)
    v = np.where(t < cp.ENABLE_AT, 0.0, final * (1 - np.exp(-(t - cp.ENABLE_AT) / tau)))
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, v))
    (folder / "cp_enable.txt").write_text("time v(vctrl)\n" + rows + "\n")


def test_enable_settle_known_answer(signoff, monkeypatch):
    decks = []
    fake_run(monkeypatch, "", decks)
    write_enable(signoff, 1.3, 50e-9)
    # 1.3 V * exp(-t / 50 ns) falls to 10 mV at 50 ns * ln(130)
    assert cp.enable_settle(1.8, 1.3) == pytest.approx(50e-9 * np.log(130), rel=2e-3)
    assert "benches/cp_enable.sp" in decks[0]


def test_enable_that_never_settles_fails(signoff, monkeypatch):
    fake_run(monkeypatch, "", [])
    write_enable(signoff, 1.3, 1e-6)
    with pytest.raises(cp.measure.MeasureError):
        cp.enable_settle(1.8, 1.3)


def test_enable_without_waveform_fails(signoff, monkeypatch):
    fake_run(monkeypatch, "", [])
    with pytest.raises(cp.waves.WaveError):
        cp.enable_settle(1.8, 1.3)
