"""Bias start-up from the enable edge, output currents into their consumers, and supply current on and off."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import bench, measure, spice, waves

ENABLE_AT = 100e-9
STOP = 3.1e-6
FINAL = 100e-9
SETTLED = 0.05

# A tenth of the nominal 50 uA, far above any leakage, so a bias that never started raises
STARTED = 5e-6

# ends and middle of the temperature range, each in its own run
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 125.0}

# drain current of the beta multiplier's diode, whose share is subtracted at the fold
BETA = "@m.xbias.xmbn1.msky130_fd_pr__nfet_01v8[id]"
COLUMNS = ["v(en)", "i(vsense_vco)", "i(vsense_mon)", "i(vdd)", BETA]



def figures(table, vdd):
    """Start-up time, settled currents and the supply current before the enable edge, in ns, uA and nA."""
    for column in ["time", *COLUMNS]:
        if column not in table:
            raise waves.WaveError(f"no column {column}")
    t = table["time"]
    i_vco = table["i(vsense_vco)"]
    supply = -table["i(vdd)"]

    enabled = measure.crossings(t, table["v(en)"], vdd / 2, "rise")[0]
    last = t >= t[-1] - FINAL
    off = (t > ENABLE_AT / 2) & (t < ENABLE_AT - 5e-9)
    if not np.any(off):
        raise measure.MeasureError("no samples before the enable edge")
    final = float(np.mean(i_vco[last]))
    if not final > STARTED:
        raise measure.MeasureError(f"i_vco settles at {final * 1e6:.3g} uA, so the bias did not start")
    settled = measure.settling(t, i_vco, final, SETTLED * final, enabled)
    return {
        "start_ns": (settled - enabled) * 1e9,
        "i_vco_ua": final * 1e6,
        "i_mon_ua": float(np.mean(table["i(vsense_mon)"][last])) * 1e6,
        "i_beta_ua": float(np.mean(table[BETA.lower()][last])) * 1e6,
        "supply_ua": float(np.mean(supply[last])) * 1e6,
        "off_na": float(np.mean(supply[off])) * 1e9,
    }


def simulate(name, temp, vdd):
    data = f"{name}.txt"
    control = [
        "save " + " ".join(COLUMNS),
        f"tran 0.5n {STOP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} " + " ".join(COLUMNS),
    ]
    text = spice.deck(name, "benches/bias.sp", {"enable_at": f"{ENABLE_AT:g}"}, ["spice/wires/bias_wires.spice"], control)
    if temp is None:
        spice.run(name, text)
    else:
        spice.check_temperature(spice.run(name, spice.at_temperature(text, temp)), temp)
    return figures(waves.read(spice.folder() / data), vdd)


def ratios(found):
    """i_vco and the beta multiplier's current at 125 C over -40 C."""
    return {
        "i_vco_ratio": found["hot"]["i_vco_ua"] / found["cold"]["i_vco_ua"],
        "i_beta_ratio": found["hot"]["i_beta_ua"] / found["cold"]["i_beta_ua"],
    }


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    found = {label: simulate(f"bias_{label}", temp, vdd) for label, temp in TEMPERATURES.items()}
    same = [label for label, temp in TEMPERATURES.items() if temp == corner["temp"]]
    own = found[same[0]] if same else simulate("bias", None, vdd)

    print(f"start_ns = {own['start_ns']:.1f}")
    for key in ["i_vco_ua", "i_mon_ua", "i_beta_ua", "supply_ua"]:
        print(f"{key} = {own[key]:.2f}")
    print(f"off_na = {own['off_na']:.3f}")
    for label, values in found.items():
        print(f"start_{label}_ns = {values['start_ns']:.1f}")
        print(f"i_vco_{label}_ua = {values['i_vco_ua']:.2f}")
        print(f"i_beta_{label}_ua = {values['i_beta_ua']:.3f}")
    for key, value in ratios(found).items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    bench.run("bias", main)
