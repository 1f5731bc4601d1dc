"""Ring range ends: lowest band at the low hold tap and highest band at the high tap, after a start-up release."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, ratings, ring_deck, spice, taps, waves  # noqa: E402

# calibration measures the window at the hold driver's taps, so the range ends are read there
ENDS = {"low": (0, "low"), "high": (7, "high")}

# Start is held for 40 ns, not the sequencer's 32 reference cycles, to keep the bench short. Hold is
# high, so the band bias stays on its reference diode, and the run starts with vring at its running
# level (ring_deck), so the bias has settled by then. The frequency is read from 30 ns after release
# and the margins from 10 ns after it, so the release transient is in them.
RELEASE = 40e-9
SETTLE = ring_deck.SETTLE
MARGIN_FROM = ring_deck.MARGIN_FROM
# The low end reads for 25 ns, which holds three whole cycles down to 160 MHz. On the first bias
# band 0 ran so slowly at ss, -40 C and 1.71 V that 15 ns held only two.
RUN = {"low": 25e-9, "high": 15e-9}


def deck(end, vdd, extra=()):
    band, tap = ENDS[end]
    return ring_deck.run_deck(f"ring_ends_b{band}_{end}", band, taps.volts(tap, vdd), RELEASE, RELEASE + MARGIN_FROM,
                              RELEASE + SETTLE + RUN[end], extra)


def measure_end(data, table, vdd, end):
    """Frequency in MHz and least pump margin in mV of one range end."""
    band, _ = ENDS[end]
    hertz = ring_deck.frequency(data, RELEASE + SETTLE, f"band {band} at the {end} tap")
    worst = ring_deck.margins(data, table, vdd, RELEASE + MARGIN_FROM)
    return hertz / 1e6, min(worst.values()) * 1e3


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    table = ring_deck.thresholds(ring_deck.pump_switches())
    devices = ratings.deck_devices(ring_deck.DECK)
    decks = [deck(end, vdd, ratings.nodes(devices)) for end in ENDS]
    with ThreadPoolExecutor(1) as pool:
        list(pool.map(lambda item: spice.run(*item, minutes=20), decks))

    figures, worst = {}, {}
    for end, (band, _) in ENDS.items():
        data = waves.read(spice.folder() / f"ring_ends_b{band}_{end}.txt")
        mhz, margin = measure_end(data, table, vdd, end)
        figures[f"f_{end}_mhz"] = mhz
        figures[f"nonoverlap_{end}_mv"] = margin
        figures[f"vring_{end}_v"] = float(np.mean(data["v(vring)"][data["time"] >= RELEASE + SETTLE]))

        # device ratings from 10 ns after release, the release transient included
        for key, found in ratings.stress(data, devices, vdd, RELEASE + MARGIN_FROM).items():
            figures[f"{key}_{end}_v"] = found[0]
            if key not in worst or found[0] > worst[key][0]:
                worst[key] = (*found, end)
    figures["nonoverlap_mv"] = min(figures["nonoverlap_low_mv"], figures["nonoverlap_high_mv"])
    for key, (volts, device, what, when, end) in worst.items():
        figures[f"{key}_v"] = volts
        print(f"{key}: {device} {what} {volts:.3f} V at the {end} end, {(when - RELEASE) * 1e9:.2f} ns after release")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("ring_ends", main)
