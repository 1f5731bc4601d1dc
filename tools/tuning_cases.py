#!/usr/bin/env python3
"""Writes the logic bench's ring tuning curves, tests/cases/tuning_<corner>.csv, from ring bench run folders."""

import argparse
import hashlib
import importlib.util
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "tools/tuning_cases.py"
CASES = ROOT / "tests" / "cases"

# The netlists the curves depend on, in the project and as the run folder keeps them. The ring core is
# Magic's extraction, which make build writes, so the check against the committed curves needs a build.
NETLISTS = {
    "ring_core": ("build/layout/ring_core_pex.spice", "netlists/ring_core.spice"),
    "vco_mirror": ("spice/vco_mirror.spice", "netlists/vco_mirror.schematic.spice"),
    "bias": ("spice/bias.spice", "netlists/bias.schematic.spice"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
HASH_LINE = re.compile(r"^#\s*netlist\s+(\w+)\s+sha256:([0-9a-f]{64})\s*$")


class CaseError(ValueError):
    pass


def window():
    """The ring bench's two control voltages, from the bench itself."""
    spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
    ring = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(ring)
    return ring.WINDOW, ring.BANDS


def normalised(text):
    """A netlist's statements, without comments, blank lines, continuations or the name after .ends.

    signoff copies each netlist into the run folder without its comments, so comparing the statements
    lets a comment change pass and any change to a device or a value fail.
    """
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s\$.*$", "", line).split(";")[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise CaseError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(" ".join(line.split()).lower())
    lines = [".ends" if line.startswith(".ends") else line for line in lines]
    if not lines:
        raise CaseError("a netlist has no statement")
    return "\n".join(lines) + "\n"


def netlist_hash(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such netlist (the extracted ring core comes from make build)")
    return hashlib.sha256(normalised(path.read_text()).encode()).hexdigest()


def project_hashes(root=ROOT):
    return {name: netlist_hash(Path(root) / project) for name, (project, _) in NETLISTS.items()}


def committed_hashes(path):
    """The netlist hashes written into a tuning file."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = HASH_LINE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    if set(found) != set(NETLISTS):
        raise CaseError(f"{Path(path).name} names hashes of {sorted(found)}, not of {sorted(NETLISTS)}")
    return found


def read_run(folder):
    """Corner, figures, netlist hashes and description of one ring bench run folder."""
    folder = Path(folder)
    corners = sorted(path for path in (folder / "spec" / "ring").glob("*") if path.is_dir())
    if len(corners) != 1:
        raise CaseError(f"{folder}: expected one corner of the ring bench under spec/ring, found {len(corners)}")
    run = corners[0]
    log = run / "command.log"
    if not log.is_file():
        raise CaseError(f"{run}: no command.log")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CaseError(f"{log}: unreadable figure: {line.strip()}") from None
    cells = (run / "cells.spice").read_text() if (run / "cells.spice").is_file() else ""
    if not re.search(r"^\* ring_core, extracted by the project$", cells, re.M):
        raise CaseError(f"{run}: the run did not simulate the extracted ring core")
    hashes = {name: netlist_hash(folder / kept) for name, (_, kept) in NETLISTS.items()}
    finished = datetime.fromtimestamp(log.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return run.name, figures, hashes, finished


def points(figures, corner):
    (low, high), bands = window()
    rows = []
    for band in bands:
        for level, volts in (("lo", low), ("hi", high)):
            name = f"f_b{band}_{level}_mhz"
            if name not in figures:
                raise CaseError(f"the {corner} run printed no {name}")
            if not figures[name] > 0:
                raise CaseError(f"the {corner} run printed {name} = {figures[name]}")
            rows.append((band, volts, figures[name]))
    return rows


def write(folder, out=CASES):
    corner, figures, hashes, finished = read_run(folder)
    rows = points(figures, corner)
    try:
        shown = Path(folder).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(folder).name
    lines = [
        f"# Ring tuning at {corner} for the logic bench's plant, written by {SCRIPT} from the ring bench's tuning runs",
        f"# (f_b<band>_<lo|hi>_mhz) of signoff sim signoff/asaro_phase.toml ring --corner {corner}, run folder {shown},",
        f"# finished {finished}, on the extracted ring core. Generated: rerun the script on new run folders.",
    ]
    lines += [f"# netlist {name} sha256:{digest}" for name, digest in hashes.items()]
    lines.append("band,vctrl_v,f_mhz")
    lines += [f"{band},{volts:g},{mhz:g}" for band, volts, mhz in rows]
    path = Path(out) / f"tuning_{corner}.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="ring bench run folders, one corner each")
    parser.add_argument("--out", default=CASES, type=Path)
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            print(write(folder, args.out))
    except (CaseError, OSError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
