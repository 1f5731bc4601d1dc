"""Device ratings of the ring core and the phase buffers' inputs, from the node voltages over each device's terminals."""

import numpy as np

from asaro import spice
from asaro.measure import MeasureError
from asaro.netlist import cards

# The kit's device details give these for the 1.8 V FETs ("Operating Voltages where SPICE models are valid")
TERMINAL_MAX = 1.95
FORWARD_MAX = {"n": 0.3, "p": 0.1}
KINDS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
GROUNDS = {"0", "vss", "gnd"}


def _lines(text):
    """Netlist cards in lower case."""
    return [line.lower() for line in cards(text)]


def subcircuits(text):
    """Every .subckt in a netlist as name -> (ports, body lines)."""
    found, name = {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError("a .subckt line has no name")
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def instances(text, cell):
    """Instances of a subcircuit in a deck's top level as (name, nets)."""
    found, inside = [], False
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif not inside and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            if nets and nets[-1] == cell:
                found.append((words[0], nets[:-1]))
    return found


def flatten(cells, cell, prefix, nets, keep=None):
    """MOSFETs of a subcircuit instance as (path, kind, drain, gate, source, body) in the deck's node names.

    nets are the instance's connections; internal nodes become prefix.node, as ngspice names them.
    keep(device words) chooses the devices of this level; instances of the netlist's own
    subcircuits are expanded whole.
    """
    if cell not in cells:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise MeasureError(f"{prefix}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    where = dict(zip(ports, nets))

    def net(node):
        return node if node in GROUNDS else where.get(node, f"{prefix}.{node}")

    devices = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1]
        if model in KINDS:
            if len(positional) != 5:
                raise MeasureError(f"{prefix}.{words[0]}: a MOSFET needs four terminals")
            if keep is None or keep(positional[:4]):
                devices.append((f"{prefix}.{words[0]}", KINDS[model], *[net(node) for node in positional[:4]]))
        elif model in cells:
            devices += flatten(cells, model, f"{prefix}.{words[0]}", [net(node) for node in positional[:-1]])
    return devices


def ring_devices(netlist_text, deck_text, core="ring_core", buffer="phase_buffer"):
    """Every MOSFET of the ring core, and the input devices of every phase buffer, in a deck's node names."""
    cells = subcircuits(netlist_text)
    devices = []
    for name, nets in instances(deck_text, core):
        devices += flatten(cells, core, name, nets)
    if not devices:
        raise MeasureError(f"the deck holds no {core} with a MOSFET")
    inputs = set(cells.get(buffer, ([], []))[0][2:4])
    buffered = 0
    for name, nets in instances(deck_text, buffer):
        found = flatten(cells, buffer, name, nets, keep=lambda terminals: terminals[1] in inputs)
        if not found:
            raise MeasureError(f"{name} has no input device")
        devices += found
        buffered += 1
    if not buffered:
        raise MeasureError(f"the deck holds no {buffer}")
    return devices


def nodes(devices):
    """Vectors to save for the devices' terminals."""
    return sorted({f"v({node})" for device in devices for node in device[2:] if node not in GROUNDS and node != "vdd"})


def stress(data, devices, vdd, start):
    """Largest terminal voltage and forward body bias over the devices from start.

    Returns a dict: 'terminal' as (volts, device, pair, time) for the largest |Vgs|, |Vgd| or |Vds|, and
    'forward_n' and 'forward_p' as (volts, device, junction, time) for the largest forward bias of a
    body junction of each kind, negative where every junction stays reversed.
    """
    t = np.asarray(data["time"], dtype=float)
    keep = t >= start
    if keep.sum() < 2:
        raise MeasureError("the run holds no samples after the start of the read")
    t = t[keep]

    def volts(node):
        if node in GROUNDS:
            return np.zeros(t.size)
        if node == "vdd" and "v(vdd)" not in data:
            return np.full(t.size, vdd)
        key = f"v({node})"
        if key not in data:
            raise MeasureError(f"the run did not save {key}")
        values = np.asarray(data[key], dtype=float)[keep]
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{key} holds a value that is not a number")
        return values

    worst = {"terminal": (-np.inf, "", "", 0.0), "forward_n": (-np.inf, "", "", 0.0), "forward_p": (-np.inf, "", "", 0.0)}

    def offer(key, values, device, what):
        index = int(np.argmax(values))
        if values[index] > worst[key][0]:
            worst[key] = (float(values[index]), device, what, float(t[index]))

    for path, kind, drain, gate, source, body in devices:
        d, g, s, b = (volts(node) for node in (drain, gate, source, body))
        for what, values in (("gs", np.abs(g - s)), ("gd", np.abs(g - d)), ("ds", np.abs(d - s))):
            offer("terminal", values, path, what)
        if kind == "n":
            offer("forward_n", b - s, path, "bs")
            offer("forward_n", b - d, path, "bd")
        else:
            offer("forward_p", s - b, path, "sb")
            offer("forward_p", d - b, path, "db")
    for kind, name in (("forward_n", "NMOS"), ("forward_p", "PMOS")):
        if not worst[kind][1]:
            raise MeasureError(f"no {name} to rate")
    return worst


def deck_devices(deck, *extra):
    """ring_devices of a bench deck on the cells' netlist that signoff hands over, with extra netlists after it."""
    netlist = spice.setting("SIGNOFF_NETLIST")
    try:
        text = open(netlist).read()
    except OSError as error:
        raise spice.SimulationError(f"cannot read the cells' netlist {netlist}: {error}") from error
    text += "".join((spice.ROOT / path).read_text() for path in extra)
    return ring_devices(text, (spice.ROOT / deck).read_text())
