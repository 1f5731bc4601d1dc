"""Logic power bench: cell energies from the kit's transistors times toggle counts of the gate netlist in lock."""

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

from asaro import spice  # noqa: E402
import run_flow  # noqa: E402

CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
RTL = ["asaro_pkg.sv", "asaro_fb_counter.sv", "asaro_monitor.sv", "asaro_ctrl.sv"]
DRIVER = "sky130_fd_sc_hd__buf_2"
CLOCK_PORTS = ("ref_clk", "fb_clk")

# lock in the gate-level run
PERIOD_PS = 20000
FB_DELAY_PS = 30
SETTLE_CYCLES = 64
CYCLES = 1024
TIMEOUT_CYCLES = 40000
OUTPUT_LOAD_FF = 20

# Wire estimate for a netlist without routing, in fF: a base and a share per fanout pin, from a fit to
# the routed nets of the flow's netlist (design notes, power)
WIRE_BASE_FF = 0.0
WIRE_PER_PIN_FF = 2.5

# Characterisation times in ns. A combinational copy toggles one input at each of EDGES_NS. A
# flip-flop copy is clocked at CLOCK_NS, and its data copy changes D at DATA_NS, between edges.
EDGES_NS = (5, 10, 15, 20)
CLOCK_NS = (5, 10, 15, 20, 25, 30, 35)
DATA_NS = (12, 22)
STOP_NS = 40
WINDOWS = {"comb": (4, 24), "flop": (12, 32)}
# Leakage is read before the first edge, from the operating point. After an edge, floating nodes inside
# a cell's stacks keep charging for many nanoseconds and read as leakage a thousand times the kit's.
# A flip-flop has no defined state before its first clock, so its figure after the last edge is high.
LEAK_WINDOWS = {"comb": [(1, 4.9)], "flop": [(36.5, 39.5)], "static": [(1, 39)]}
EDGE_PS = 50


class BenchError(RuntimeError):
    pass


# gate netlist

NET = r"(?:\\\S+(?:\s*\[\d+\])?|[\w$.]+(?:\s*\[\d+\])?|\d+'[bh][0-9a-fx]+)"
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|[\w$]+)\s*\((.*?)\)\s*;", re.S | re.M)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
PORT = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)
ASSIGN = re.compile(rf"^\s*assign\s+({NET})\s*=\s*({NET})\s*;", re.M)
CONSTANT = re.compile(r"^\d+'[bh][0-9a-fx]+$")


def net_name(text):
    """One spelling for a net in Verilog (escaped or not, bit-selected or not), in SPEF and in VCD."""
    text = text.strip()
    if text.startswith("\\"):
        name, _, rest = text[1:].partition(" ")
        text = name + rest.strip()
    return re.sub(r"\s+(?=\[)", "", text).replace("\\", "")


def read_netlist(text):
    """Ports, instances and aliases of the flat gate netlist.

    Returns ({port: direction}, [(cell, name, {pin: net})], {net: net it is assigned from}).
    """
    ports = {}
    for direction, high, low, name in PORT.findall(text):
        if high:
            for bit in range(min(int(low), int(high)), max(int(low), int(high)) + 1):
                ports[f"{name}[{bit}]"] = direction
        else:
            ports[name] = direction
    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {}
        for pin, net in PIN.findall(body):
            if not net.strip():
                continue
            if "{" in net or "," in net:
                raise BenchError(f"instance {name} has a concatenation on pin {pin}")
            pins[pin] = net_name(net)
        if not pins:
            raise BenchError(f"instance {name} has no connection")
        instances.append((cell, net_name(name), pins))
    aliases = {net_name(left): net_name(right) for left, right in ASSIGN.findall(text)}
    if not ports or not instances:
        raise BenchError("the netlist has no ports or no cells")
    return ports, instances, aliases


def resolve(net, aliases):
    seen = set()
    while net in aliases:
        if net in seen:
            raise BenchError(f"assignments loop through {net}")
        seen.add(net)
        net = aliases[net]
    return net


def wire_caps(text):
    """Total capacitance of each routed net in fF, from the flow's SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    scale = {"PF": 1e3, "FF": 1.0}.get(unit.group(2).upper()) if unit else None
    if scale is None:
        raise BenchError("the SPEF has no capacitance unit in pF or fF")
    scale *= float(unit.group(1))
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*D_NET")[0], re.M))
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[net_name(names.get(key, key))] = float(value) * scale
    if not caps:
        raise BenchError("the SPEF holds no net")
    return caps


# Liberty: pin capacitances, output functions and flip-flops

def group_body(text, start):
    """The text inside the braces that open at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise BenchError("unbalanced braces in the Liberty file")


def own_lines(body):
    """A group's own attributes, without its nested groups."""
    out, depth = [], 0
    for char in body:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0:
            out.append(char)
    return "".join(out)


