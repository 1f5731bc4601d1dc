"""Spur bench: reference spur from the ripple on vctrl in lock, with the oscillator gain at the locked band.

Band, trim and lock point come from the loop deck's calibration, which this bench runs on its own.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import bench, loop_deck, measure, spice, waves  # noqa: E402
from asaro.pump import charge  # noqa: E402
from asaro.ring_deck import PRELUDE  # noqa: E402
from model import package, startup  # noqa: E402
from model.package import PackageError  # noqa: E402

REFERENCE = 50e6
PERIOD = 1 / REFERENCE
FIRST = 5e-9
WARM_CYCLES = 2
OFFSET_CYCLES = 2
RIPPLE_CYCLES = 8
DELAYS = (-100e-12, 0.0, 100e-12)
PUMP_INCLUDES = ["spice/wires/bias_wires.spice", "spice/wires/vco_mirror_wires.spice", "spice/wires/pfd_wires.spice",
                 "spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]


def pump(params, delays, cycles, nodes):
    """One transient of the detector, pump and filter for each feedback delay, in one ngspice run."""
    stop = FIRST + (WARM_CYCLES + cycles) * PERIOD
    control = list(PRELUDE)
    for index, delay in enumerate(delays):
        control += [f"alterparam delay={delay:.6g}", "reset", f"tran 1p {stop:.6g} 0 20p", f"wrdata pump_{index}.txt {nodes}"]
    name = f"spur_pump_{cycles}"
    spice.run(name, spice.deck(name, "benches/spur.sp", params | {"period": PERIOD, "first": FIRST}, PUMP_INCLUDES, control))
    return [waves.read(spice.folder() / f"pump_{index}.txt") for index in range(len(delays))]


def cycle_start(cycle):
    """Each cycle's window opens a quarter period before its reference edge."""
    return FIRST + cycle * PERIOD - PERIOD / 4


def main():
    corner = spice.corner()
    vdd = corner["vdd"]

    # The logic's band and trim, and the lock point through the mirror's current, from the loop deck
    tuned = loop_deck.tuning(vdd, package.read())
    calibration = tuned["calibration"]
    band, trim = calibration["band"], calibration["trim"]
    vlock, gain, vring = tuned["vlock"], tuned["gain"], tuned["vring_lock"]
    slope, transconductance, current = tuned["hz_per_amp"], tuned["transconductance"], tuned["current"]
    params = {"trim": trim, "vlock": f"{vlock:.6g}", "band": band, "vring_lock": f"{vring:.6g}"}

    # Static offset: net charge per cycle at three feedback delays
    runs = pump(params, DELAYS, OFFSET_CYCLES, "i(vsense)")
    charges = []
    for data in runs:
        cycles = range(WARM_CYCLES, WARM_CYCLES + OFFSET_CYCLES)
        total = sum(charge(data["time"], data["i(vsense)"], cycle_start(cycle), cycle_start(cycle) + PERIOD) for cycle in cycles)
        charges.append(total / OFFSET_CYCLES)
    offset = measure.zero_charge_offset(DELAYS, charges)

    # Ripple in lock, with the feedback edge at the offset, so the net charge is zero
    (data,) = pump(params, [-offset], RIPPLE_CYCLES, "v(vctrl) i(vring)")
    start = cycle_start(WARM_CYCLES)
    ripple = measure.tone_amplitude(data["time"], data["v(vctrl)"], REFERENCE, start, RIPPLE_CYCLES)
    ripple_current = measure.tone_amplitude(data["time"], data["i(vring)"], REFERENCE, start, RIPPLE_CYCLES)

    figures = {
        "band": band,
        "vctrl_lock_v": vlock,
        "ring_ma_per_600mhz": current * 1e3,
        "ring_mhz_per_ma": slope / 1e9,
        "mirror_ma_per_v": transconductance * 1e3,
        "gain_mhz_per_v": gain / 1e6,
        "trim": trim,
        "charge_aligned_fc": charges[DELAYS.index(0.0)] * 1e15,
        "offset_ps": offset * 1e12,
        "ripple_uv": ripple * 1e6,
        "ripple_na": ripple_current * 1e9,
        "ref_spur_dbc": measure.sideband_dbc(gain, ripple, REFERENCE),
        "ref_spur_mirror_dbc": measure.sideband_dbc(slope, ripple_current, REFERENCE),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("spur", main, (PackageError, startup.CalibrationError))
