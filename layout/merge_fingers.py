"""The ring core's extracted netlist for simulation: Magic's netlist with each transistor's fingers merged.

Magic writes one transistor for every drawn gate finger (1012 devices for the ring core), where the
schematic has one device with nf fingers. Fingers that share all four terminals, model and length are
one transistor: this script writes them as one device with the summed width, drain and source areas
and perimeters (each finger's drain and source swapped where Magic wrote them the other way round) and
nf set to their count, as the schematic writes them. Capacitors between the same two nets are summed.
Every other line is kept as Magic wrote it, so the capacitance is Magic's to the last digit.

    python3 layout/merge_fingers.py build/extracted/ring_core.spice build/layout/ring_core_pex.spice

The input comes from `signoff extract signoff/ring_core.toml ring_core` (Magic, capacitance only).
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PASSIVE = re.compile(r"sky130_fd_pr__(cap|res)_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parameters(words):
    found = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"'{word}' is not a parameter")
        found[key.lower()] = value
    return found


def number(text):
    try:
        return float(text)
    except ValueError as error:
        raise NetlistError(f"'{text}' is not a plain number") from error


def merge(text):
    """Merged netlist text from Magic's; raises NetlistError on anything it does not recognise."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's netlist")
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")
    head, body, tail = lines[: starts[0] + 1], lines[starts[0] + 1 : ends[0]], lines[ends[0] :]

    devices = OrderedDict()
    caps = OrderedDict()
    kept = []
    for line in body:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:])
            if set(values) - {"w", "l", "ad", "as", "pd", "ps", "nf", "m"} or "w" not in values or "l" not in values:
                raise NetlistError(f"unexpected parameters in '{line}'")
            if number(values.get("nf", "1")) != 1 or number(values.get("m", "1")) != 1:
                raise NetlistError(f"a finger with nf or m other than 1: '{line}'")
            a, b = sorted((drain, source))
            swapped = (drain, source) != (a, b)
            key = (model, values["l"], gate, bulk, a, b)
            entry = devices.setdefault(key, {"fingers": 0, **{name: 0.0 for name in SUMMED}, "widths": set()})
            entry["fingers"] += 1
            entry["widths"].add(values["w"])
            entry["w"] += number(values["w"])
            drain_area, source_area = ("as", "ad") if swapped else ("ad", "as")
            drain_perim, source_perim = ("ps", "pd") if swapped else ("pd", "ps")
            entry["ad"] += number(values.get(drain_area, "0"))
            entry["as"] += number(values.get(source_area, "0"))
            entry["pd"] += number(values.get(drain_perim, "0"))
            entry["ps"] += number(values.get(source_perim, "0"))
        elif kind == "C" and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            caps[pair] = caps.get(pair, 0.0) + number(words[3])
        elif kind == "X" and any(PASSIVE.match(word) for word in words[1:]) and not any(MOS.match(word) for word in words):
            kept.append(line)
        else:
            raise NetlistError(f"unexpected line '{line}'")
    if not devices:
        raise NetlistError("no transistor found")

    out = ["* ring_core, extracted by Magic (capacitance only), fingers merged by layout/merge_fingers.py; generated, not committed"]
    out += head
    for index, ((model, length, gate, bulk, a, b), entry) in enumerate(devices.items()):
        sizes = " ".join(f"{name}={entry[name]:.6g}" for name in SUMMED)
        out.append(f"XM{index} {a} {gate} {b} {bulk} {model} {sizes} l={length} nf={entry['fingers']}")
    out += kept
    for index, ((a, b), value) in enumerate(caps.items()):
        out.append(f"Cw{index} {a} {b} {value:.6g}")
    out += tail
    return "\n".join(out) + "\n", devices, caps


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py MAGIC_NETLIST OUTPUT")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, devices, caps = merge(source.read_text())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_fingers: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    fingers = sum(entry["fingers"] for entry in devices.values())
    print(f"merge_fingers: {fingers} fingers into {len(devices)} transistors, {len(caps)} capacitors, wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
