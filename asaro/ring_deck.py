"""Runs of the mirror-fed ring deck (benches/ring.sp) and the pump margins read from them."""

import re
from pathlib import Path

import numpy as np

from asaro import measure, spice, waves

TARGET = 600e6
REFERENCE_PERIOD = 20e-9

# The sequencer holds start for 32 reference cycles. The margin in the release transient depends on
# where in its cycle the ring is released, and at ff band 0 read -12.7 mV after 16 cycles against
# +104.6 mV after 32, so the hold is part of the start-up figures.
START_CYCLES = 32
START_RELEASE = START_CYCLES * REFERENCE_PERIOD
# Hold is high through every run, so the band bias stays on its reference diode and settles from a
# release within tens of ns. A tuning run releases start 4 ns after the operating point, which the
# sequencer never does, and both kinds of run read the frequency from 30 ns after release.
TUNING_RELEASE = 4e-9
SETTLE = 30e-9
MARGIN_FROM = 10e-9
# The operating point has the ring stopped and vring 0.2 to 0.3 V above its running level, and once
# the ring runs that step kicks the band bias, which then takes 300 to 400 ns to recover. Two short
# runs estimate the running vring, each from an operating point held at the last estimate, and the
# measured run starts from the second.
ESTIMATE = 20e-9
ESTIMATES = 2
# waveforms are saved from a little before each read starts, so the first point lies ahead of it
LEAD = 2e-9
# 20 ps moved the frequency by under 0.1% against 10 ps in a design-time run at tt
STEP = "20p"

DECK = "benches/ring.sp"
# the phase outputs' next stages, for a deck that instantiates clock_loads
LOAD_INCLUDES = ["benches/sampler_load.sp", "benches/clock_loads.sp", "spice/asaro_phase.spice",
                 "spice/wires/divider_wires.spice", "spice/wires/monitor_det_wires.spice"]
INCLUDES = LOAD_INCLUDES + ["spice/wires/vco_mirror_wires.spice", "spice/wires/ring_core_wires.spice",
                            "spice/wires/phase_buffer_wires.spice"]
PRELUDE = ["set wr_singlescale", "set wr_vecnames"]

# stage k inverts the complement of stage k-1; its pumps are clocked by the other input
INVERTERS = {}
for stage in range(4):
    first, second = f"ph{(stage + 3) % 8}", f"ph{(stage + 7) % 8}"
    INVERTERS[f"a{stage}"] = (first, second)
    INVERTERS[f"b{stage}"] = (second, first)

SWITCHES = {"mn2": "n", "mn3": "n", "mp2": "p", "mp3": "p"}
# The sizes come from the schematic, which LVS ties to the layout, because an extracted core is flat
# and has no ring_inverter to read them from.
SCHEMATIC = spice.ROOT / "spice" / "ring_core.spice"
BIAS_POINTS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0]

NODES = [f"v(ph{k})" for k in range(8)] + ["v(vring)", "i(vsense)"] + [f"v(xring.vc{rail}_{name})" for name in INVERTERS for rail in "np"]


def pump_switches(netlist=SCHEMATIC):
    """Model, W, L and fingers of the four pump switches, read from the ring_inverter of the core's schematic."""
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+ring_inverter\b(.*?)^\.ends", text)
    if not body:
        raise spice.SimulationError(f"{netlist} has no ring_inverter")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].lower().lstrip("x")
        if name in SWITCHES:
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
            model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
            found[name] = (model, float(values["w"]), float(values["l"]), int(float(values.get("nf", 1))))
    if set(found) != set(SWITCHES):
        raise spice.SimulationError(f"ring_inverter lacks pump switches {sorted(set(SWITCHES) - set(found))}")
    return found


