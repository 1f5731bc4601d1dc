"""Ring bench: tuning over every band at both ends of the control window, pump non-overlap, start-up."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, measure, spice, waves  # noqa: E402
from asaro.ring_deck import (BIAS_POINTS, INCLUDES, INVERTERS, LEAD, MARGIN_FROM, PRELUDE, SCHEMATIC, SETTLE,  # noqa: E402,F401
                             START_RELEASE, STEP, SWITCHES, TUNING_RELEASE, estimate, frequency, keep, margins,
                             pump_switches, record, run_deck, thresholds, vth)

BANDS = range(8)
WINDOW = (0.5, 1.3)
# The tuning runs' frequency and margins are read in the steady state (30 ns after their early
# release). The start-up runs' margins are read from 10 ns after release, the release transient
# included. Both read the frequency from 30 ns after release.
# the low end of the window reads longer, so that a slow band 0 still gives three whole cycles
RUN = {"lo": 20e-9, "hi": 15e-9}
THREADS = 1


def tuning(band):
    """One band at both ends of the window, in one ngspice run."""
    control = list(PRELUDE)
    for level, volts in zip(("lo", "hi"), WINDOW):
        control += [f"alterparam vctrl_set={volts}", "reset", keep(), *estimate(),
                    f"tran {STEP} {TUNING_RELEASE + SETTLE + RUN[level]} {TUNING_RELEASE + SETTLE - LEAD} {STEP}",
                    record(f"ring_b{band}_{level}")]
    name = f"ring_b{band}"
    return name, spice.deck(name, "benches/ring.sp", {"trel": TUNING_RELEASE, "band": band}, INCLUDES, control)


def startup(band, volts, level):
    """Start released after the sequencer's hold."""
    return run_deck(f"ring_start_b{band}_{level}", band, volts, START_RELEASE, START_RELEASE + MARGIN_FROM,
                    START_RELEASE + SETTLE + RUN[level])


def main():
    corner = spice.corner()
    table = thresholds(pump_switches())
    # ten ngspice runs, one after another, the two long start-up runs first
    decks = [startup(7, WINDOW[1], "hi"), startup(0, WINDOW[0], "lo")] + [tuning(band) for band in BANDS]
    with ThreadPoolExecutor(THREADS) as pool:
        list(pool.map(lambda deck: spice.run(*deck, minutes=35), decks))

    figures = {}
    bands, worst, vring_max = [], {"n": np.inf, "p": np.inf}, 0.0
    for band in BANDS:
        pair = []
        for level in ("lo", "hi"):
            data = waves.read(spice.folder() / f"ring_b{band}_{level}.txt")
            start = TUNING_RELEASE + SETTLE
            hertz = frequency(data, start, f"band {band} at the window's {level} end")
            pair.append(hertz)
            figures[f"f_b{band}_{level}_mhz"] = hertz / 1e6
            run_margins = margins(data, table, corner["vdd"], start)
            figures[f"nonoverlap_b{band}_{level}_mv"] = min(run_margins.values()) * 1e3
            for kind, value in run_margins.items():
                worst[kind] = min(worst[kind], value)
            vring_max = max(vring_max, float(np.max(data["v(vring)"][data["time"] >= start])))
        bands.append(tuple(pair))

    for band, level in ((7, "hi"), (0, "lo")):
        data = waves.read(spice.folder() / f"ring_start_b{band}_{level}.txt")
        hertz = frequency(data, START_RELEASE + SETTLE, f"start-up at band {band}")
        figures[f"startup_b{band}_mhz"] = hertz / 1e6
        run_margins = margins(data, table, corner["vdd"], START_RELEASE + MARGIN_FROM)
        figures[f"nonoverlap_startup_b{band}_mv"] = min(run_margins.values()) * 1e3
        for kind, value in run_margins.items():
            worst[kind] = min(worst[kind], value)

    # The range ends come from the start-up runs, which release start after the sequencer's hold. The
    # tuning runs serve the overlap of adjacent bands and the margins.
    figures["f_low_mhz"] = figures["startup_b0_mhz"]
    figures["f_high_mhz"] = figures["startup_b7_mhz"]
    figures["band_overlap_pct"] = measure.band_overlap_pct(bands)
    figures["nonoverlap_n_mv"] = worst["n"] * 1e3
    figures["nonoverlap_p_mv"] = worst["p"] * 1e3
    figures["nonoverlap_mv"] = min(worst.values()) * 1e3
    figures["vring_max_v"] = vring_max
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("ring", main)
