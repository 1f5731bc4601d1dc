"""Drift bench: calibrate the band at one end of -40 to 125 C, then find 600 MHz in its window at the other end."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, measure, spice, taps, waves  # noqa: E402
from model import package, startup  # noqa: E402
from model.package import PackageError  # noqa: E402

TARGET = 600e6
FREF = 50e6
RATIO = 12
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
OTHER = {"cold": "hot", "hot": "cold"}
BANDS = range(8)
THREADS = 2

# Every probe holds its band and tap from the operating point, releases start at 150 ns as the other
# ring benches do, and reads 14 ns from 100 ns after release, once the band bias's bypass has opened.
# A band set after the bypass has opened takes microseconds to settle through the band bias's
# low-pass, so a probe is never reused for a second band or tap.
RELEASE = 150e-9
SETTLE = 100e-9
READ = 14e-9
# step limits that read the bands as 20 to 25 ps do (design notes, vco_mirror)
STEP = {"tt": "33p", "ss": "33p", "ff": "25p"}
INCLUDES = ["benches/sampler_load.sp", "spice/wires/vco_mirror_wires.spice", "spice/wires/ring_core_wires.spice",
            "spice/wires/phase_buffer_wires.spice"]
NODES = ["v(ph0)", "v(ph4)", "v(vring)"]


def stimulus(band, tap, vdd):
    """Band bits and control voltage as static sources."""
    if band not in BANDS or tap not in taps.NAMES:
        raise ValueError(f"no band {band} or tap {tap}")
    levels = {f"b{bit}_src": vdd * ((band >> bit) & 1) for bit in range(3)}
    levels["vctl_src"] = taps.volts(tap, vdd)
    return "".join(f"v{node} {node} vss {value:.6g}\n" for node, value in levels.items())


def reading(data, name):
    """Frequency over the read window after release."""
    start = RELEASE + SETTLE
    piece = waves.window(data, start, start + READ)
    try:
        return measure.differential_frequency(piece["time"], piece["v(ph0)"], piece["v(ph4)"], min_cycles=3)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None


def simulate(name, band, tap, temp, vdd):
    folder = spice.folder()
    step = STEP[spice.corner()["name"]]
    (folder / f"{name}_stimulus.sp").write_text(stimulus(band, tap, vdd))
    stop = RELEASE + SETTLE + READ
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(NODES), f"tran {step} {stop:.6g} 0 {step}",
               f"wrdata {name}.txt " + " ".join(NODES), "rusage"]
    text = spice.deck(name, "benches/drift.sp", {"trel": RELEASE}, INCLUDES + [str(folder / f"{name}_stimulus.sp")], control)
    log = spice.run(name, spice.at_temperature(text, temp), minutes=20)
    spice.check_temperature(log, temp)
    return reading(waves.read(folder / f"{name}.txt"), name)


class Probes:
    """Settled frequencies at one end of the range, each band and tap run once, when first asked for."""

    def __init__(self, end, vdd, run=simulate):
        self.end, self.vdd, self.run = end, vdd, run
        self.found = {}

    def tap(self, volts):
        for name in taps.NAMES:
            if abs(volts - taps.volts(name, self.vdd)) < 1e-6:
                return name
        raise ValueError(f"{volts:.4f} V is not a hold tap at {self.vdd:g} V")

    def __call__(self, band, volts):
        """Frequency in Hz of a band at a hold tap, as the logic's search asks for it."""
        key = (band, self.tap(volts))
        if key not in self.found:
            hertz = self.run(f"drift_{self.end}_b{band}_{key[1]}", band, key[1], TEMPERATURES[self.end], self.vdd)
            if not (math.isfinite(hertz) and hertz > 0):
                raise measure.MeasureError(f"band {band} at the {key[1]} tap read {hertz} Hz at the {self.end} end")
            self.found[key] = hertz
        return self.found[key]


def calibrate(probes, counts):
    """The band that the logic's search keeps, and its trials as (band, count) in order.

    counts are the logic's timing parameters. A count that falls as the band rises would be a
    divider fault to the logic, and here means the probes are wrong, so it ends the bench.
    """
    band, trials, _ = startup.search(probes, taps.volts("mid", probes.vdd), counts, RATIO, FREF)
    ordered = sorted(dict(trials).items())
    for (lower, low_count), (upper, high_count) in zip(ordered, ordered[1:]):
        if high_count < low_count:
            raise measure.MeasureError(f"band {upper} counts {high_count}, below band {lower}'s {low_count}")
    return band, trials


def window_margin_pct(low, high):
    """Least distance of the target inside the window, as a share of the target; negative outside."""
    if not low < high:
        raise measure.MeasureError(f"the window does not rise from the low tap ({low / 1e6:.1f} MHz) to the high tap ({high / 1e6:.1f} MHz)")
    return min(high - TARGET, TARGET - low) / TARGET * 100


def main():
    vdd = spice.corner()["vdd"]
    counts = package.read()
    probes = {end: Probes(end, vdd) for end in TEMPERATURES}

    # the logic's search at each end, probes run as it asks for them
    with ThreadPoolExecutor(THREADS) as pool:
        searches = dict(zip(TEMPERATURES, pool.map(lambda end: calibrate(probes[end], counts), TEMPERATURES)))
    chosen = {end: searches[end][0] for end in TEMPERATURES}

    # the chosen band's window at the other end
    items = [(end, tap) for end in TEMPERATURES for tap in ("low", "high")]
    with ThreadPoolExecutor(THREADS) as pool:
        list(pool.map(lambda item: probes[OTHER[item[0]]](chosen[item[0]], taps.volts(item[1], vdd)), items))

    figures = {}
    for end in TEMPERATURES:
        band = chosen[end]
        for trial, counted in dict(searches[end][1]).items():
            figures[f"count_{end}_b{trial}"] = counted
            figures[f"mid_{end}_b{trial}_mhz"] = probes[end].found[trial, "mid"] / 1e6
        low = probes[OTHER[end]].found[band, "low"]
        high = probes[OTHER[end]].found[band, "high"]
        figures[f"band_{end}"] = band
        figures[f"low_{end}_to_{OTHER[end]}_mhz"] = low / 1e6
        figures[f"high_{end}_to_{OTHER[end]}_mhz"] = high / 1e6
        figures[f"margin_{end}_to_{OTHER[end]}_pct"] = window_margin_pct(low, high)
    figures["drift_margin_pct"] = min(figures[f"margin_{end}_to_{OTHER[end]}_pct"] for end in TEMPERATURES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("drift", main, errors=(ValueError, PackageError, startup.CalibrationError))
