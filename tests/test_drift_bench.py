import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from asaro import spice, taps
from asaro.measure import MeasureError
from model import package

spec = importlib.util.spec_from_file_location("drift_bench", Path(__file__).resolve().parents[1] / "benches" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

COUNTS = package.read()


def levels(text):
    found = {}
    for line in text.splitlines():
        name, node, ground, value = line.split()
        assert name == f"v{node}" and ground == "vss"
        found[node] = float(value)
    return found


def test_stimulus_sets_band_bits_and_tap():
    found = levels(drift.stimulus(5, "high", 1.8))
    assert [found[f"b{bit}_src"] for bit in range(3)] == [1.8, 0.0, 1.8]
    assert found["vctl_src"] == pytest.approx(1.3)


def test_taps_stay_fixed_at_either_supply():
    for vdd in (1.71, 1.89):
        assert levels(drift.stimulus(0, "low", vdd))["vctl_src"] == pytest.approx(0.5)
        assert levels(drift.stimulus(0, "high", vdd))["vctl_src"] == pytest.approx(1.3)


def test_stimulus_rejects_unknown_tap_or_band():
    with pytest.raises(ValueError):
        drift.stimulus(3, "top", 1.8)
    with pytest.raises(ValueError):
        drift.stimulus(8, "mid", 1.8)


def test_temperature_set_after_the_header():
    text = "* deck\n.include \"header.spice\"\n.include \"cells.spice\"\n.control\ntran 1n 2n\n.endc\n.end\n"
    changed = drift.spice.at_temperature(text, -40)
    assert changed.index(".temp -40") > changed.index("header.spice")
    assert changed.index(".temp -40") < changed.index(".control")


def test_temperature_override_without_control_fails():
    with pytest.raises(ValueError):
        drift.spice.at_temperature("* deck\n.end\n", 125)


def test_temperature_read_from_the_log():
    drift.spice.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        drift.spice.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(spice.SimulationError):
        drift.spice.check_temperature("no analysis line\n", -40)


def ring(t, pieces):
    """Complementary sine waves whose frequency steps at the given times."""
    phase = np.zeros_like(t)
    for (start, hertz), (stop, _) in zip(pieces, pieces[1:] + [(math.inf, 0)]):
        inside = (t >= start) & (t < stop)
        offset = phase[t < start][-1] if start > t[0] else 0.0
        phase[inside] = offset + hertz * (t[inside] - start)
    wave = np.sin(2 * np.pi * phase)
    return {"time": t, "v(ph0)": 0.5 + 0.4 * wave, "v(ph4)": 0.5 - 0.4 * wave, "v(vring)": np.ones_like(t)}


def test_reading_known_answer_from_its_window():
    t = np.arange(0, drift.RELEASE + drift.SETTLE + drift.READ + 1e-12, 2e-12)
    # twice as fast until the read window, so a read from release would be far off
    data = ring(t, [(0.0, 1100e6), (drift.RELEASE + drift.SETTLE, 550e6)])
    assert drift.reading(data, "test") == pytest.approx(550e6, rel=2e-3)


def test_reading_of_a_stopped_ring_fails():
    t = np.arange(0, drift.RELEASE + drift.SETTLE + drift.READ + 1e-12, 2e-12)
    data = {"time": t, "v(ph0)": np.full_like(t, 0.9), "v(ph4)": np.full_like(t, 0.1), "v(vring)": np.ones_like(t)}
    with pytest.raises(MeasureError):
        drift.reading(data, "test")


def table_probes(mid, vdd=1.8, end="cold"):
    """Probes that read a table of mid-tap frequencies, and the list of runs they made."""
    runs = []

    def run(name, band, tap, temp, supply):
        runs.append((band, tap, temp))
        assert supply == vdd and tap == "mid"
        return mid[band]

    return drift.Probes(end, vdd, run), runs


MID = {0: 450e6, 1: 480e6, 2: 510e6, 3: 540e6, 4: 570e6, 5: 590e6, 6: 605e6, 7: 640e6}


def test_search_known_answer():
    # 4 counts 60 and is kept, 6 counts 64 and is not, 5 counts 62 and is kept; 6 is then nearer the target
    probes, runs = table_probes(MID)
    band, trials = drift.calibrate(probes, COUNTS)
    assert band == 6
    assert trials == [(4, 60), (6, 64), (5, 62), (5, 62), (6, 64)]
    assert runs == [(4, "mid", -40.0), (6, "mid", -40.0), (5, "mid", -40.0)]


def test_search_runs_at_its_end_temperature():
    probes, runs = table_probes(MID, end="hot")
    drift.calibrate(probes, COUNTS)
    assert {temp for _, _, temp in runs} == {125.0}


@pytest.mark.parametrize("mid, kept", [
    # the lower band nearer: 598 MHz counts 63, 620 MHz counts 66
    ({**MID, 5: 598e6, 6: 620e6}, 5),
    # the upper band nearer: 580 MHz counts 61, 603 MHz counts 64
    ({**MID, 5: 580e6, 6: 603e6}, 6),
])
def test_search_keeps_the_nearer_of_band_and_neighbour(mid, kept):
    probes, _ = table_probes(mid)
    assert drift.calibrate(probes, COUNTS)[0] == kept


def test_search_keeps_the_lower_band_on_a_tie():
    # 582 MHz counts 62 and 619 MHz counts 66, both 2 off the target
    probes, _ = table_probes({**MID, 5: 582e6, 6: 619e6})
    assert drift.calibrate(probes, COUNTS)[0] == 5


def test_search_that_ends_at_band_zero():
    probes, runs = table_probes({band: 620e6 + 30e6 * band for band in range(8)})
    band, trials = drift.calibrate(probes, COUNTS)
    assert band == 0
    assert [trial for trial, _ in trials] == [4, 2, 1, 0, 1]
    assert len(runs) == 4


def test_search_that_ends_at_band_seven():
    probes, runs = table_probes({band: 450e6 + 20e6 * band for band in range(8)})
    assert drift.calibrate(probes, COUNTS)[0] == 7
    assert len(runs) == 3


def test_search_with_counts_that_fall_fails():
    # band 6 reads below band 5, which a working ring never does
    probes, _ = table_probes({**MID, 5: 595e6, 6: 560e6})
    with pytest.raises(MeasureError):
        drift.calibrate(probes, COUNTS)


def test_probe_that_reads_nothing_fails():
    probes, _ = table_probes({**MID, 4: float("nan")})
    with pytest.raises(MeasureError):
        drift.calibrate(probes, COUNTS)


def test_probe_off_the_taps_fails():
    probes, _ = table_probes(MID)
    with pytest.raises(ValueError):
        probes(4, 0.95)


def test_probe_runs_once_for_each_band_and_tap():
    runs = []

    def run(name, band, tap, temp, supply):
        runs.append(name)
        return 500e6 + 100e6 * taps.NAMES.index(tap)

    probes = drift.Probes("hot", 1.71, run)
    assert probes(3, 0.5) == 500e6
    assert probes(3, 1.3) == 700e6
    assert probes(3, 0.5) == 500e6
    assert runs == ["drift_hot_b3_low", "drift_hot_b3_high"]


def test_window_margin_inside_and_outside():
    # 600 MHz in 540 to 660 MHz: 10% either side; in 500 to 630 MHz the near end is 5% away
    assert drift.window_margin_pct(540e6, 660e6) == pytest.approx(10.0)
    assert drift.window_margin_pct(500e6, 630e6) == pytest.approx(5.0)
    assert drift.window_margin_pct(612e6, 700e6) == pytest.approx(-2.0)
    assert drift.window_margin_pct(450e6, 588e6) == pytest.approx(-2.0)


def test_window_that_falls_fails():
    with pytest.raises(MeasureError):
        drift.window_margin_pct(660e6, 540e6)


# The search run
HOLD = drift.START_HOLD
SETTLE = COUNTS["SETTLE_CYCLES"] / drift.FREF
COUNTED = COUNTS["TRIAL_CYCLES"] / drift.FREF


@pytest.fixture
def corner(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "header.spice").write_text("* header\n")
    settings = {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "ASARO_SLOTS": tmp_path / "slots"}
    for name, value in settings.items():
        monkeypatch.setenv(name, str(value))
    return tmp_path / "run"


class FakeRun:
    """Stands in for the ngspice session: a ring whose frequency follows the band bits.

    The ring runs at twice its band's frequency for the 16 settling cycles after a switch, and at
    late times its share of the band's frequency, so a read from the switch, or past the
    counted window's start, reads off. Each resume writes the samples since the last stop.
    """

    def __init__(self, table, late=1.0, step=10e-12):
        self.table, self.late, self.step = table, late, step
        self.now, self.phase, self.bits, self.stop = HOLD, 0.0, [0, 0, 0], None
        self.switches, self.commands, self.closed = [], [], False

    def __call__(self, name, text, minutes):
        self.name, self.text = name, text
        assert f"stop when time > {HOLD:.6g}" in text
        return self

    def hertz(self, t, switch, band):
        since = t - switch
        return self.table[band] * np.where(since < SETTLE, 2.0, np.where(since < SETTLE + COUNTED_READ, 1.0, self.late))

    def send(self, commands):
        self.commands += commands
        for line in commands:
            words = line.split()
            if words[0] == "alter":
                self.bits[int(words[1][2])] = float(words[-1]) > 0.9
            elif words[:3] == ["stop", "when", "time"]:
                self.stop = float(words[-1])
            elif words[0] == "resume":
                band = sum(int(bit) << index for index, bit in enumerate(self.bits))
                self.switches.append((self.now, band))
                t = np.arange(self.now, self.stop + 2 * self.step, self.step)
                phase = self.phase + np.concatenate([[0.0], np.cumsum(self.hertz(t[:-1], self.now, band) * self.step)])
                self.phase, self.now = phase[-1], t[-1]
                wave = np.sin(2 * np.pi * phase)
                self.rows = np.column_stack([t, 0.9 + 0.8 * wave, 0.9 - 0.8 * wave, np.ones_like(t)])
            elif words[0] == "wrdata":
                path = spice.folder() / words[1]
                np.savetxt(path, self.rows, header="time " + " ".join(words[2:]), comments="")
        return ""

    def close(self):
        self.closed = True
        return "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"

    def abort(self):
        pass


COUNTED_READ = drift.COUNT_READ


def test_trials_known_answer(corner):
    fake = FakeRun(MID, late=0.9)
    trials = drift.Trials("cold", 1.8, COUNTS, session=fake)
    band, counted = drift.calibrate(trials, COUNTS)
    assert band == 6
    assert counted == [(4, 60), (6, 64), (5, 62), (5, 62), (6, 64)]
    assert trials.frequencies == pytest.approx([MID[trial] for trial, _ in counted], rel=1e-3)

    # band 4 as start falls, then one trial every settle and read, in the search's order
    length = SETTLE + drift.COUNT_READ
    assert [band for _, band in fake.switches] == [4, 6, 5, 5, 6]
    assert [start for start, _ in fake.switches] == pytest.approx([HOLD + k * length for k in range(5)], abs=3 * fake.step)
    assert "trel=4e-09" in fake.text and ".temp -40" in fake.text

    # the estimates run before the stop at the release
    assert fake.text.count("alterparam vring_ic=$&vring_run") == drift.ESTIMATES
    assert fake.text.rindex("alterparam vring_ic") < fake.text.index(f"stop when time > {HOLD:.6g}")


def test_trials_whole_window_reads_the_logic_timing(corner):
    # 3% slower after the first 20 ns of the count, so the whole window reads 2.95% under the band
    fake = FakeRun(MID, late=0.97, step=40e-12)
    trials = drift.Trials("hot", 1.8, COUNTS, whole=True, session=fake)
    assert trials(4, taps.volts("mid", 1.8)) == pytest.approx(MID[4] * (0.97 + 0.03 * drift.COUNT_READ / COUNTED), rel=2e-4)
    trials(6, taps.volts("mid", 1.8))
    assert [start for start, _ in fake.switches] == pytest.approx([HOLD, HOLD + SETTLE + COUNTED], abs=3 * fake.step)


def test_trials_refuse_another_tap_or_a_sixth_trial(corner):
    trials = drift.Trials("cold", 1.8, COUNTS, session=FakeRun(MID))
    with pytest.raises(ValueError):
        trials(4, taps.volts("high", 1.8))
    for _ in range(drift.MAX_TRIALS):
        trials(4, taps.volts("mid", 1.8))
    with pytest.raises(ValueError):
        trials(4, taps.volts("mid", 1.8))


def test_trials_of_a_stopped_ring_fail(corner):
    trials = drift.Trials("cold", 1.8, COUNTS, session=FakeRun({**MID, 4: 0.0}))
    with pytest.raises(MeasureError):
        trials(4, taps.volts("mid", 1.8))


def estimate_deck(node):
    """1 V through a 20 ns RC into node, with the bench's estimates ahead of the measured run."""
    lines = ["* estimate", ".param vring_ic=0", f".ic v({node})={{vring_ic}}", "v1 a 0 1", f"r1 a {node} 1k",
             f"c1 {node} 0 20p", ".control", "set wr_singlescale", "set wr_vecnames", *drift.estimate("10p"),
             "tran 10p 1n", f"wrdata estimate.txt v({node})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_estimate_starts_the_run_at_the_running_level(corner):
    # Over 20 to 30 ns the RC is short of 1 V by a share 2 (1/e - 1/e^1.5) = 0.2895 of its start, so the
    # first estimate from 0 V reads 0.7105 and the second, from there, 1 - 0.2895^2 = 0.9162.
    spice.run("estimate", estimate_deck("vring"), minutes=1)
    data = drift.waves.read(spice.folder() / "estimate.txt")
    assert data["v(vring)"][0] == pytest.approx(0.9162, abs=2e-3)


def test_estimate_without_a_ring_node_fails(corner):
    with pytest.raises(spice.SimulationError):
        spice.run("estimate", estimate_deck("vout"), minutes=1)


RC_DECK = """* rc
v1 a 0 0
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(b)
stop when time > 5n
tran 10p 40n
.endc
.end
"""


def test_session_stops_alters_and_resumes(corner):
    session = drift.Session("rc", RC_DECK, minutes=1)
    session.send(["alter v1 dc = 1", "delete all", "stop when time > 10n", "resume", "wrdata rc.txt v(b)"])
    data = drift.waves.read(spice.folder() / "rc.txt")
    assert data["time"][-1] == pytest.approx(10e-9, abs=20e-12)
    # 0 until the alter at 5 ns, then the 1 ns RC charging to 1 V
    assert data["v(b)"][data["time"] < 4.9e-9].max() < 1e-6
    assert data["v(b)"][-1] == pytest.approx(1 - math.exp(-5), abs=0.01)
    assert "Doing analysis" in session.close()
    assert session.cpu is not None


def test_session_fails_on_a_fatal_line(corner):
    session = drift.Session("rc", RC_DECK, minutes=1)
    with pytest.raises(spice.SimulationError):
        session.send(["wrdata rc.txt v(nothing)"])
    assert session.cpu is not None


def test_unknown_pick_fails():
    with pytest.raises(SystemExit):
        drift.main(["--pick", "nokit"])