def attribute(body, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", own_lines(body), re.M)
    return match.group(1).strip() if match else None


def liberty_cells(text, wanted):
    """Inputs with their capacitance in fF, outputs with their function, and the flip-flop, of each cell."""
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    scale = {"pf": 1e3, "ff": 1.0}.get(unit.group(2).lower()) if unit else None
    if scale is None:
        raise BenchError("the Liberty file has no capacitance unit in pF or fF")
    scale *= float(unit.group(1))
    cells = {}
    for match in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M):
        if match.group(1) not in wanted:
            continue
        body = group_body(text, match.end())
        cell = {"inputs": {}, "outputs": {}, "flop": None}
        for pin in re.finditer(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)', body, re.M):
            pin_body = group_body(body, pin.end())
            direction = attribute(pin_body, "direction")
            if direction == "input":
                cell["inputs"][pin.group(1)] = float(attribute(pin_body, "capacitance") or 0) * scale
            elif direction == "output":
                function = attribute(pin_body, "function")
                if function is None:
                    raise BenchError(f"output {pin.group(1)} of {match.group(1)} has no function")
                cell["outputs"][pin.group(1)] = function
        flops = list(re.finditer(r'^\s*ff\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)', body, re.M))
        if re.search(r"^\s*(latch|statetable)\s*\(", body, re.M) or len(flops) > 1:
            raise BenchError(f"{match.group(1)} is a latch or holds more than one flip-flop, which the bench does not handle")
        if flops:
            flop_body = group_body(body, flops[0].end())
            cell["flop"] = {"state": flops[0].group(1), "inverse": flops[0].group(2),
                            **{key: attribute(flop_body, key) for key in ("clocked_on", "next_state", "clear", "preset")}}
        cells[match.group(1)] = cell
    if missing := set(wanted) - set(cells):
        raise BenchError(f"the Liberty file has no cell {', '.join(sorted(missing))}")
    return cells


TOKEN = re.compile(r"\s*([A-Za-z_]\w*|[01]|[!&*|+^()'])")


def logic_function(text):
    """A Liberty function as a Python function of a {pin: 0 or 1} dict."""
    tokens = []
    position = 0
    stripped = text.strip()
    while position < len(stripped):
        match = TOKEN.match(stripped, position)
        if not match:
            raise BenchError(f"unreadable function {text!r}")
        tokens.append(match.group(1))
        position = match.end()
        while position < len(stripped) and stripped[position].isspace():
            position += 1
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else None

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def either():
        terms = [exclusive()]
        while peek() in ("|", "+"):
            take()
            terms.append(exclusive())
        return lambda values: int(any(term(values) for term in terms))

    def exclusive():
        terms = [both()]
        while peek() == "^":
            take()
            terms.append(both())
        return lambda values: sum(term(values) for term in terms) % 2

    def both():
        terms = [negation()]
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            terms.append(negation())
        return lambda values: int(all(term(values) for term in terms))

    def negation():
        if peek() == "!":
            take()
            inner = negation()
            return lambda values: 1 - inner(values)
        term = atom()
        while peek() == "'":
            take()
            term = (lambda inner: lambda values: 1 - inner(values))(term)
        return term

    def atom():
        token = take() if peek() is not None else None
        if token == "(":
            inner = either()
            if take() != ")":
                raise BenchError(f"unbalanced function {text!r}")
            return inner
        if token in ("0", "1"):
            return lambda values: int(token)
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise BenchError(f"unreadable function {text!r}")
        return lambda values: values[token]

    try:
        result = either()
    except IndexError:
        raise BenchError(f"unbalanced function {text!r}") from None
    if index != len(tokens):
        raise BenchError(f"unreadable function {text!r}")
    return result


def combinational_arcs(cell):
    """Toggle arcs of a combinational cell: (input, other inputs' levels, outputs that toggle).

    Each input gets one arc for every distinct set of outputs that its toggle can move.
    """
    inputs = sorted(cell["inputs"])
    functions = {pin: logic_function(text) for pin, text in cell["outputs"].items()}
    arcs = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        seen = set()
        for levels in itertools.product((0, 1), repeat=len(others)):
            static = dict(zip(others, levels))
            low = {out: function({**static, pin: 0}) for out, function in functions.items()}
            high = {out: function({**static, pin: 1}) for out, function in functions.items()}
            toggled = tuple(sorted(out for out in functions if low[out] != high[out]))
            if toggled and toggled not in seen:
                seen.add(toggled)
                arcs.append((pin, static, toggled))
    return arcs


def flop_setup(name, cell):
    """Clock pin, its active edge, data pin and the other inputs' levels that make the flip-flop load D."""
    flop = cell["flop"]
    clock = (flop["clocked_on"] or "").replace("(", "").replace(")", "").strip()
    rising = not clock.startswith("!")
    clock = clock.lstrip("!").strip()
    if clock not in cell["inputs"] or "D" not in cell["inputs"]:
        raise BenchError(f"{name} has no plain clock and D input")
    for text, label in ((flop["next_state"], "next_state"),):
        if not text:
            raise BenchError(f"{name} has no {label}")
    state, inverse = flop["state"], flop["inverse"]
    next_state = logic_function(flop["next_state"])
    clear = logic_function(flop["clear"]) if flop["clear"] else (lambda values: 0)
    preset = logic_function(flop["preset"]) if flop["preset"] else (lambda values: 0)
    others = sorted(pin for pin in cell["inputs"] if pin not in (clock, "D"))
    for levels in itertools.product((0, 1), repeat=len(others)):
        static = dict(zip(others, levels))
        cases = [{**static, "D": data, state: held, inverse: 1 - held} for data in (0, 1) for held in (0, 1)]
        if all(not clear(case) and not preset(case) and next_state(case) == case["D"] for case in cases):
            return clock, rising, static
    raise BenchError(f"no input levels make {name} load D")