def thresholds(switches):
    """Constant-current threshold of each pump switch against its body bias, from a replica DC bench."""
    lines = ["* replica pump switches", "vgn gn 0 0", "vgp gp 0 0"]
    for name, (model, w, l, nf) in switches.items():
        if SWITCHES[name] == "n":
            lines += [f"vd_{name} d_{name} 0 0.05", f"vb_{name} b_{name} 0 0",
                      f"x{name} d_{name} gn 0 b_{name} {model} w={w} l={l} nf={nf}"]
        else:
            lines += [f"vd_{name} d_{name} 0 -0.05", f"vb_{name} b_{name} 0 0",
                      f"x{name} d_{name} gp 0 b_{name} {model} w={w} l={l} nf={nf}"]
    Path(spice.folder() / "replica.cir").write_text("\n".join(lines) + "\n")
    control = list(PRELUDE)
    for index, bias in enumerate(BIAS_POINTS):
        # body below an NMOS source and above a PMOS source is reverse bias, positive here
        for name in switches:
            control.append(f"alter vb_{name} dc={-bias if SWITCHES[name] == 'n' else bias}")
        control += ["dc vgn 0 1.8 0.002", f"wrdata replica_n{index}.txt " + " ".join(f"i(vd_{n})" for n in switches if SWITCHES[n] == "n"),
                    "dc vgp 0 -1.8 -0.002", f"wrdata replica_p{index}.txt " + " ".join(f"i(vd_{n})" for n in switches if SWITCHES[n] == "p")]
    spice.run("replica", spice.deck("replica", spice.folder() / "replica.cir", control=control))
    table = {name: [] for name in switches}
    for index, _ in enumerate(BIAS_POINTS):
        for kind, sweep in (("n", "v-sweep"), ("p", "v-sweep")):
            data = waves.read(spice.folder() / f"replica_{kind}{index}.txt", scale=sweep)
            gate = np.abs(data[sweep])
            for name, (model, w, l, nf) in switches.items():
                if SWITCHES[name] == kind:
                    table[name].append(measure.threshold(gate, np.abs(data[f"i(vd_{name})"]), w, l))
    return {name: np.array(values) for name, values in table.items()}


def vth(table, name, reverse_bias):
    return np.interp(reverse_bias, BIAS_POINTS, table[name])


def margins(data, table, vdd, start):
    """Least pump margin of each kind over the eight inverters, in volts, after start."""
    keep = data["time"] >= start
    node = {key: value[keep] for key, value in data.items()}
    vring = node["v(vring)"]
    worst = {"n": np.inf, "p": np.inf}
    for inverter, (first, second) in INVERTERS.items():
        clock, other = node[f"v({first})"], node[f"v({second})"]
        low, high = node[f"v(xring.vcn_{inverter})"], node[f"v(xring.vcp_{inverter})"]

        # NMOS pump: the discharge switch from ground, the recharge switch from the low rail in its own well
        source = np.minimum(low, 0.0)
        margin = measure.nonoverlap_margin(clock, other - source, vth(table, "mn2", 0.0), vth(table, "mn3", source - low))
        worst["n"] = min(worst["n"], margin)

        # PMOS pump: the charge switch with its well at vdd, the recharge switch in the high rail's well
        source = np.maximum(high, vring)
        margin = measure.nonoverlap_margin(vring - clock, source - other, vth(table, "mp2", vdd - vring), vth(table, "mp3", high - source))
        worst["p"] = min(worst["p"], margin)
    return worst


def keep(extra=()):
    """Keep only the recorded nodes in memory."""
    return "save " + " ".join([*NODES, *extra])


def record(name, extra=()):
    return f"wrdata {name}.txt " + " ".join([*NODES, *extra])


def estimate():
    """Control lines that set vring_ic to the running vring, from short runs with start high."""
    lines = []
    for _ in range(ESTIMATES):
        lines += [f"tran {STEP} {ESTIMATE:.6g}", f"meas tran vring_run avg v(vring) from={ESTIMATE / 2:.6g} to={ESTIMATE:.6g}",
                  "alterparam vring_ic=$&vring_run", "reset"]
    return lines


def run_deck(name, band, volts, release, read_from, stop, extra=()):
    """Deck of one ring run: band and control voltage, start released at release, saved from read_from."""
    extra = [node for node in extra if node not in NODES]
    control = [*PRELUDE, keep(extra), *estimate(), f"tran {STEP} {stop:.6g} {read_from - LEAD:.6g} {STEP}", record(name, extra)]
    params = {"trel": f"{release:.6g}", "band": band, "vctrl_set": f"{volts:.6g}"}
    return name, spice.deck(name, DECK, params, INCLUDES, control)


def frequency(data, start, run):
    try:
        return measure.differential_frequency(data["time"], data["v(ph0)"], data["v(ph4)"], start=start, min_cycles=3)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{run}: {error}") from None
