"""Spur bench: reference spur from the ripple on vctrl in lock, with the oscillator gain at the locked band."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import bench, measure, ring_deck, spice, waves
from asaro.pump import charge
from asaro.ring_deck import PRELUDE, TAPS, TARGET

REFERENCE = 50e6
PERIOD = 1 / REFERENCE
FIRST = 5e-9
WARM_CYCLES = 2
OFFSET_CYCLES = 2
RIPPLE_CYCLES = 8
DELAYS = (-100e-12, 0.0, 100e-12)
# The ring runs are the ring bench's tuning runs, read for 8 cycles from 100 ns after release, in
# pairs 50 mV either side of a control voltage. The first pair, about the middle tap in a middle band,
# gives the ring's frequency against its current for the band search, and serves as the lock pair
# too where the search keeps that band and its lock point falls inside the pair.
FIRST_BAND = 4
SPAN = 0.05
RING_CYCLES = 8
RING_RUN = 20e-9
NOMINAL_GAIN = 300e6
TRIM_SCALE = (0.75, 1.0, 1.25, 1.5)
MIRROR_INCLUDES = ["spice/wires/bias_wires.spice", "spice/wires/vco_mirror_wires.spice"]
PUMP_INCLUDES = MIRROR_INCLUDES + ["spice/wires/pfd_wires.spice", "spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]


def ring(label, points):
    """Frequency, ring current and vring of the mirror-fed ring at each (band, vctrl), two runs at a time."""
    start = ring_deck.TUNING_RELEASE + ring_deck.SETTLE
    decks = [ring_deck.run_deck(f"spur_{label}_b{band}_{index}", band, volts, ring_deck.TUNING_RELEASE, start, start + RING_RUN)
             for index, (band, volts) in enumerate(points)]
    with ThreadPoolExecutor(2) as pool:
        list(pool.map(lambda deck: spice.run(*deck, minutes=10), decks))
    found = []
    for (name, _), (band, volts) in zip(decks, points):
        data = waves.read(spice.folder() / f"{name}.txt")
        found.append(ring_deck.operating_point(data, start, RING_CYCLES, f"band {band} at {volts:.3f} V"))
    return found


def lock_point(volts, points, target=TARGET):
    """Lock point of a band from the ring at two control voltages.

    volts are the two control voltages and points the (frequency, current, vring) read at each. Returns
    the control voltage for the target, the gain in Hz/V, the ring's slope in Hz/A, the mirror's
    transconductance in A/V, and the ring's current and vring at the lock point, all by straight lines
    through the two runs.
    """
    (low, high), ((f_low, i_low, v_low), (f_high, i_high, v_high)) = volts, points
    if not high > low:
        raise measure.MeasureError("the ring runs must be in rising order of vctrl")
    gain = (f_high - f_low) / (high - low)
    transconductance = (i_high - i_low) / (high - low)
    if not gain > 0 or not transconductance > 0:
        raise measure.MeasureError("the ring does not speed up with vctrl")
    lock = low + (target - f_low) / gain
    share = (lock - low) / (high - low)
    return lock, gain, gain / transconductance, transconductance, i_low + share * (i_high - i_low), v_low + share * (v_high - v_low)


def mirror(vdd, vring):
    """Current into vring over the control window for every band, vring held at the ring's voltage."""
    control = list(PRELUDE)
    for band in range(8):
        control += [f"alterparam band={band}", "reset", f"dc vctl {TAPS[0] * vdd - 0.1:.4f} {TAPS[-1] * vdd + 0.1:.4f} 0.005",
                    f"wrdata mirror_b{band}.txt i(vring)"]
    params = {"vring_lock": f"{vring:.6g}", "vctrl_set": f"{vdd / 2:.6g}"}
    spice.run("spur_mirror", spice.deck("spur_mirror", "benches/spur_mirror.sp", params, MIRROR_INCLUDES, control))
    curves = []
    for band in range(8):
        data = waves.read(spice.folder() / f"mirror_b{band}.txt", scale="v-sweep")
        # the mirror sources current into the positive end of the holding source
        curves.append((data["v-sweep"], data["i(vring)"]))
    return curves


def locked_band(curves, vdd, current, slope):
    """The band nearest the target at the middle tap, as the search picks it, and its lock point.

    Returns the band, the control voltage at which it carries the ring's current for the target, and
    the mirror's transconductance there.
    """
    middle = TAPS[1] * vdd
    estimates = [TARGET + slope * (np.interp(middle, volts, amps) - current) for volts, amps in curves]
    band = int(np.argmin(np.abs(np.array(estimates) - TARGET)))
    volts, amps = curves[band]
    if np.any(np.diff(amps) <= 0):
        raise measure.MeasureError(f"the mirror's current does not rise with vctrl at band {band}")
    if not amps[0] <= current <= amps[-1]:
        raise measure.MeasureError(f"band {band} carries {amps[0] * 1e3:.2f} to {amps[-1] * 1e3:.2f} mA, not the ring's {current * 1e3:.2f} mA")
    lock = float(np.interp(current, amps, volts))
    if not TAPS[0] * vdd <= lock <= TAPS[-1] * vdd:
        raise measure.MeasureError(f"band {band} reaches the target at {lock:.3f} V, outside the hold driver's taps")
    near = np.abs(volts - lock) <= 0.05
    transconductance = np.polyfit(volts[near], amps[near], 1)[0]
    return band, lock, float(transconductance)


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

    # Band search: the ring's frequency against its current in a middle band, and every band's current
    # at the middle tap from the mirror with vring held where the ring ran
    middle = TAPS[1] * vdd
    volts = (middle - SPAN, middle + SPAN)
    found = lock_point(volts, ring("search", [(FIRST_BAND, value) for value in volts]))
    measured, (_, _, slope, _, current, vring) = FIRST_BAND, found
    curves = mirror(vdd, vring)
    band, vlock, _ = locked_band(curves, vdd, current, slope)

    # Gain: the mirror-fed ring either side of the lock point of that band. The pick is made again
    # with the ring's slope there, and a band that changes is measured once more.
    for _ in range(2):
        if not (band == measured and volts[0] <= found[0] <= volts[1]):
            volts = (vlock - SPAN, vlock + SPAN)
            measured, found = band, lock_point(volts, ring("lock", [(band, value) for value in volts]))
        vlock, gain, slope, transconductance, current, vring = found
        again, estimate, _ = locked_band(curves, vdd, current, slope)
        if again == band:
            break
        band, vlock = again, estimate
    else:
        raise measure.MeasureError(f"the band search moved to band {band} twice")
    if not TAPS[0] * vdd <= vlock <= TAPS[-1] * vdd:
        raise measure.MeasureError(f"band {band} reaches the target at {vlock:.3f} V, outside the hold driver's taps")
    trim = int(np.argmin([abs(scale * gain - NOMINAL_GAIN) for scale in TRIM_SCALE]))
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
    bench.run("spur", main)