# net loads

def net_loads(ports, instances, aliases, library, wires=None):
    """Each driven net's capacitance in fF: its sinks' input pins, its wire and any output port's load."""
    loads, fanout = {}, {}
    for cell, _, pins in instances:
        for pin, net in pins.items():
            if pin in library[cell]["inputs"]:
                net = resolve(net, aliases)
                loads[net] = loads.get(net, 0.0) + library[cell]["inputs"][pin]
                fanout[net] = fanout.get(net, 0) + 1
    for port, direction in ports.items():
        if direction == "output":
            net = resolve(port, aliases)
            loads[net] = loads.get(net, 0.0) + OUTPUT_LOAD_FF
            fanout[net] = fanout.get(net, 0) + 1
    drivers = {resolve(net, aliases) for cell, _, pins in instances for pin, net in pins.items()
               if pin in library[cell]["outputs"]}
    nets = drivers | set(loads) | {port for port, direction in ports.items() if direction == "input"}
    nets = {net for net in nets if not CONSTANT.match(net)}
    if wires is None:
        wire = {net: WIRE_BASE_FF + WIRE_PER_PIN_FF * fanout.get(net, 0) for net in nets}
    else:
        wire = {}
        for net, value in wires.items():
            resolved = resolve(net, aliases)
            if resolved not in nets:
                raise BenchError(f"SPEF net {net} is not in the netlist")
            wire[resolved] = wire.get(resolved, 0.0) + value
    return {net: loads.get(net, 0.0) + wire.get(net, 0.0) for net in nets}


def cell_pins(text):
    """Pin order of every subcircuit in the kit's cell netlist."""
    pins = {}
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


# The kit wraps every transistor in a subcircuit that holds its own copy of the model bins, which costs
# about 1 MB a device in ngspice (2 GB for 1000 inverters). We lift each wrapper out once for every width
# and length in use, with its parameters renamed and only the bin that covers the device, and the cells
# then call those models directly.
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    return lines


def included_files(path, seen=None):
    """A model file and every file that it includes, in order."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen or not path.is_file():
        return []
    seen.add(path)
    files = [path]
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match:
            files += included_files(path.parent / match.group(1), seen)
    return files


def device_wrappers(header, names):
    """The wrapper subcircuit of each device name, as logical lines, from the header's model files."""
    wanted, found = set(names), {}
    for path in included_files(header):
        text = path.read_text(errors="replace")
        if not any(name in text for name in wanted - set(found)):
            continue
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] in wanted and words[1] not in found:
                current = words[1]
                found[current] = [line]
            elif current:
                found[current].append(line)
                if words[0].lower() == ".ends":
                    current = None
    missing = wanted - set(found)
    if missing:
        raise BenchError(f"no model subcircuit for {', '.join(sorted(missing))}")
    return found


PAIR = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s=]+)")


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"unreadable number {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def lift_device(wrapper, prefix, width, length):
    """Top-level parameters and model of one device size, and the text of its instance parameters."""
    header = wrapper[0].split()
    local = dict(PAIR.findall(" ".join(header[6:])))
    device, bins = None, []
    for line in wrapper[1:-1]:
        words = line.split()
        if words[0].lower() == ".param":
            local.update(PAIR.findall(line[len(".param"):]))
        elif words[0].lower().startswith("m"):
            device = words
        elif words[0].lower() == ".model":
            bins.append((words[1], words[2], line.split(None, 3)[3] if len(words) > 3 else ""))
    if device is None or not bins:
        raise BenchError(f"unexpected wrapper for {header[1]}")
    local.update({"w": repr(width), "l": repr(length)})
    names = sorted(local, key=len, reverse=True)
    pattern = re.compile(r"(?<![\w.])(" + "|".join(map(re.escape, names)) + r")(?![\w(])")

    def rename(text):
        return pattern.sub(lambda match: f"{prefix}_{match.group(1)}", text)

    lines = [f".param {prefix}_{name} = {rename(value)}" for name, value in local.items()]
    base = device[5]
    chosen = []
    for name, kind, body in bins:
        limits = {key.lower(): si(value) for key, value in PAIR.findall(body) if key.lower() in ("lmin", "lmax", "wmin", "wmax")}
        # bins are half open, as ngspice picks them
        inside = (len(limits) == 4
                  and limits["lmin"] * (1 - 1e-9) <= length * 1e-6 < limits["lmax"] * (1 - 1e-9)
                  and limits["wmin"] * (1 - 1e-9) <= width * 1e-6 < limits["wmax"] * (1 - 1e-9))
        if inside:
            chosen.append((kind, body))
    if len(chosen) != 1:
        raise BenchError(f"{len(chosen)} model bins of {header[1]} cover w={width} l={length}")
    kind, body = chosen[0]
    lines.append(f".model {prefix}_{base} {kind} {rename(body)}")
    instance = " ".join(f"{key}={rename(value)}" for key, value in PAIR.findall(" ".join(device[6:])))
    return lines, f"{prefix}_{base} {instance}"


