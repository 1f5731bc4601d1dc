"""Ring range ends: lowest band at the low hold tap and highest band at the high tap, after a start-up release."""

import importlib.util
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from asaro import bench, measure, spice, waves  # noqa: E402

spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

# The hold driver's ladder puts the taps at 5/18, 9/18 and 13/18 of vdd, and calibration measures
# the window at those taps, so the range ends are read there rather than at a fixed 0.5 and 1.3 V.
LOW_TAP = 5 / 18
HIGH_TAP = 13 / 18
ENDS = {"low": (0, LOW_TAP), "high": (7, HIGH_TAP)}

# Start is held for 150 ns, not the sequencer's 32 reference cycles, to keep the bench short. The
# frequency is read from 100 ns after release, once the band bias's bypass has opened, and the
# margins from 10 ns after release, so the release transient is in them. The band bias is still
# settling then, so both times belong to the figures' definition. At ss and 27 C band 7 read 0.15%
# higher after a 100 ns hold, and 0.3% higher from 20 ns after release.
RELEASE = 150e-9
SETTLE = 100e-9
MARGIN_FROM = 10e-9
# The low end reads for 25 ns, which holds three whole cycles down to 160 MHz. On the first bias
# band 0 ran so slowly at ss, -40 C and 1.71 V that 15 ns held only two.
RUN = {"low": 25e-9, "high": 15e-9}
STEP = "20p"


def deck(end, vdd):
    band, tap = ENDS[end]
    stop = RELEASE + SETTLE + RUN[end]
    control = ["set wr_singlescale", "set wr_vecnames", ring.keep(), f"tran {STEP} {stop} {RELEASE + MARGIN_FROM - ring.LEAD} {STEP}",
               ring.record(band, end, "_ends")]
    name = f"ring_ends_{end}"
    params = {"trel": RELEASE, "band": band, "vctrl_set": f"{tap * vdd:.6g}"}
    return name, spice.deck(name, "benches/ring.sp", params, ring.INCLUDES, control)


def measure_end(data, table, vdd, end):
    """Frequency in MHz and least pump margin in mV of one range end."""
    band, _ = ENDS[end]
    hertz = ring.frequency(data, RELEASE + SETTLE, f"band {band} at the {end} tap")
    worst = ring.margins(data, table, vdd, RELEASE + MARGIN_FROM)
    return hertz / 1e6, min(worst.values()) * 1e3


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    table = ring.thresholds(ring.pump_switches())
    decks = [deck(end, vdd) for end in ENDS]
    with ThreadPoolExecutor(len(decks)) as pool:
        list(pool.map(lambda item: spice.run(*item, minutes=20), decks))

    figures = {}
    for end, (band, _) in ENDS.items():
        data = waves.read(spice.folder() / f"ring_ends_b{band}_{end}.txt")
        mhz, margin = measure_end(data, table, vdd, end)
        figures[f"f_{end}_mhz"] = mhz
        figures[f"nonoverlap_{end}_mv"] = margin
        figures[f"vring_{end}_v"] = float(np.mean(data["v(vring)"][data["time"] >= RELEASE + SETTLE]))
    figures["nonoverlap_mv"] = min(figures["nonoverlap_low_mv"], figures["nonoverlap_high_mv"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("ring_ends", main)
