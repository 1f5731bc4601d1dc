"""ngspice runs for the benches, on the models and cells that signoff hands over."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from asaro import slots

TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")

ROOT = Path(__file__).resolve().parents[1]

# ngspice goes on after these, so a run that printed one is void
FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|could not find a valid modelname|undefined parameter|singular matrix|"
    r"too (few|many) parameters for subcircuit",
    re.IGNORECASE | re.MULTILINE,
)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run the bench through 'signoff sim' or 'signoff run'")
    return value


def corner():
    """The corner that signoff runs, as a dict."""
    return {
        "name": setting("SIGNOFF_CORNER"),
        "process": setting("SIGNOFF_PROCESS"),
        "vdd": float(setting("SIGNOFF_VDD")),
        "temp": float(setting("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def folder():
    path = Path(setting("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


WIRES = re.compile(r"^spice/wires/(\w+)_wires\.spice$")


def drawn_cells(text):
    """Cells whose subcircuit in a netlist is extracted from a layout.

    An extracted netlist holds plain capacitors for its wiring, which no schematic of the project has
    (its capacitors are the kit's MIM devices), so a subcircuit with a plain C element is taken as drawn.
    """
    drawn, cell = set(), None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            cell = words[1]
        elif head == ".ends":
            cell = None
        elif cell and head.startswith("c"):
            drawn.add(cell)
    return drawn


def wiring(includes, netlist_text):
    """The includes with each drawn block's wire estimate swapped for its drawn form.

    A block's wire estimate (spice/wires/BLOCK_wires.spice) stands for wiring that its extracted
    netlist already holds, so where BLOCK is drawn the deck takes spice/wires/BLOCK_drawn.spice,
    which defines the same subcircuit with only what the layout does not draw.
    """
    drawn = drawn_cells(netlist_text)
    swapped = []
    for path in includes:
        found = WIRES.match(str(path))
        if found and found.group(1) in drawn:
            path = f"spice/wires/{found.group(1)}_drawn.spice"
            if not (ROOT / path).is_file():
                raise SimulationError(f"{found.group(1)} is drawn, but {path} is missing")
        swapped.append(path)
    return swapped


def deck(name, bench, params=None, includes=(), control=None):
    """Text of a deck: signoff's header and cells, the project's upper levels, the bench, then overrides.

    The overrides come last because the last .param of a name wins, so a bench deck keeps its own
    defaults for reading and running by hand. A drawn block's wire estimate is swapped for its drawn
    form (wiring).
    """
    netlist = setting("SIGNOFF_NETLIST")
    try:
        netlist_text = Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the cells' netlist {netlist}: {error}") from error
    lines = [f"* {name}", f'.include "{setting("SIGNOFF_HEADER")}"', f'.include "{netlist}"']
    lines += [f'.include "{ROOT / path}"' for path in wiring(includes, netlist_text)]
    lines.append(f'.include "{ROOT / bench}"')
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    if control:
        lines += [".control", *control, ".endc"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def execute(path, minutes):
    """Run ngspice in batch mode on a deck file in its own folder. Returns the exit code, the log and the run's CPU seconds."""
    where = path.parent
    output, errors = where / f".{path.stem}.stdout", where / f".{path.stem}.stderr"
    try:
        with open(output, "w") as out, open(errors, "w") as err:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=where, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error

    # wait4 rather than wait, for the run's own CPU time; the time-out is polled
    deadline = time.monotonic() + minutes * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() > deadline:
            process.kill()
            _, status, _ = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            raise SimulationError(f"{path.stem}: ngspice ran past {minutes} minutes")
        time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = output.read_text(errors="replace") + errors.read_text(errors="replace")
    output.unlink()
    errors.unlink()
    return process.returncode, log, usage.ru_utime + usage.ru_stime


def check(name, log, returncode, where, may_fail=()):
    """Raises on a run that exited badly, printed a fatal line, or failed a measure that may_fail does not list."""
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {returncode}; see {where / (name + '.log')}")
    if found := FATAL.search(log):
        raise SimulationError(f"{name}: ngspice printed '{found.group(0).strip()}'; see {where / (name + '.log')}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(log)]
    if unexpected := [measure for measure in failed if measure.lower() not in {m.lower() for m in may_fail}]:
        raise SimulationError(f"{name}: measure {', '.join(unexpected)} failed")


def run(name, text, where=None, minutes=30, may_fail=(), shared=False):
    """Run one deck in batch mode. Returns the log; raises on any error or unexpected failed measure.

    With shared, the deck runs once for every bench of the signoff run that asks for the same deck
    (run_shared); where must then be left to the bench's folder.
    """
    if shared:
        if where is not None:
            raise ValueError("a shared run is copied into the bench's own folder")
        return run_shared(name, text, minutes, may_fail)
    log, _ = run_here(name, text, where, minutes, may_fail)
    return log


def run_here(name, text, where=None, minutes=30, may_fail=()):
    """Run one deck in where. Returns the log and the run's CPU seconds."""
    where = Path(where or folder())
    where.mkdir(parents=True, exist_ok=True)
    path = where / f"{name}.sp"
    path.write_text(text)
    # one run a core across the benches that run at once (asaro/slots.py); the time-out starts with the run
    with slots.slot():
        returncode, log, cpu = execute(path, minutes)
    (where / f"{name}.log").write_text(log)
    check(name, log, returncode, where, may_fail)
    return log, cpu


# Shared runs
SHARED_FOLDER = "shared_runs"
INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(.*)$', re.IGNORECASE)
LOCK = "lock"
DONE = "done.json"
# runs this process asked for through the cache: name, whether it ran here, and the run's CPU seconds
LEDGER = []


def shared_folder():
    """Where shared runs live: beside the benches' folders of this signoff run (SIGNOFF_DIR is .../spec/BENCH/CORNER)."""
    path = Path(setting("SIGNOFF_DIR")).resolve()
    if len(path.parents) < 3:
        raise SimulationError(f"SIGNOFF_DIR {path} lies too near the root for a shared folder beside it")
    return path.parents[1] / SHARED_FOLDER


def content(path, what):
    """A deck file's lines without comments and blank lines; signoff's cells begin with a comment that names the bench."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"cannot read {what} {path}: {error}") from error
    if "\0" in text:
        raise SimulationError(f"{what} {path} is not a text file")
    lines = [line.rstrip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    if not lines:
        raise SimulationError(f"{what} {path} holds no deck lines")
    return lines


def file_digest(path, what, seen):
    """Hash of a file's lines with every project file that it includes hashed in place of its path."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines = []
    for line in content(path, what):
        lines.append(include_line(line, path.parent, seen | {path}))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def include_line(line, base, seen):
    found = INCLUDE.match(line)
    if not found:
        return line
    path = Path(found.group(2))
    path = path if path.is_absolute() else base / path
    resolved = path.resolve()
    # the kit's files stay by path; the project's and the bench's own by content
    if resolved.is_relative_to(ROOT) or resolved.is_relative_to(Path(setting("SIGNOFF_DIR")).resolve()):
        return f".{found.group(1).lower()} {file_digest(resolved, 'the included file', seen)}{found.group(3)}"
    return line


def run_key(text):
    """Key of a deck by content: signoff's header and cells and the project's included files by the hash of their lines."""
    header, netlist = (Path(setting(name)).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    lines, found = [], set()
    for line in text.splitlines():
        include = INCLUDE.match(line)
        path = Path(include.group(2)).resolve() if include else None
        if path == header:
            found.add("header")
            line = "header " + file_digest(path, "signoff's header", frozenset())
        elif path == netlist:
            found.add("cells")
            line = "cells " + file_digest(path, "the cells' netlist", frozenset())
        else:
            line = include_line(line, folder(), frozenset())
        lines.append(line)
    if found != {"header", "cells"}:
        raise SimulationError("a shared deck must include signoff's header and cells")
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:32]


def run_shared(name, text, minutes=30, may_fail=()):
    """Run a deck once for every bench of this signoff run that asks for the same deck, and copy its files here.

    The first bench to ask runs it in the shared folder under the key's lock, and a bench that asks
    meanwhile waits on the lock, holding no ngspice slot, then copies the finished run. A failed run
    leaves no done marker, so the next bench runs it again and meets the same failure.
    """
    key = run_key(text)
    store = shared_folder() / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / LOCK, "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            done = store / DONE
            ran = not done.is_file()
            if ran:
                for stale in store.iterdir():
                    if stale.is_dir():
                        shutil.rmtree(stale)
                    elif stale.name != LOCK:
                        stale.unlink()
                _, cpu = run_here(name, text, store, minutes, may_fail)
                done.write_text(json.dumps({"name": name, "cpu_s": cpu}) + "\n")
            try:
                record = json.loads(done.read_text())
                cpu = float(record["cpu_s"])
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise SimulationError(f"{name}: the shared run's done marker {done} is garbled ({error})") from None
            if record.get("name") != name:
                raise SimulationError(f"{name}: the shared run {store} was made as {record.get('name')}")
            # the run's files, and the bench's own deck, which names its own header and cells
            here = folder()
            for made in store.iterdir():
                if made.name not in (LOCK, DONE, f"{name}.sp") and made.is_file():
                    shutil.copyfile(made, here / made.name)
            (here / f"{name}.sp").write_text(text)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    LEDGER.append((name, ran, cpu))
    log = (here / f"{name}.log").read_text()
    check(name, log, 0, here, may_fail)
    return log


def shared_figures():
    """Counts and CPU seconds of the shared runs that this bench ran itself and that it copied."""
    ran = [cpu for _, here, cpu in LEDGER if here]
    copied = [cpu for _, here, cpu in LEDGER if not here]
    return {"shared_ran": len(ran), "cpu_shared_ran_s": sum(ran), "shared_copied": len(copied), "cpu_shared_copied_s": sum(copied)}


def values(log):
    """Figures that a deck printed as 'name = number'."""
    found = {}
    for key, number in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        found[key.lower()] = float(number)
    return found


def at_temperature(text, temp):
    """The deck with its temperature set after signoff's header, whose own .temp it overrides."""
    if ".control" not in text:
        raise ValueError("the deck has no control section")
    return text.replace(".control", f".temp {temp:g}\n.control", 1)


def check_temperature(log, temp):
    """Fails unless every analysis in an ngspice log ran at temp."""
    found = [float(value) for value in TEMPERATURE_LINE.findall(log)]
    if not found:
        raise SimulationError("the log does not say at which temperature it ran")
    if any(abs(value - temp) > 1e-6 for value in found):
        raise SimulationError(f"the run was at {found[0]:g} C, not {temp:g} C")
