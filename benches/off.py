"""Off bench: the whole analog IP's supply current with the bias and the ring disabled."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import bench, measure, spice, waves

REFERENCE_PERIOD = 20e-9
# a few reference cycles, so the detector's input stage switches as it does while the IP waits
CYCLES = 3
STOP = 2 * CYCLES * REFERENCE_PERIOD
STEP = "0.5n"
BLOCKS = ("bias", "pfd", "cp", "lpf", "vco_mirror", "ring_core", "phase_buffer", "divider", "monitor_det")
INCLUDES = ["benches/sampler_load.sp", "spice/asaro_phase.spice"] + [f"spice/wires/{block}_wires.spice" for block in BLOCKS]
COLUMNS = ["i(vdd)", "v(ref)", "v(xip.xclock.vring)", "v(xip.xclock.vctrl)"]


def figures(table):
    """Mean supply current over the last CYCLES reference cycles, and where vring and vctrl sit, in uA and V."""
    for column in ["time", *COLUMNS]:
        if column not in table:
            raise waves.WaveError(f"no column {column}")
    t = table["time"]
    if t[-1] - t[0] < 2 * CYCLES * REFERENCE_PERIOD * 0.99:
        raise measure.MeasureError(f"the run stops at {t[-1] * 1e9:.1f} ns, before {2 * CYCLES} reference cycles")
    if measure.crossings(t, table["v(ref)"], float(np.max(table["v(ref)"])) / 2, "rise").size < CYCLES:
        raise measure.MeasureError("the reference did not run while the IP was off")
    last = t >= t[-1] - CYCLES * REFERENCE_PERIOD
    # the mean over whole cycles on an uneven time grid
    supply = -np.trapezoid(table["i(vdd)"][last], t[last]) / (t[last][-1] - t[last][0])
    return {
        "supply_ua": float(supply) * 1e6,
        "vring_v": float(np.max(table["v(xip.xclock.vring)"][last])),
        "vctrl_v": float(np.max(table["v(xip.xclock.vctrl)"][last])),
    }


def main():
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(COLUMNS), f"tran {STEP} {STOP:g} 0 {STEP}",
               "wrdata off.txt " + " ".join(COLUMNS)]
    spice.run("off", spice.deck("off", "benches/off.sp", None, INCLUDES, control), minutes=20)
    for name, value in figures(waves.read(spice.folder() / "off.txt")).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("off", main)