def lifted_cells(cell_text, used, header):
    """The used cells with their transistors on lifted models, and the models themselves."""
    cells, current = {}, None
    for line in logical_lines(cell_text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] in used:
            current = words[1]
            cells[current] = [line]
        elif current:
            cells[current].append(line)
            if words[0].lower() == ".ends":
                current = None
    devices = {line.split()[5] for lines in cells.values() for line in lines if line[0] in "Xx" and "fet" in line}
    wrappers = device_wrappers(header, devices)
    models, sizes, text = [], {}, []
    for name in sorted(cells):
        for line in cells[name]:
            words = line.split()
            if line[0] in "Xx" and len(words) > 5 and words[5] in wrappers:
                given = dict(PAIR.findall(" ".join(words[6:])))
                width, length = round(si(given["w"]), 6), round(si(given["l"]), 6)
                key = (words[5], width, length)
                if key not in sizes:
                    lines, call = lift_device(wrappers[words[5]], f"lifted{len(sizes)}", width, length)
                    models += lines
                    sizes[key] = call
                line = f"M{words[0][1:]} {' '.join(words[1:5])} {sizes[key]}"
            text.append(line)
    return "\n".join(models + text) + "\n"


# cell characterisation on transistors

def typical_loads(instances, aliases, library, loads):
    """Mean load in fF on each output pin of each cell type, over the instances where it is connected."""
    found = {}
    for cell, _, pins in instances:
        for pin in library[cell]["outputs"]:
            if pin in pins and not CONSTANT.match(pins[pin]):
                found.setdefault((cell, pin), []).append(loads[resolve(pins[pin], aliases)])
    return {key: float(np.mean(values)) for key, values in found.items()}


def copies(library, typical):
    """The characterisation copies, each with its cell, kind, toggled pin, static levels, toggled outputs and loads in fF."""
    result = []
    for name in sorted(library):
        cell = library[name]
        load = {pin: typical.get((name, pin), 1.0) for pin in cell["outputs"]}
        if cell["flop"]:
            clock, rising, static = flop_setup(name, cell)
            for kind in ("clock", "data"):
                result.append({"cell": name, "kind": kind, "pin": clock, "rising": rising, "static": static,
                               "toggled": tuple(sorted(cell["outputs"])) if kind == "data" else (), "load": load})
        elif cell["inputs"] and cell["outputs"]:
            for pin, static, toggled in combinational_arcs(cell):
                result.append({"cell": name, "kind": "arc", "pin": pin, "static": static, "toggled": toggled,
                               "load": load})
        else:
            result.append({"cell": name, "kind": "static", "pin": None, "static": {pin: 0 for pin in cell["inputs"]},
                           "toggled": (), "load": load})
    return result


def steps(times_ns, vdd):
    """PWL text of a level that flips at each time, starting low."""
    level, points = 0, ["0 0"]
    for time in times_ns:
        points += [f"{time}n {level * vdd}", f"{time * 1000 + EDGE_PS}p {(1 - level) * vdd}"]
        level = 1 - level
    return " ".join(points)


