"""Counts and time-outs of the control logic, read from its SystemVerilog package."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "rtl" / "asaro_pkg.sv"

NEEDED = ("BIAS_CYCLES", "START_CYCLES", "BANDS", "SETTLE_CYCLES", "TRIAL_CYCLES", "WINDOW_CYCLES",
          "LOCK_WINDOW", "LOCK_WINDOWS", "LOSS_COUNT_OFF", "LOSS_PE_EDGES", "RELEASE_SETTLE_CYCLES", "RELEASE_CYCLES",
          "RELEASE_MIN_EDGES", "START_TRIES")

LINE = re.compile(r"^\s*localparam\s+int\s+([A-Za-z_]\w*)\s*=\s*(\d+)\s*;\s*(//.*)?$")


class PackageError(ValueError):
    pass


def parse(text, needed=NEEDED):
    """Every `localparam int NAME = value;` as a dict. Any other line that mentions localparam is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        code = line.split("//", 1)[0]
        if "localparam" not in code:
            continue
        match = LINE.match(line)
        if not match:
            raise PackageError(f"line {number} is not 'localparam int NAME = value;': {line.strip()}")
        name, value = match.group(1), int(match.group(2))
        if name in found:
            raise PackageError(f"line {number} sets {name} a second time")
        found[name] = value
    if missing := [name for name in needed if name not in found]:
        raise PackageError(f"the package sets no {', '.join(missing)}")
    return found


def read(path=PACKAGE, needed=NEEDED):
    path = Path(path)
    if not path.is_file():
        raise PackageError(f"{path}: no such file")
    return parse(path.read_text(), needed)
