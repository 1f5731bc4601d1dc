"""Core bench: start-up of the ring core alone, fed from a kit PMOS at the ring's lowest and highest currents."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, measure, ratings, spice, taps, waves  # noqa: E402
from asaro.ring_deck import PRELUDE  # noqa: E402

BENCH = "benches/core.sp"
# the phase buffers are loads here, so their schematic comes in with the bench
INCLUDES = ["spice/phase_buffer.spice", "benches/sampler_load.sp"]

# The ring's lowest and highest currents are the mirror's at the corner: band 0 at the hold driver's
# low tap and band 7 at its high tap, into vring held at the source's drain voltage. The ring core's
# configuration lists only the core, so the bias and mirror come in from their schematics.
MIRROR = "benches/core_mirror.sp"
MIRROR_INCLUDES = ["spice/bias.spice", "spice/vco_mirror.spice", "spice/wires/bias_wires.spice",
                   "spice/wires/vco_mirror_wires.spice"]
ENDS = {"low": (0, "low"), "high": (7, "high")}
VRING = 1.0
RELEASE = 5e-9
RUN = 150e-9
FINAL = 30e-9
# ratings are read as in ring_ends, from this long after release
RATED_FROM = 10e-9
STEP = "20p"
SPACING_TOLERANCE_DEG = 10.0
PERIOD_TOLERANCE = 0.02


def source_line(bench=BENCH):
    """The bench's current-source device, with its drain renamed for the replica."""
    text = (spice.ROOT / bench).read_text()
    found = re.search(r"(?im)^xsource\s+vring\s+(.*)$", text)
    if not found:
        raise spice.SimulationError(f"{bench} has no xsource on vring")
    return f"xsource drain {found.group(1)}"


def gate_for_current(vgate, current, target):
    """Gate voltage at which the source gives the target current, interpolated in a sweep."""
    vgate, current = measure._arrays(vgate, current)
    if not np.all(np.diff(vgate) > 0):
        raise measure.MeasureError("the gate sweep must rise")
    if not current.min() <= target <= current.max():
        raise measure.MeasureError(f"{target * 1e3:.3g} mA is outside the swept {current.min() * 1e3:.3g} to {current.max() * 1e3:.3g} mA")
    order = np.argsort(current)
    return float(np.interp(target, current[order], vgate[order]))


def settle_time(time, phases, release, final=FINAL, tolerance_deg=SPACING_TOLERANCE_DEG, period_tolerance=PERIOD_TOLERANCE):
    """Seconds from release to the first cycle of ph0 after which every cycle is good.

    A good cycle has each of ph1 to ph7 rising once, in order, each adjacent spacing (ph7 to the
    next ph0 included) within 45 degrees by tolerance_deg, and its period within period_tolerance
    of the final period, the median over the last `final` seconds.
    """
    if len(phases) != 8:
        raise measure.MeasureError(f"{len(phases)} phases, not 8")
    time, *phases = measure._time(time, *phases)
    measure._check_start(time, release)
    tail = time >= time[-1] - final
    levels = []
    for index, phase in enumerate(phases):
        low, high = phase[tail].min(), phase[tail].max()
        if high - low < 0.1:
            raise measure.MeasureError(f"ph{index} swings only {high - low:.3g} V at the end: the ring stopped")
        levels.append((low + high) / 2)
    rises = [measure._edges(time, phase, level, "rise", start=release) for phase, level in zip(phases, levels)]
    first = rises[0]
    final_periods = np.diff(first[first >= time[-1] - final])
    if final_periods.size < 3:
        raise measure.MeasureError(f"{final_periods.size} whole cycles of ph0 at the end, fewer than 3")
    period = float(np.median(final_periods))

    good = []
    for begin, end in zip(first[:-1], first[1:]):
        edges = [begin]
        for rise in rises[1:]:
            inside = rise[(rise >= begin) & (rise < end)]
            if inside.size != 1:
                break
            edges.append(inside[0])
        else:
            edges.append(end)
            spacings = np.diff(edges) * 360.0 / (end - begin)
            in_order = np.all(np.diff(edges) > 0)
            good.append(bool(in_order and np.all(np.abs(spacings - 45.0) <= tolerance_deg)
                             and abs(end - begin - period) <= period_tolerance * period))
            continue
        good.append(False)
    if not good or not good[-1]:
        raise measure.MeasureError("the last cycle is not in order, so the ring never settled")
    bad = [index for index, value in enumerate(good) if not value]
    start = first[bad[-1] + 1] if bad else first[0]
    return float(start - release)