def characterisation_deck(plan, pins, cells_path, vdd):
    """One deck for every copy, each on its own supply, its toggled input through a kit buffer on another."""
    lines = [f'.include "{cells_path}"', f"vhigh high 0 {vdd}", f"vdrive drive 0 {vdd}"]
    for index, copy in enumerate(plan):
        cell = copy["cell"]
        lines.append(f"vsupply{index} supply{index} 0 {vdd}")
        nodes = {"VPWR": f"supply{index}", "VPB": f"supply{index}", "VGND": "0", "VNB": "0"}
        nodes.update({pin: "high" if level else "0" for pin, level in copy["static"].items()})
        if copy["kind"] in ("arc", "clock", "data"):
            times = EDGES_NS if copy["kind"] == "arc" else CLOCK_NS
            # a falling-edge flip-flop gets the same clock, so it loads at 10, 20 and 30 ns
            lines.append(f"vsource{index} source{index} 0 pwl({steps(times, vdd)})")
            driver = {"A": f"source{index}", "X": f"toggle{index}", "VPWR": "drive", "VPB": "drive", "VGND": "0", "VNB": "0"}
            lines.append(f"xdrive{index} {' '.join(driver[pin] for pin in pins[DRIVER])} {DRIVER}")
            nodes[copy["pin"]] = f"toggle{index}"
        if copy["kind"] in ("clock", "data"):
            data = steps(DATA_NS, vdd) if copy["kind"] == "data" else "0 0"
            lines.append(f"vdata{index} data{index} 0 pwl({data})")
            driver = {"A": f"data{index}", "X": f"d{index}", "VPWR": "drive", "VPB": "drive", "VGND": "0", "VNB": "0"}
            lines.append(f"xdata{index} {' '.join(driver[pin] for pin in pins[DRIVER])} {DRIVER}")
            nodes["D"] = f"d{index}"
        for pin, load in copy["load"].items():
            nodes[pin] = f"out{index}_{pin}"
            lines.append(f"cload{index}_{pin} out{index}_{pin} 0 {load:.4f}f")
        if cell not in pins:
            raise BenchError(f"no transistor netlist for cell {cell}")
        missing = [pin for pin in pins[cell] if pin not in nodes]
        if missing:
            raise BenchError(f"pins {', '.join(missing)} of {cell} are not driven in its copy")
        lines.append(f"xcell{index} {' '.join(nodes[pin] for pin in pins[cell])} {cell}")
        kind = "comb" if copy["kind"] == "arc" else "flop" if copy["kind"] in ("clock", "data") else "static"
        if kind != "static":
            start, stop = WINDOWS[kind]
            lines.append(f".meas tran charge{index} integ i(vsupply{index}) from={start}n to={stop}n")
        for number, (start, stop) in enumerate(LEAK_WINDOWS[kind]):
            lines.append(f".meas tran leak{index}_{number} avg i(vsupply{index}) from={start}n to={stop}n")
    lines.append(f".tran 10p {STOP_NS}n")
    return "\n".join(lines) + "\n"


def cell_energies(plan, printed, vdd):
    """Energies in fJ and leakage in nW of each cell type from the deck's measures.

    Returns {cell: {"leak_nw", "internal_fj": {output: fJ}, "clock_fj", "data_fj"}}. Internal energies are
    the energy drawn per output transition less the half of C V^2 that the characterisation load took.
    """
    def value(name):
        if name not in printed:
            raise BenchError(f"ngspice printed no {name}")
        return printed[name]

    energies = {}
    windows = {}
    for index, copy in enumerate(plan):
        kind = "comb" if copy["kind"] == "arc" else "flop" if copy["kind"] in ("clock", "data") else "static"
        leaks = [-value(f"leak{index}_{number}") * vdd for number in range(len(LEAK_WINDOWS[kind]))]
        leak = float(np.mean(leaks))
        entry = energies.setdefault(copy["cell"], {"leaks": [], "arcs": [], "internal_fj": {}})
        entry["leaks"].append(leak)
        if kind == "static":
            continue
        start, stop = WINDOWS[kind]
        windows[index] = (-value(f"charge{index}") * vdd - leak * (stop - start) * 1e-9) * 1e15
    for index, copy in enumerate(plan):
        entry = energies[copy["cell"]]
        half_load = {pin: 0.5 * load * vdd ** 2 for pin, load in copy["load"].items()}
        if copy["kind"] == "arc":
            entry["arcs"].append((copy["toggled"], windows[index] / len(EDGES_NS)))
        elif copy["kind"] == "clock":
            entry["clock_fj"] = windows[index] / 2
        elif copy["kind"] == "data":
            data = [other for other, twin in enumerate(plan) if twin["cell"] == copy["cell"] and twin["kind"] == "clock"]
            event = (windows[index] - windows[data[0]]) / len(DATA_NS)
            entry["data_fj"] = event - sum(half_load.values())
        entry["half_load"] = half_load
    for name, entry in energies.items():
        entry["leak_nw"] = float(np.mean(entry.pop("leaks"))) * 1e9
        arcs = entry.pop("arcs")
        half_load = entry.pop("half_load")
        if arcs:
            outputs = sorted({pin for toggled, _ in arcs for pin in toggled})
            matrix = np.array([[1.0 if pin in toggled else 0.0 for pin in outputs] for toggled, _ in arcs])
            events = np.array([energy for _, energy in arcs])
            if np.linalg.matrix_rank(matrix) < len(outputs):
                raise BenchError(f"the arcs of {name} do not separate its outputs")
            solved = np.linalg.lstsq(matrix, events, rcond=None)[0]
            entry["internal_fj"] = {pin: float(energy) - half_load[pin] for pin, energy in zip(outputs, solved)}
        for key in ("clock_fj", "data_fj"):
            if key in entry and not entry[key] > 0:
                raise BenchError(f"{name} drew {entry[key]:.3g} fJ per {key.split('_')[0]} event")
        # At a heavy load the internal energy is a small difference, so 5% of the load's share below zero passes
        if any(not energy > -0.05 * max(half_load.values(), default=1) for energy in entry["internal_fj"].values()):
            raise BenchError(f"{name} returned more energy than its load took: {entry['internal_fj']}")
        if entry["leak_nw"] < -1e-3:
            raise BenchError(f"{name} leaks {entry['leak_nw']:.3g} nW")
    return energies


