"""The oscillator's side of the loop at each corner, as the model bench measured it, for the loop_gain bench.

model/oscillator.toml is written by `python3 -m model.oscillator COMMITS tt=LOG ss=LOG ff=LOG`, where each
LOG is the command.log of a `signoff sim` run of the model bench at that corner and COMMITS the commits they ran on.
"""

import re
import sys
import tomllib
from pathlib import Path

from asaro import measure

ROOT = Path(__file__).resolve().parents[1]
OSCILLATOR = ROOT / "model" / "oscillator.toml"
KEYS = ("band", "vctrl_lock_v", "kvco_mhz_per_v", "count_low", "count_high", "mirror_pole_mhz", "ring_pole_mhz")


def oscillator(corner, path=OSCILLATOR):
    """The oscillator's side of the loop at a corner, as the model bench last measured it."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    if corner not in table:
        raise measure.MeasureError(f"{path} has no corner {corner}")
    entry = table[corner]
    if missing := [key for key in KEYS if key not in entry]:
        raise measure.MeasureError(f"{path} gives {corner} no {', '.join(missing)}")
    if not all(isinstance(entry[key], int) for key in ("band", "count_low", "count_high")):
        raise measure.MeasureError(f"{path}: band and counts at {corner} must be whole numbers")
    if not all(isinstance(entry[key], (int, float)) and entry[key] > 0 for key in KEYS[1:]):
        raise measure.MeasureError(f"{path}: a figure at {corner} is not a positive number")
    return entry


WHOLE = ("band", "count_low", "count_high")
LINE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", re.MULTILINE)


def read(log):
    found = dict(LINE.findall(Path(log).read_text()))
    if missing := [key for key in KEYS if key not in found]:
        raise SystemExit(f"{log} prints no {', '.join(missing)}")
    return {key: int(found[key]) if key in WHOLE else float(found[key]) for key in KEYS}


def table(commit, logs):
    lines = ["# Written by model/oscillator.py from the model bench's runs; rerun it, do not edit.",
             f"# signoff sim of the model bench at commits {commit}, extracted ring core", ""]
    for corner, log in logs.items():
        lines.append(f"[{corner}]")
        for key, value in read(log).items():
            lines.append(f"{key} = {value}" if key in WHOLE else f"{key} = {value:.6g}")
        lines.append("")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 2 or not all("=" in argument for argument in arguments[1:]):
        raise SystemExit("usage: python3 -m model.oscillator COMMITS tt=LOG ss=LOG ff=LOG")
    logs = dict(argument.split("=", 1) for argument in arguments[1:])
    OSCILLATOR.write_text(table(arguments[0], logs))


if __name__ == "__main__":
    main(sys.argv[1:])
