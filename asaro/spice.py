"""ngspice runs for the benches, on the models and cells that signoff hands over."""

import os
import re
import subprocess
import time
from pathlib import Path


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


def deck(name, bench, params=None, includes=(), control=None, nodeset=()):
    """Text of a deck: signoff's header and cells, the project's upper levels, the bench, then overrides.

    The overrides come last because the last .param of a name wins, so a bench deck keeps its own
    defaults for reading and running by hand. A drawn block's wire estimate is swapped for its drawn
    form (wiring). nodeset gives .nodeset lines that start the operating point's
    iteration.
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
    lines += list(nodeset)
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


def run(name, text, where=None, minutes=30, may_fail=()):
    """Run one deck in batch mode in where (the bench's folder by default). Returns the log; raises on any error or unexpected failed measure."""
    where = Path(where or folder())
    where.mkdir(parents=True, exist_ok=True)
    path = where / f"{name}.sp"
    path.write_text(text)
    returncode, log, _ = execute(path, minutes)
    (where / f"{name}.log").write_text(log)
    check(name, log, returncode, where, may_fail)
    return log


def initial_state(text):
    """.nodeset lines for every node voltage at the first point of an ASCII rawfile (ngspice's write).

    Branch currents and devices' internal nodes (names with '#') are left out. A file without the
    header, the variable list or the whole first point raises.
    """
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError("the rawfile has no variable count, variable list or values") from None
    variables = [line.split() for line in lines[names_at:names_at + count]]
    point = lines[values_at:values_at + count]
    if len(variables) != count or len(point) != count or any(len(words) != 3 for words in variables):
        raise SimulationError("the rawfile's variable list or first point is cut short")
    try:
        values = [float(point[0].split()[1])] + [float(line) for line in point[1:]]
    except (ValueError, IndexError):
        raise SimulationError("the rawfile's first point is not a list of numbers") from None
    found = []
    for (_, name, kind), value in zip(variables, values):
        if kind == "voltage" and "#" not in name and name.startswith("v(") and name.endswith(")"):
            found.append(f".nodeset {name}={value:.9g}")
    if not found:
        raise SimulationError("the rawfile holds no node voltage")
    return found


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