def characterise(library, typical, vdd, where):
    """One ngspice run for every cell type in use, on lifted transistor models."""
    pdk = Path(spice.setting("PDK_ROOT"))
    cell_text = (pdk / CELLS).read_text()
    pins = cell_pins(cell_text)
    plan = copies(library, typical)
    cells_path = Path(where) / "cells_lifted.spice"
    cells_path.write_text("* kit cells on lifted transistor models, written by benches/logic_power.py\n"
                          + lifted_cells(cell_text, set(library) | {DRIVER}, spice.setting("SIGNOFF_HEADER")))
    deck = characterisation_deck(plan, pins, cells_path, vdd)
    text = "\n".join(["* logic_power cell characterisation", f'.include "{spice.setting("SIGNOFF_HEADER")}"',
                      deck.rstrip(), ".control", "set num_threads=1", ".endc", ".end"]) + "\n"
    log = spice.run("cells", text, where=where, minutes=30)
    return cell_energies(plan, measures(log), vdd), len(plan)


def measures(log):
    """Measures that ngspice printed as 'name = number', with or without their window after it."""
    return {name.lower(): float(number)
            for name, number in re.findall(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)", log, re.M)}


# toggle counts in lock from Icarus

def toggle_bench(ports):
    """Verilog testbench: the gate netlist locks around a plant, finishes its monitor run, then is dumped."""
    connections = ", ".join(f".{port}({port})" for port in sorted({port.split("[")[0] for port in ports}))
    half = PERIOD_PS // 2
    return f"""`timescale 1ps/1ps
module power_toggles;
  reg ref_clk = 0, rst_n = 0, pe = 0, mon_cmp = 0, fb_free = 0, psel = 0, penable = 0, pwrite = 0;
  reg [7:0] paddr = 0;
  reg [31:0] pwdata = 0;
  wire fb_clk, bias_en, ring_en, start, hold, sel_lo, sel_hi, mon_en, mon_clk, lock, cal_fail, mon_fail, pready, pslverr;
  wire [1:0] trim, ratio;
  wire [2:0] band;
  wire [4:0] mon_sel;
  wire [7:0] mon_code;
  wire [31:0] prdata;
  integer out, fb_mhz, target, cycle;

  asaro_ctrl dut ({connections});

  always #{half} ref_clk = ~ref_clk;

  // ring and divider at N = 12: 50 MHz at band 3 and the middle tap, 8 MHz either way at the taps
  always begin
    fb_mhz = 41 + 3 * band + (sel_hi ? 8 : 0) - (sel_lo ? 8 : 0);
    if (^{{band, sel_lo, sel_hi}} === 1'bx) fb_mhz = 50;
    #(500000 / fb_mhz) fb_free = ~fb_free;
  end
  wire fb_locked;
  assign #{FB_DELAY_PS} fb_locked = ref_clk;
  assign fb_clk = hold ? fb_free : fb_locked;

  // comparator: 0 and full scale in self-test, 50% duty, 45 degree spacing
  always @(posedge mon_clk) begin
    target = (mon_sel == 16) ? 0 : (mon_sel == 17) ? 255 : (mon_sel < 8) ? 128 : 64;
    mon_cmp <= #2000 (target >= mon_code);
  end

  initial begin
    out = $fopen("toggles.txt");
    #100000 rst_n = 1;
    fork
      begin
        wait (lock);
        wait (mon_en);
        wait (!mon_en);
        for (cycle = 0; cycle < {SETTLE_CYCLES}; cycle = cycle + 1) @(posedge ref_clk);
        #{half // 2};
        $fdisplay(out, "start %0t", $time);
        $dumpfile("toggles.vcd");
        $dumpvars(1, dut);
        #{CYCLES * PERIOD_PS};
        $dumpflush;
        $fdisplay(out, "stop %0t lock %b mon_en %b", $time, lock, mon_en);
        $fclose(out);
        $finish;
      end
      begin
        #{TIMEOUT_CYCLES * PERIOD_PS};
        $fdisplay(out, "timeout");
        $fclose(out);
        $finish;
      end
    join
  end
endmodule
"""


def run_icarus(netlist_path, ports, where):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    models = Path(spice.setting("PDK_ROOT")) / CELL_MODELS
    bench = Path(where) / "power_toggles.v"
    bench.write_text(toggle_bench(ports))
    # Combinational cells have no delay in the kit's functional models, and UNIT_DELAY gives the
    # flip-flops 1 ns, so the zero-delay clock tree can't race the data.
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "power_toggles", bench.name,
                       str(netlist_path), str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")]
    for command in (compile_command, ["vvp", "-n", "power_toggles"]):
        done = subprocess.run(command, cwd=where, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"{command[0]} failed: {done.stderr[-500:]}")
    check_run((Path(where) / "toggles.txt").read_text())
    return read_vcd((Path(where) / "toggles.vcd").read_text())


def check_run(text):
    """The testbench's own report: a window of exactly CYCLES periods, in lock with the monitor off."""
    words = text.split()
    if "timeout" in words:
        raise BenchError("the gate netlist did not lock and finish its monitor run in the plant")
    match = re.fullmatch(r"start (\d+)\s+stop (\d+) lock ([01xz]) mon_en ([01xz])\s*", text)
    if not match:
        raise BenchError(f"unparsed testbench report: {text.strip()!r}")
    start, stop, lock, mon_en = match.groups()
    if int(stop) - int(start) != CYCLES * PERIOD_PS:
        raise BenchError("the dumped window is not the set number of cycles")
    if lock != "1" or mon_en != "0":
        raise BenchError(f"lock is {lock} and mon_en {mon_en} at the end of the window")


def read_vcd(text):
    """Transitions between 0 and 1 of every bit in the dump, and its values at the start.

    Returns ({net: transitions}, {net: first value}). A bit that leaves or reaches x or z after the
    start fails, because its transitions can't be counted.
    """
    codes, header = {}, True
    for match in re.finditer(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(.+?)\s+\$end", text):
        size, code, name = int(match.group(1)), match.group(2), match.group(3).strip()
        bits = re.match(r"^(.*?)\s*\[(\d+):(\d+)\]$", name)
        if size > 1:
            if not bits:
                raise BenchError(f"vector {name} has no range")
            high, low = int(bits.group(2)), int(bits.group(3))
            step = -1 if high >= low else 1
            codes[code] = [net_name(f"{bits.group(1)}[{bit}]") for bit in range(high, low + step, step)]
        else:
            codes[code] = [net_name(name)]
    if not codes:
        raise BenchError("the dump declares no net")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise BenchError("the dump has no definitions")
    values, first, counts, unknown = {}, {}, {}, set()
    started = False
    for line in body[1].split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            if line.endswith("$end") and values:
                started = True
            continue
        if line.startswith("#"):
            if values:
                started = True
            continue
        if line[0] in "bB":
            bits, _, code = line[1:].partition(" ")
            code = code.strip()
        elif line[0] in "01xzXZ":
            bits, code = line[0], line[1:].strip()
        else:
            raise BenchError(f"unparsed dump line {line!r}")
        if code not in codes:
            raise BenchError(f"dump line for undeclared net {code!r}")
        names = codes[code]
        bits = bits.lower()
        fill = bits[0] if bits[0] in "xz" else "0"
        bits = bits.rjust(len(names), fill)[-len(names):]
        for name, bit in zip(names, bits):
            previous = values.get(name)
            if not started or previous is None:
                values[name] = bit
                first.setdefault(name, bit)
                continue
            if bit == previous:
                continue
            if bit in "01" and previous in "01":
                counts[name] = counts.get(name, 0) + 1
            else:
                unknown.add(name)
            values[name] = bit
    if not started:
        raise BenchError("the dump holds no value change after its start")
    if unknown:
        raise BenchError(f"nets go unknown in the window: {', '.join(sorted(unknown)[:5])}")
    return {name: counts.get(name, 0) for name in first}, first


# power

def clock_nets(instances, aliases, library):
    """Nets of the clock tree: the clock ports and every net that buffers or inverters drive from them."""
    tree = set(CLOCK_PORTS)
    grown = True
    while grown:
        grown = False
        for cell, _, pins in instances:
            entry = library[cell]
            if entry["flop"] or len(entry["inputs"]) != 1 or len(entry["outputs"]) != 1:
                continue
            (source,), (output,) = entry["inputs"], entry["outputs"]
            if source in pins and output in pins and resolve(pins[source], aliases) in tree:
                net = resolve(pins[output], aliases)
                if net not in tree:
                    tree.add(net)
                    grown = True
    return tree


def logic_power(ports, instances, aliases, library, energies, loads, toggles, vdd, seconds):
    """The logic's power in mW by part: switching, clock tree and flip-flop clocks, leakage, and inputs.

    Inputs are the nets of the input ports other than the clocks, charged by the blocks that drive them,
    so they are printed beside the logic's figure and not in it. The clock ports' nets are counted in the
    clock part, because in a netlist without a clock tree they carry every flip-flop's clock pin.
    """
    tree = clock_nets(instances, aliases, library)
    parts = {"switching": 0.0, "clock": 0.0, "leakage": 0.0, "inputs": 0.0}

    def transitions(net):
        net = resolve(net, aliases)
        if CONSTANT.match(net):
            return 0
        if net not in toggles:
            raise BenchError(f"net {net} is not in the dump")
        return toggles[net]

    for cell, name, pins in instances:
        entry, energy = library[cell], energies[cell]
        parts["leakage"] += energy["leak_nw"] * 1e-9
        outputs = [pin for pin in entry["outputs"] if pin in pins]
        if entry["flop"]:
            clock, _, _ = flop_setup(cell, entry)
            if clock not in pins:
                raise BenchError(f"flip-flop {name} has no clock")
            parts["clock"] += transitions(pins[clock]) / 2 * energy["clock_fj"] * 1e-15 / seconds
            events = max((transitions(pins[pin]) for pin in outputs), default=0)
            charge = sum(0.5 * loads[resolve(pins[pin], aliases)] * vdd ** 2 for pin in outputs)
            parts["switching"] += events * (energy["data_fj"] + charge) * 1e-15 / seconds
            continue
        for pin in outputs:
            net = resolve(pins[pin], aliases)
            if CONSTANT.match(net):
                continue
            joules = transitions(net) * (energy["internal_fj"].get(pin, 0.0) + 0.5 * loads[net] * vdd ** 2) * 1e-15
            parts["clock" if net in tree else "switching"] += joules / seconds
        # Clock tree synthesis adds buffers with no output as dummy loads. Their output follows their
        # input, and only their internal energy is drawn.
        idle = [pin for pin in entry["outputs"] if pin not in pins]
        if idle and entry["inputs"]:
            (source,) = entry["inputs"] if len(entry["inputs"]) == 1 else (None,)
            if source is None or source not in pins:
                raise BenchError(f"{name} has an open output and more than one input, so its toggles are unknown")
            net = resolve(pins[source], aliases)
            joules = sum(transitions(net) * energy["internal_fj"].get(pin, 0.0) for pin in idle) * 1e-15
            parts["clock" if net in tree else "switching"] += joules / seconds
    for port, direction in ports.items():
        if direction == "input":
            part = "clock" if port in CLOCK_PORTS else "inputs"
            parts[part] += transitions(port) * 0.5 * loads.get(port, 0.0) * vdd ** 2 * 1e-15 / seconds
    result = {f"{part}_mw": value * 1e3 for part, value in parts.items()}
    result["logic_mw"] = result["switching_mw"] + result["clock_mw"] + result["leakage_mw"]
    return result


# netlists

def synthesise(where):
    """asaro_ctrl through Yosys to the kit's cells at tt, without the low-power and probe cells."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not installed")
    liberty = Path(spice.setting("PDK_ROOT")) / LIBERTY
    netlist = Path(where) / "asaro_ctrl_synth.v"
    script = "\n".join([
        "read_slang " + " ".join(str(ROOT / "rtl" / name) for name in RTL) + " --top asaro_ctrl",
        "synth -top asaro_ctrl -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*",
        "opt_clean -purge",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "insbuf -buf sky130_fd_sc_hd__buf_1 A X",
        "opt_clean -purge",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]) + "\n"
    (Path(where) / "synth.ys").write_text(script)
    # abc hangs with a long TMPDIR and no TERM
    environment = dict(os.environ, TMPDIR="/tmp", TERM="dumb")
    done = subprocess.run(["yosys", "-q", "-l", "synth.log", "synth.ys"], cwd=where, capture_output=True, text=True,
                          env=environment)
    if done.returncode != 0 or not netlist.is_file():
        raise BenchError(f"yosys failed: {(done.stdout + done.stderr)[-500:]}")
    return netlist


def measure(source, work=None):
    where = spice.folder()
    vdd = float(spice.setting("SIGNOFF_VDD"))
    if source == "flow":
        paths = run_flow.flow_paths(Path(work or run_flow.WORK).resolve())
        netlist_path, spef_path = paths["results"] / "6_final.v", paths["results"] / "6_final.spef"
        for path in (netlist_path, spef_path):
            if not path.is_file():
                raise BenchError(f"no {path.name}: run the flow first (make flow)")
        wires = wire_caps(spef_path.read_text())
    else:
        netlist_path, wires = synthesise(where), None
    ports, instances, aliases = read_netlist(netlist_path.read_text())
    used = {cell for cell, _, _ in instances}
    library = liberty_cells((Path(spice.setting("PDK_ROOT")) / LIBERTY).read_text(), used)
    loads = net_loads(ports, instances, aliases, library, wires)
    energies, copy_count = characterise(library, typical_loads(instances, aliases, library, loads), vdd, where)
    toggles, _ = run_icarus(netlist_path, ports, where)
    if toggles.get("ref_clk") != 2 * CYCLES:
        raise BenchError(f"ref_clk made {toggles.get('ref_clk')} transitions in {CYCLES} cycles")
    result = logic_power(ports, instances, aliases, library, energies, loads, toggles, vdd, CYCLES * PERIOD_PS * 1e-12)
    result.update({"cells": len(instances), "cell_types": len(used), "copies": copy_count, "cycles": CYCLES,
                   "transitions_per_cycle": sum(toggles.values()) / CYCLES})
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", choices=("flow", "synth"), default="flow",
                        help="the flow's routed netlist with its SPEF, or a Yosys netlist with estimated wires")
    parser.add_argument("--work", type=Path, default=run_flow.WORK, help="the flow's work folder")
    arguments = parser.parse_args()
    result = measure(arguments.netlist, arguments.work)
    for name in ("logic_mw", "switching_mw", "clock_mw", "leakage_mw", "inputs_mw"):
        print(f"{name} = {result[name]:.4g}")
    for name in ("cells", "cell_types", "copies", "cycles"):
        print(f"{name} = {result[name]}")
    print(f"transitions_per_cycle = {result['transitions_per_cycle']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError) as error:
        print(f"logic_power bench: {error}", file=sys.stderr)
        sys.exit(1)