def worse(*values):
    """The longer of the settling times."""
    if not values:
        raise measure.MeasureError("no settling time")
    return max(values)


def mirror_currents(vdd):
    """The mirror's current into vring at each end, in amperes, from one DC run."""
    control = list(PRELUDE)
    for level, (band, tap) in ENDS.items():
        control += [f"alterparam band={band}", f"alterparam vctrl_set={taps.volts(tap, vdd):.6g}", "reset", "op",
                    f"let i_{level} = i(vring)", f"print i_{level}"]
    log = spice.run("core_mirror", spice.deck("core_mirror", MIRROR, {"vring_set": VRING}, MIRROR_INCLUDES, control))
    return [ring_current(log, level) for level in ENDS]


def ring_current(log, level):
    """The current a mirror run printed for one end; it must flow into vring."""
    found = spice.values(log)
    if f"i_{level}" not in found:
        raise spice.SimulationError(f"the mirror run printed no current for the {level} end")
    current = found[f"i_{level}"]
    if not current > 0:
        raise measure.MeasureError(f"the mirror gives {current * 1e3:.3g} mA at the {level} end, not a current into vring")
    return current


def gate_bias(targets):
    """Gate voltages for the target currents, from a DC sweep of the source with its drain at VRING."""
    lines = ["* current source replica", "vdd vdd 0 {vdd}", "vgate gate 0 0", f"vdrain drain 0 {VRING}", source_line()]
    replica = spice.folder() / "source.cir"
    replica.write_text("\n".join(lines) + "\n")
    control = [*PRELUDE, "dc vgate 0 1.8 0.002", "wrdata source.txt i(vdrain)"]
    spice.run("source", spice.deck("source", replica, control=control))
    data = waves.read(spice.folder() / "source.txt", scale="v-sweep")
    # current flows from the source into vdrain, which ngspice reports as positive
    return [gate_for_current(data["v-sweep"], data["i(vdrain)"], target) for target in targets]


def startup(level, vgate, extra=()):
    nodes = [f"v(ph{k})" for k in range(8)] + ["i(vdd)", "v(vring)"]
    nodes += [node for node in extra if node not in nodes]
    control = [*PRELUDE, f"tran {STEP} {RELEASE + RUN} 0 {STEP}", f"wrdata core_{level}.txt " + " ".join(nodes)]
    name = f"core_{level}"
    return name, spice.deck(name, BENCH, {"vgate": f"{vgate:.4f}", "trel": RELEASE}, INCLUDES, control)


def main():
    corner = spice.corner()
    targets = mirror_currents(corner["vdd"])
    gates = gate_bias(targets)
    devices = ratings.deck_devices(BENCH, "spice/phase_buffer.spice")
    decks = [startup(level, gate, ratings.nodes(devices)) for level, gate in zip(("low", "high"), gates)]
    with ThreadPoolExecutor(1) as pool:
        list(pool.map(lambda deck: spice.run(*deck, minutes=20), decks))

    figures, worst = {}, {}
    times = []
    for level, gate, target in zip(("low", "high"), gates, targets):
        data = waves.read(spice.folder() / f"core_{level}.txt")
        phases = [data[f"v(ph{k})"] for k in range(8)]
        settle = settle_time(data["time"], phases, RELEASE)
        times.append(settle)
        tail = data["time"] >= data["time"][-1] - FINAL
        figures[f"settle_{level}_ns"] = settle * 1e9
        figures[f"f_{level}_mhz"] = measure.frequency(data["time"], data["v(ph0)"], float(np.mean(data["v(ph0)"][tail])), start=data["time"][-1] - FINAL, min_cycles=3) / 1e6
        figures[f"vring_{level}_v"] = float(np.mean(data["v(vring)"][tail]))
        figures[f"vgate_{level}_v"] = gate
        figures[f"iring_{level}_ma"] = target * 1e3

        # device ratings from 10 ns after release, the start-up included
        for key, found in ratings.stress(data, devices, corner["vdd"], RELEASE + RATED_FROM).items():
            figures[f"{key}_{level}_v"] = found[0]
            if key not in worst or found[0] > worst[key][0]:
                worst[key] = (*found, level)
    figures["settle_ns"] = worse(*times) * 1e9
    for key, (volts, device, what, when, level) in worst.items():
        figures[f"{key}_v"] = volts
        print(f"{key}: {device} {what} {volts:.3f} V at the {level} current, {(when - RELEASE) * 1e9:.2f} ns after release")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("core", main)
