import re

import pytest

from asaro import ring_deck, spice

ROOT = spice.ROOT


def devices(text, names):
    lines = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            lines[words[0].lower()] = words
    return lines


def test_divider_buffer_copy_matches_the_divider():
    loads = devices((ROOT / "benches" / "clock_loads.sp").read_text(), {"xck1n", "xck1p", "xck2n", "xck2p"})
    divider = devices((ROOT / "spice" / "divider.spice").read_text(), {"xmck1n", "xmck1p", "xmck2n", "xmck2p"})
    assert len(loads) == len(divider) == 4
    for name, words in loads.items():
        original = divider["xm" + name[1:]]
        # same model and sizes, and the first inverter's gate on phase 0
        assert words[5:] == original[5:]
        assert words[2] == ("clk_ph0" if name.startswith("xck1") else "ckb")


def test_every_phase_carries_its_next_stages():
    text = (ROOT / "benches" / "clock_loads.sp").read_text()
    body = re.search(r"(?ms)^\.subckt clock_loads(.*?)^\.ends", text).group(1)
    for k in range(8):
        phase = f"clk_ph{k}"
        instances = [line.split() for line in body.splitlines() if line.split() and not line.startswith(("*", "+"))]
        samplers = [words for words in instances if words[-1] == "sampler_load" and words[1] == phase]
        selectors = [words for words in instances if words[-1] == "selector_input" and words[1] == phase]
        dummies = [words for words in instances if words[-1] == "clock_dummy" and words[3] == phase]
        divider = [words for words in instances if words[0].lower() == "xck1n" and words[2] == phase]
        assert len(samplers) == 1 and len(selectors) == 1
        assert len(dummies) + len(divider) == 1
        assert (k == 0) == bool(divider)


def test_run_deck_holds_the_loads_and_the_ammeter(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    name, text = ring_deck.run_deck("probe", 5, 0.9, 4e-9, 104e-9, 124e-9)
    assert name == "probe"
    for include in ("benches/clock_loads.sp", "spice/asaro_phase.spice", "spice/wires/divider_wires.spice",
                    "spice/wires/monitor_det_wires.spice", "benches/ring.sp"):
        assert include in text
    assert ".param band=5\n" in text and ".param vctrl_set=0.9\n" in text
    assert "tran 20p 1.24e-07 1.02e-07 20p" in text
    assert "i(vsense)" in text
    deck = (ROOT / "benches" / "ring.sp").read_text()
    assert re.search(r"(?m)^vsense feed vring 0$", deck) and re.search(r"(?m)^xloads .* clock_loads$", deck)


def test_run_deck_estimates_vring_before_the_measured_run(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    _, text = ring_deck.run_deck("probe", 5, 0.9, 4e-9, 104e-9, 124e-9)
    control = text.split(".control\n")[1].splitlines()
    trans = [index for index, line in enumerate(control) if line.startswith("tran ")]
    assert [control[index] for index in trans[:-1]] == ["tran 20p 2e-08"] * ring_deck.ESTIMATES
    # every estimate is set before the next run starts, and the measured run comes last
    for index in trans[:-1]:
        assert control[index + 1] == "meas tran vring_run avg v(vring) from=1e-08 to=2e-08"
        assert control[index + 2:index + 4] == ["alterparam vring_ic=$&vring_run", "reset"]
    assert control[trans[-1]].startswith("tran 20p 1.24e-07")


def test_ring_deck_holds_hold_high_and_starts_at_the_estimate():
    deck = (ROOT / "benches" / "ring.sp").read_text()
    assert re.search(r"(?m)^vhold hold_src vss \{vdd\}$", deck) and re.search(r"(?m)^rhold hold_src hold 1k$", deck)
    assert re.search(r"(?m)^xmirror vdd vss en vctrl band0 band1 band2 start hold i_vco feed vco_mirror$", deck)
    assert re.search(r"(?m)^\.ic v\(vring\)=\{vring_ic\}$", deck)


def sizes(words):
    values = dict(word.lower().split("=") for word in words if "=" in word)
    return words[5], float(values["w"]) / float(values.get("nf", 1)), float(values["l"])


def test_selector_input_merges_two_of_the_monitors_gates():
    text = (ROOT / "benches" / "clock_loads.sp").read_text()
    body = re.search(r"(?ms)^\.subckt selector_input(.*?)^\.ends", text).group(1)
    merged = devices(body, {"xna", "xpa", "xnb"})
    nand = re.search(r"(?ms)^\.subckt monitor_nand3(.*?)^\.ends", (ROOT / "spice" / "monitor_det.spice").read_text()).group(1)
    original = devices(nand, {"xna", "xpa", "xnb"})
    for name, words in merged.items():
        # one finger of the gate's own width for each of the two gates, on the phase where input a sits
        assert sizes(words) == sizes(original[name])
        assert "nf=2" in words
        values = dict(word.split("=") for word in words if "=" in word)
        first = dict(word.split("=") for word in original[name] if "=" in word)
        assert float(values["ad"]) == pytest.approx(2 * float(first["ad"]))
        assert float(values["pd"]) == pytest.approx(2 * float(first["pd"]))
    assert merged["xna"][2] == "a" and merged["xpa"][2] == "a" and merged["xnb"][2] == "vss"
