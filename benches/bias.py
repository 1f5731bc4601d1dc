"""Bias start-up from the enable edge, output currents into their consumers, and supply current on and off."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import measure, spice, waves

ENABLE_AT = 100e-9
STOP = 3.1e-6
FINAL = 100e-9
SETTLED = 0.05

# A tenth of the nominal 50 uA, far above any leakage, so a bias that never started raises
STARTED = 5e-6


def main():
    corner = spice.corner()
    name = "bias"
    data = f"{name}.txt"
    control = [
        f"tran 0.5n {STOP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(en) i(vsense_vco) i(vsense_mon) i(vdd)",
    ]
    spice.run(name, spice.deck(name, "benches/bias.sp", {"enable_at": f"{ENABLE_AT:g}"}, ["spice/wires/bias_wires.spice"], control))

    table = waves.read(spice.folder() / data)
    t = table["time"]
    i_vco = table["i(vsense_vco)"]
    i_mon = table["i(vsense_mon)"]
    supply = -table["i(vdd)"]

    enabled = measure.crossings(t, table["v(en)"], corner["vdd"] / 2, "rise")[0]
    last = t >= t[-1] - FINAL
    off = (t > ENABLE_AT / 2) & (t < ENABLE_AT - 5e-9)
    if not np.any(off):
        raise measure.MeasureError("no samples before the enable edge")
    final = float(np.mean(i_vco[last]))
    if not final > STARTED:
        raise measure.MeasureError(f"i_vco settles at {final * 1e6:.3g} uA, so the bias did not start")
    settled = measure.settling(t, i_vco, final, SETTLED * final, enabled)

    print(f"start_ns = {(settled - enabled) * 1e9:.1f}")
    print(f"i_vco_ua = {final * 1e6:.2f}")
    print(f"i_mon_ua = {np.mean(i_mon[last]) * 1e6:.2f}")
    print(f"supply_ua = {np.mean(supply[last]) * 1e6:.2f}")
    print(f"off_na = {np.mean(supply[off]) * 1e9:.3f}")


if __name__ == "__main__":
    main()
