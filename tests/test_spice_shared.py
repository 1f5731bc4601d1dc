"""Runs shared by the benches of one signoff run (asaro/spice.py)."""

import threading
import time

import pytest

from asaro import spice


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    """Two benches' folders as signoff lays them out, with the same header and cells but for the cells' first comment."""
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include /kit/models.spice\n.temp 27\n")
    project = tmp_path / "project"
    project.mkdir()
    (project / "load.sp").write_text("* load\nr2 out 0 1k\n")
    monkeypatch.setattr(spice, "ROOT", project)
    folders = {}
    for bench in ("loop", "model"):
        where = tmp_path / "out" / "spec" / bench / "tt"
        where.mkdir(parents=True)
        (where / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt load a b\nr1 a b 1k\n.ends\n")
        folders[bench] = where
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(spice, "LEDGER", [])

    def ask(bench):
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folders[bench] / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_DIR", str(folders[bench]))

    return {"header": header, "project": project, "folders": folders, "ask": ask}


def deck(folder, header, project):
    return "\n".join(["* divider", f'.include "{header}"', f'.include "{folder / "cells.spice"}"', f'.include "{project / "load.sp"}"',
                      "v1 in 0 dc 1", "x1 in out load", ".control", "op", "print v(out)", ".endc", ".end", ""])


@pytest.fixture
def runner(monkeypatch):
    """A stand-in for ngspice that writes a log and an output file, slowly, and counts its runs."""
    runs = []

    def fake(name, text, where, minutes=30, may_fail=()):
        runs.append(where)
        time.sleep(0.2)
        if getattr(fake, "fail", False):
            raise spice.SimulationError(f"{name}: ngspice exited with 1")
        (where / f"{name}.sp").write_text(text)
        (where / f"{name}.log").write_text("vout = 0.5\n")
        (where / f"{name}.txt").write_text("time v(out)\n0 0.5\n")
        return "vout = 0.5\n", 12.5

    monkeypatch.setattr(spice, "run_here", fake)
    return fake, runs


def test_two_benches_at_once_run_the_deck_once(signoff, runner, monkeypatch):
    fake, runs = runner
    folders = signoff["folders"]
    texts = {bench: deck(folders[bench], signoff["header"], signoff["project"]) for bench in folders}
    keys = {}
    for bench in folders:
        signoff["ask"](bench)
        keys[bench] = spice.run_key(texts[bench])
    # the cells differ only in the comment that names the bench
    assert keys["loop"] == keys["model"]

    # each thread reads its own bench's settings
    local = threading.local()
    monkeypatch.setattr(spice, "setting", lambda name: local.settings[name])
    logs = {}

    def ask(bench):
        local.settings = {"SIGNOFF_HEADER": str(signoff["header"]), "SIGNOFF_NETLIST": str(folders[bench] / "cells.spice"),
                          "SIGNOFF_DIR": str(folders[bench])}
        logs[bench] = spice.run("divider", texts[bench], shared=True)

    threads = [threading.Thread(target=ask, args=(bench,)) for bench in folders]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert len(runs) == 1
    assert runs[0].parent.name == spice.SHARED_FOLDER and runs[0].parents[1] == folders["loop"].parents[1]
    assert logs == {"loop": "vout = 0.5\n", "model": "vout = 0.5\n"}
    for bench, where in folders.items():
        assert (where / "divider.txt").read_text() == "time v(out)\n0 0.5\n"
        # the deck left beside the copied files is the bench's own, naming its own cells
        assert str(where / "cells.spice") in (where / "divider.sp").read_text()
    assert sorted(here for _, here, _ in spice.LEDGER) == [False, True]
    assert spice.shared_figures() == {"shared_ran": 1, "cpu_shared_ran_s": 12.5, "shared_copied": 1, "cpu_shared_copied_s": 12.5}


def test_a_real_deck_runs_once(signoff):
    folders = signoff["folders"]
    signoff["header"].write_text("* tt\n.temp 27\n")
    logs = []
    for bench in ("loop", "model"):
        signoff["ask"](bench)
        logs.append(spice.run("divider", deck(folders[bench], signoff["header"], signoff["project"]), minutes=1, shared=True))
    # 1 V over two 1 kOhm resistors
    assert "v(out) = 5.000000e-01" in logs[0]
    assert logs[0] == logs[1]
    assert [here for _, here, _ in spice.LEDGER] == [True, False]
    assert spice.LEDGER[0][2] > 0


def test_a_changed_include_or_header_changes_the_key(signoff):
    folders, header, project = signoff["folders"], signoff["header"], signoff["project"]
    signoff["ask"]("loop")
    text = deck(folders["loop"], header, project)
    first = spice.run_key(text)
    (project / "load.sp").write_text("* load\nr2 out 0 2k\n")
    second = spice.run_key(text)
    assert second != first
    header.write_text("* ss\n.include /kit/models.spice\n.temp 125\n")
    third = spice.run_key(text)
    assert third not in (first, second)
    # a comment alone changes nothing
    header.write_text("* ss corner\n.include /kit/models.spice\n.temp 125\n")
    assert spice.run_key(text) == third
    (folders["loop"] / "cells.spice").write_text("* The cells of bench loop\n.subckt load a b\nr1 a b 2k\n.ends\n")
    assert spice.run_key(text) != third


def test_a_failed_run_is_not_reused(signoff, runner):
    fake, runs = runner
    folders = signoff["folders"]
    fake.fail = True
    for bench in ("loop", "model"):
        signoff["ask"](bench)
        with pytest.raises(spice.SimulationError, match="exited"):
            spice.run("divider", deck(folders[bench], signoff["header"], signoff["project"]), shared=True)
    # each bench ran it and met the failure, and the next good run is taken up
    assert len(runs) == 2
    fake.fail = False
    assert spice.run("divider", deck(folders["model"], signoff["header"], signoff["project"]), shared=True) == "vout = 0.5\n"
    assert len(runs) == 3
    assert spice.LEDGER == [("divider", True, 12.5)]


def test_a_copied_log_is_checked_again(signoff, runner):
    fake, runs = runner
    folders = signoff["folders"]
    signoff["ask"]("loop")
    spice.run("divider", deck(folders["loop"], signoff["header"], signoff["project"]), shared=True)
    key = next((folders["loop"].parents[1] / spice.SHARED_FOLDER).iterdir())
    (key / "divider.log").write_text("meas tran vout when v(out)=2 failed!\n")
    signoff["ask"]("model")
    with pytest.raises(spice.SimulationError, match="measure vout failed"):
        spice.run("divider", deck(folders["model"], signoff["header"], signoff["project"]), shared=True)
    assert len(runs) == 1


@pytest.mark.parametrize("garble", ["missing", "binary", "comments", "not included"])
def test_a_missing_or_garbled_header_fails(signoff, runner, garble):
    fake, runs = runner
    folders, header = signoff["folders"], signoff["header"]
    signoff["ask"]("loop")
    text = deck(folders["loop"], header, signoff["project"])
    if garble == "missing":
        header.unlink()
    elif garble == "binary":
        header.write_bytes(b"\xff\xfe\x00.temp 27\n")
    elif garble == "comments":
        header.write_text("* tt\n\n")
    else:
        text = text.replace(f'.include "{header}"\n', "")
    with pytest.raises(spice.SimulationError):
        spice.run("divider", text, shared=True)
    assert runs == []


def test_a_shared_run_is_not_placed_elsewhere(signoff, runner, tmp_path):
    signoff["ask"]("loop")
    with pytest.raises(ValueError):
        spice.run("divider", deck(signoff["folders"]["loop"], signoff["header"], signoff["project"]), where=tmp_path, shared=True)


# ngspice's own process
def fake_ngspice(tmp_path, monkeypatch, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    return deck


def test_a_run_past_its_time_is_stopped(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "exec /bin/sleep 5")
    started = time.monotonic()
    with pytest.raises(spice.SimulationError, match="ran past"):
        spice.execute(deck, minutes=0.005)
    assert time.monotonic() - started < 3


def test_a_run_gives_its_exit_code_log_and_cpu_time(tmp_path, monkeypatch):
    deck = fake_ngspice(tmp_path, monkeypatch, "echo vout = 0.5; echo warning >&2; exit 3")
    returncode, log, cpu = spice.execute(deck, minutes=1)
    assert (returncode, log) == (3, "vout = 0.5\nwarning\n")
    assert cpu >= 0
    with pytest.raises(spice.SimulationError, match="exited with 3"):
        spice.check("deck", log, returncode, tmp_path)


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")
    with pytest.raises(spice.SimulationError, match="not installed"):
        spice.execute(deck, minutes=1)
