"""Drift bench: calibrate the band at one end of -40 to 125 C, then find 600 MHz in its window at the other end."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, measure, spice, waves  # noqa: E402

TARGET = 600e6
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
OTHER = {"cold": "hot", "hot": "cold"}
BANDS = range(8)
# the hold driver's ladder taps, as calibration uses them
TAPS = {"low": 5 / 18, "mid": 9 / 18, "high": 13 / 18}

# Start is held for 150 ns, and the first reading comes 100 ns after release, once the band bias's
# bypass has opened. Each slot is read for 14 ns (four periods at 290 MHz), after 5 ns for a new band and 12 ns for a new tap,
# because a tap step moves the fine current by up to 2 mA and the ring then takes about 10 ns to settle.
RELEASE = 150e-9
SETTLE = 100e-9
READ = 14e-9
BAND_SETTLE = 5e-9
TAP_SETTLE = 12e-9
EDGE = 100e-12
# 25 ps read the same band frequencies as 20 ps within 0.1% at tt (design notes, vco_mirror)
STEP = "25p"
INCLUDES = ["benches/sampler_load.sp", "spice/wires/vco_mirror_wires.spice", "spice/wires/ring_core_wires.spice",
            "spice/wires/phase_buffer_wires.spice"]
NODES = ["v(ph0)", "v(ph4)", "v(vring)"]
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


def schedule(slots):
    """Start of each slot's stimulus, and start and end of its reading."""
    changes, spans = [], []
    reading = RELEASE + SETTLE
    for index, (band, tap) in enumerate(slots):
        if index:
            change = spans[-1][1]
            changes.append(change)
            reading = change + (TAP_SETTLE if tap != slots[index - 1][1] else BAND_SETTLE)
        spans.append((reading, reading + READ))
    return changes, spans


def stimulus(slots, vdd):
    """Band bits and control voltage as piecewise-linear sources, one (band, tap) a slot."""
    if not slots:
        raise ValueError("no slots")
    levels = {"b0_src": [], "b1_src": [], "b2_src": [], "vctl_src": []}
    for band, tap in slots:
        if band not in BANDS or tap not in TAPS:
            raise ValueError(f"no band {band} or tap {tap}")
        for bit in range(3):
            levels[f"b{bit}_src"].append(vdd * ((band >> bit) & 1))
        levels["vctl_src"].append(TAPS[tap] * vdd)

    changes, _ = schedule(slots)
    lines = []
    for node, values in levels.items():
        points = [(0.0, values[0])]
        for k, edge in enumerate(changes, start=1):
            points += [(edge, values[k - 1]), (edge + EDGE, values[k])]
        text = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        lines.append(f"v{node} {node} vss pwl({text})")
    return "\n".join(lines) + "\n"


def at_temperature(text, temp):
    """The deck with its temperature set after signoff's header, whose own .temp it overrides."""
    if ".control" not in text:
        raise ValueError("the deck has no control section")
    return text.replace(".control", f".temp {temp:g}\n.control", 1)


def check_temperature(log, temp):
    found = [float(value) for value in TEMPERATURE_LINE.findall(log)]
    if not found:
        raise spice.SimulationError("the log does not say at which temperature it ran")
    if any(abs(value - temp) > 1e-6 for value in found):
        raise spice.SimulationError(f"the run was at {found[0]:g} C, not {temp:g} C")


def simulate(name, slots, temp, vdd):
    folder = spice.folder()
    (folder / f"{name}_stimulus.sp").write_text(stimulus(slots, vdd))
    _, spans = schedule(slots)
    stop = spans[-1][1]
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop:.6g} 0 {STEP}", f"wrdata {name}.txt " + " ".join(NODES)]
    text = spice.deck(name, "benches/drift.sp", {"trel": RELEASE}, INCLUDES + [str(folder / f"{name}_stimulus.sp")], control)
    log = spice.run(name, at_temperature(text, temp), minutes=20)
    check_temperature(log, temp)
    data = waves.read(folder / f"{name}.txt")
    return slot_frequencies(data, spans, name)


def slot_frequencies(data, spans, name):
    found = []
    for start, stop in spans:
        piece = waves.window(data, start, stop)
        try:
            found.append(measure.differential_frequency(piece["time"], piece["v(ph0)"], piece["v(ph4)"], min_cycles=3))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}, {start * 1e9:.0f} to {stop * 1e9:.0f} ns: {error}") from None
    return found


def pick_band(mid):
    """The band whose mid-tap frequency is nearest the target, the lower one on a tie."""
    if not mid:
        raise measure.MeasureError("no band was measured")
    return min(sorted(mid), key=lambda band: abs(mid[band] - TARGET))


def window_margin_pct(low, high):
    """Least distance of the target inside the window, as a share of the target; negative outside."""
    if not low < high:
        raise measure.MeasureError(f"the window does not rise from the low tap ({low / 1e6:.1f} MHz) to the high tap ({high / 1e6:.1f} MHz)")
    return min(high - TARGET, TARGET - low) / TARGET * 100


def main():
    vdd = spice.corner()["vdd"]

    # calibration at each end: every band at the middle tap
    with ThreadPoolExecutor(2) as pool:
        scans = dict(zip(TEMPERATURES, pool.map(
            lambda end: simulate(f"drift_search_{end}", [(band, "mid") for band in BANDS], TEMPERATURES[end], vdd), TEMPERATURES)))
    chosen = {end: pick_band(dict(zip(BANDS, scans[end]))) for end in TEMPERATURES}

    # The chosen band's window at the other end, each tap in its own run. A tap read after another
    # slot in the same run came out up to 1.5% off, because the step in vring reaches the band bias.
    def check(item):
        end, tap = item
        return simulate(f"drift_check_{end}_{tap}", [(chosen[end], tap)], TEMPERATURES[OTHER[end]], vdd)[0]

    items = [(end, tap) for end in TEMPERATURES for tap in ("low", "high")]
    with ThreadPoolExecutor(2) as pool:
        readings = dict(zip(items, pool.map(check, items)))
    checks = {end: (readings[end, "low"], readings[end, "high"]) for end in TEMPERATURES}

    figures = {}
    for end in TEMPERATURES:
        band = chosen[end]
        low, high = checks[end]
        figures[f"band_{end}"] = band
        figures[f"mid_{end}_mhz"] = scans[end][band] / 1e6
        figures[f"low_{end}_to_{OTHER[end]}_mhz"] = low / 1e6
        figures[f"high_{end}_to_{OTHER[end]}_mhz"] = high / 1e6
        figures[f"margin_{end}_to_{OTHER[end]}_pct"] = window_margin_pct(low, high)
    figures["drift_margin_pct"] = min(figures[f"margin_{end}_to_{OTHER[end]}_pct"] for end in TEMPERATURES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("drift", main, errors=(ValueError,))
