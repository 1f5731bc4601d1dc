import re
from pathlib import Path

import numpy as np
import pytest

from asaro import spice

ROOT = Path(__file__).resolve().parents[1]
NOISE_DECKS = ["benches/model_mirror.sp", "benches/model_pump_noise.sp", "benches/model_ring_noise.sp"]
SPARSE = re.compile(r"^\.options?\s+sparse\s*$", re.IGNORECASE | re.MULTILINE)


@pytest.mark.parametrize("deck", NOISE_DECKS)
def test_noise_decks_leave_klu(deck):
    assert SPARSE.search((ROOT / deck).read_text())


def test_the_override_wins_over_the_header(tmp_path):
    # signoff's header sets '.option seed=1 klu' for every run; a 10 kOhm resistor read through the
    # same sense element and override as the noise decks must give sqrt(4kTR) on the default solver
    override = SPARSE.search((ROOT / NOISE_DECKS[1]).read_text()).group(0)
    (tmp_path / "header.spice").write_text(".option seed=1 klu\n.temp 27\n")
    (tmp_path / "bench.sp").write_text("\n".join([
        "vhold node 0 dc 0 ac 1", "r1 node 0 10k", "hsense sense 0 vhold 1", override, ""]))
    control = ["noise v(sense) vhold dec 1 1k 1meg", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
               "wrdata resistor.txt onoise_spectrum"]
    text = "\n".join(["* resistor noise", f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "bench.sp"}"',
                      ".control", *control, ".endc", ".end", ""])
    log = spice.run("resistor", text, where=tmp_path, minutes=1)
    assert "Using SPARSE" in log
    assert "Using KLU" not in log
    table = np.loadtxt((tmp_path / "resistor.txt").read_text().splitlines()[1:], ndmin=2)
    kelvin = 300.15
    assert table[:, 1] == pytest.approx(np.sqrt(4 * 1.380649e-23 * kelvin / 10e3), rel=1e-3)
