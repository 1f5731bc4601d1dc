"""What a sign-off run's folders record: the netlists its decks held, and the CPU time its benches printed."""

import re
from pathlib import Path

EXTRACTED = re.compile(r"\* (\w+), extracted by the project")
CELL = re.compile(r"\* (\w+)")
CPU = re.compile(r"^cpu_s = (\S+)$", re.MULTILINE)


class RunError(Exception):
    pass


def held_netlists(path):
    """Each cell in a run's cells.spice, mapped to 'extracted' or 'schematic'."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise RunError(f"{path} does not begin as signoff's cells file")
    held = {}
    for line in lines[1:]:
        if match := EXTRACTED.fullmatch(line.strip()):
            held[match[1]] = "extracted"
        elif (match := CELL.fullmatch(line.strip())) and match[1] not in held:
            held[match[1]] = "schematic"
    if not held:
        raise RunError(f"{path} names no cell")
    return held


def bench_netlists(folder, bench):
    """Union of the netlists held by every run of a bench under a spec folder; a cell held both ways fails."""
    files = sorted(Path(folder, bench).rglob("cells.spice"))
    if not files:
        raise RunError(f"no cells.spice under {Path(folder, bench)}")
    held = {}
    for path in files:
        for cell, kind in held_netlists(path).items():
            if held.setdefault(cell, kind) != kind:
                raise RunError(f"{cell} is held as {held[cell]} in one run of {bench} and {kind} in {path}")
    return held


def describe(held):
    """Words for the netlists a bench held, extracted ones first."""
    extracted = sorted(cell for cell, kind in held.items() if kind == "extracted")
    if not extracted:
        return "schematic"
    words = "extracted " + ", ".join(extracted)
    return words + (", the rest schematic" if len(extracted) < len(held) else "")


def cpu_seconds(log):
    """The cpu_s that a bench printed last in its command.log."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log} is missing")
    found = CPU.findall(log.read_text())
    if not found:
        raise RunError(f"{log} prints no cpu_s")
    try:
        value = float(found[-1])
    except ValueError:
        raise RunError(f"{log}: cpu_s '{found[-1]}' is not a number") from None
    if not value >= 0:
        raise RunError(f"{log}: cpu_s is {value}")
    return value
