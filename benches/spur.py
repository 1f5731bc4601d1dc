"""Spur bench: reference spur from the ripple on vctrl in lock, with the oscillator gain at the locked band."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import bench, measure, spice, waves
from asaro.pump import charge
from phases import CURRENT, RELEASE, SETTLE

TARGET = 600e6
REFERENCE = 50e6
PERIOD = 1 / REFERENCE
FIRST = 5e-9
WARM_CYCLES = 2
OFFSET_CYCLES = 2
RIPPLE_CYCLES = 8
DELAYS = (-100e-12, 0.0, 100e-12)
# the ring's current at 600 MHz, and 5% either side of it for the gain
SPREAD = 0.05
RING_CYCLES = 10
RING_STEP = "20p"
# the hold driver's taps, which bound the window that calibration sees
TAPS = (5 / 18, 9 / 18, 13 / 18)
NOMINAL_GAIN = 300e6
TRIM_SCALE = (0.75, 1.0, 1.25, 1.5)
RING_INCLUDES = ["benches/sampler_load.sp", "spice/wires/ring_core_wires.spice", "spice/wires/phase_buffer_wires.spice"]
MIRROR_INCLUDES = ["spice/wires/bias_wires.spice", "spice/wires/vco_mirror_wires.spice"]
PUMP_INCLUDES = MIRROR_INCLUDES + ["spice/wires/pfd_wires.spice", "spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]


def ring(current):
    """Frequency, mean current and mean vring of the ring and its loaded buffers at two currents."""
    low, high = current * (1 - SPREAD), current * (1 + SPREAD)
    stop = SETTLE + (RING_CYCLES + 2) / TARGET
    nodes = "v(ph0) v(ph4) v(vring) i(vsense)"
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {RING_STEP} {stop:.6g} {SETTLE:.6g} {RING_STEP}", f"wrdata ring_low.txt {nodes}",
               f"alter iref dc = {high:.6g}",
               f"tran {RING_STEP} {stop:.6g} {SETTLE:.6g} {RING_STEP}", f"wrdata ring_high.txt {nodes}"]
    params = {"iring": f"{low:.6g}", "trel": RELEASE}
    spice.run("spur_ring", spice.deck("spur_ring", "benches/phases.sp", params, RING_INCLUDES, control))

    points = []
    for name in ("low", "high"):
        data = waves.read(spice.folder() / f"ring_{name}.txt")
        t, difference = data["time"], data["v(ph0)"] - data["v(ph4)"]
        first, last = measure.cycle_window(t, difference, 0.0, t[0], RING_CYCLES)
        window = waves.window(data, first, last)
        hertz = RING_CYCLES / (last - first)
        mean = lambda v: float(np.trapezoid(v, window["time"]) / (last - first))
        points.append((hertz, mean(window["i(vsense)"]), mean(window["v(vring)"])))
    return points


def mirror(vdd, vring):
    """Current into vring over the control window for every band, vring held at the ring's voltage."""
    control = ["set wr_singlescale", "set wr_vecnames"]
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
    control = ["set wr_singlescale", "set wr_vecnames"]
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

    # Oscillator gain: the ring's slope against current, times the mirror's slope at the lock point
    (f_low, i_low, v_low), (f_high, i_high, v_high) = ring(CURRENT[corner["name"]])
    slope = (f_high - f_low) / (i_high - i_low)
    if not slope > 0:
        raise measure.MeasureError("the ring does not speed up with current")
    current = i_low + (TARGET - f_low) / slope
    vring = float(np.interp(current, [i_low, i_high], [v_low, v_high]))
    band, vlock, transconductance = locked_band(mirror(vdd, vring), vdd, current, slope)
    gain = slope * transconductance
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
