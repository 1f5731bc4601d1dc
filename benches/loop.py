"""Loop bench: the closed loop on transistors, from a preset band and vctrl with the reference 1 ns early."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import measure, spice, waves  # noqa: E402

TARGET = 600e6
REFERENCE_PERIOD = 20e-9
RATIO = 3
# Preset band at each corner, the one the search picks, the band nearest 600 MHz at the middle tap.
# With the bias that falls with temperature and the wider band step, the drift bench's middle-tap scan
# read 561.0, 607.5 and 654.4 MHz for bands 3, 4 and 5 at tt (scan at 27 C), 555.8 and 590.5 MHz
# for bands 6 and 7 at ss (125 C, band 7 the highest), and 536.9, 593.4 and 651.3 MHz for bands 0, 1 and 2 at ff (-40 C)
PRESET_BAND = {"tt": 4, "ss": 7, "ff": 1}
LEAD = 1e-9
# the plan's oscillator gain at lock, which the pump trim restores
NOMINAL_GAIN = 300e6
TRIM_SCALE = (0.75, 1.0, 1.25, 1.5)
# start falls 150 ns after the operating point, not after the sequencer's 32 cycles (640 ns), to keep
# the run within its budget; by then the band bias has settled from the ring's start closely enough
# that the taps' lock estimate lands within a few mV of the locked vctrl (design notes, loop)
START = 150e-9
# the mirror's bypass opens about 85 ns after start falls; the taps are read from 100 ns after it
TAPS_FROM = START + 100e-9
# nominal close; hold drops on the reference's falling edge within 10 ns of it
CLOSE = TAPS_FROM
# R times C1 of the filter, over which the hold driver pulls C1 toward the 0.9 V tap before hold drops
FILTER_TAU = 9e3 * 60e-12
STEP = "33p"
# 1.6 us closed, short of the plan's 3 us to keep within 30 minutes a corner: a 1 ns step overshoots
# by about 110 ps at tt and returns with the filter's zero, so 0.8 us held only 13 cycles within
# the tolerance (design notes, loop)
RUN = CLOSE + 1.6e-6
TOLERANCE = 100e-12
INCLUDES = ["benches/sampler_load.sp", "spice/asaro_phase.spice"] + [
    f"spice/wires/{block}_wires.spice" for block in ("bias", "pfd", "cp", "lpf", "vco_mirror", "ring_core", "phase_buffer", "divider")]


def run(name, params, stop, nodes):
    control = ["set wr_singlescale", "set wr_vecnames", f"tran {STEP} {stop} 0 {STEP}", f"wrdata {name}.txt " + " ".join(nodes)]
    spice.run(name, spice.deck(name, "benches/loop.sp", params, INCLUDES, control), minutes=55)
    return waves.read(spice.folder() / f"{name}.txt")


def ring_frequency(data, start):
    return measure.differential_frequency(data["time"], data["v(xclock.ph0)"], data["v(xclock.ph4)"], start=start, min_cycles=8)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    band = PRESET_BAND[corner["name"]]
    nodes = ["v(xclock.ph0)", "v(xclock.ph4)", "v(fb_clk)", "v(xclock.vctrl)"]

    # Tuning of the preset band on the three taps, pump idle and no reference, as calibration sees it
    base = {"band": band, "hold_level": 1, "thold": 1, "ref_on": 0, "tstart": START}
    taps = {"low": (0.5, {"low_tap": 1}), "mid": (0.9, {}), "high": (1.3, {"high_tap": 1})}
    probes = [(f"loop_{name}", base | {"vinit": level * vdd / 1.8, "vzero": level * vdd / 1.8} | extra) for name, (level, extra) in taps.items()]
    with ThreadPoolExecutor(len(probes)) as pool:
        low, mid, high = pool.map(lambda probe: run(*probe, CLOSE + 2 * REFERENCE_PERIOD, nodes), probes)
    volts = [float(np.mean(data["v(xclock.vctrl)"][data["time"] > TAPS_FROM])) for data in (low, mid, high)]
    hertz = [ring_frequency(data, TAPS_FROM) for data in (low, mid, high)]
    vlock, gain = lock_point(volts, hertz)
    trim = trim_code(gain)

    # The closed run's start, with hold left high: the same deck up to the moment hold drops, so its
    # feedback edges are those of the closed run. Its operating point differs from the mid-tap run's
    # (C1 and the trim), so the ring and divider start at another phase, and that run's feedback edges
    # sat 0.9 ns off the closed run's (design notes, loop). C1 starts high enough that the hold driver
    # has pulled it to the lock estimate by CLOSE.
    vzero = volts[1] + (vlock - volts[1]) * np.exp(CLOSE / FILTER_TAU)
    start = base | {"trim": trim, "vinit": 0.9 * vdd / 1.8, "vzero": vzero}
    before = run("loop_before", start, CLOSE + 2 * REFERENCE_PERIOD, nodes)
    edges = measure.crossings(before["time"], before["v(fb_clk)"], vdd / 2, "rise")
    target = edges[edges > CLOSE + 2e-9][0]

    # The same run closed: the reference 1 ns ahead of that feedback edge, and hold dropping on the
    # falling edge of the reference pulse before it, as the logic drops it. Hold keeps the pump idle
    # and the detector clear until then, so the detector's first edges are that reference edge and
    # the feedback edge 1 ns after it.
    thold = target - LEAD - REFERENCE_PERIOD / 2
    params = start | {"thold": thold, "ref_on": 1, "tref": (target - LEAD) % REFERENCE_PERIOD}
    closed = run("loop_closed", params, RUN, nodes + ["v(ref)", "v(xclock.vring)"])
    t = closed["time"]
    ref_edges = measure.crossings(t, closed["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, closed["v(fb_clk)"], vdd / 2, "rise")
    first_ref = ref_edges[ref_edges > thold][0]
    first_fb = fb_edges[fb_edges > first_ref - REFERENCE_PERIOD / 2][0]
    last = t >= t[-1] - 20 * REFERENCE_PERIOD
    figures = {
        "band": band,
        "f_mid_mhz": hertz[1] / 1e6,
        "gain_mhz_per_v": gain / 1e6,
        "trim": trim,
        "vctrl_start_v": vlock,
        "initial_error_ns": (first_fb - first_ref) * 1e9,
        "held_cycles": measure.lock_cycles(t, closed["v(ref)"], closed["v(fb_clk)"], vdd / 2, TOLERANCE),
        "f_lock_mhz": ring_frequency(closed, t[-1] - 20 * REFERENCE_PERIOD) / 1e6,
        "phase_error_ps": phase_error(ref_edges, fb_edges[-10:]) * 1e12,
        "vctrl_lock_v": float(np.mean(closed["v(xclock.vctrl)"][last])),
        "vring_lock_v": float(np.mean(closed["v(xclock.vring)"][last])),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def lock_point(volts, hertz):
    """Control voltage where the quadratic through the three taps' frequencies reaches the target, and the gain there."""
    if not all(np.diff(hertz) > 0):
        raise measure.MeasureError(f"frequency does not rise over the taps: {[round(f / 1e6) for f in hertz]} MHz")
    if not hertz[0] <= TARGET <= hertz[-1]:
        raise measure.MeasureError(f"the preset band spans {hertz[0] / 1e6:.0f} to {hertz[-1] / 1e6:.0f} MHz, not the target")
    curve = np.polynomial.Polynomial.fit(volts, np.array(hertz) / 1e6, 2).convert()
    if np.any(curve.deriv()(np.linspace(volts[0], volts[-1], 50)) <= 0):
        raise measure.MeasureError("the fitted tuning curve does not rise over the whole window")
    lock = brentq(lambda volt: curve(volt) - TARGET / 1e6, volts[0], volts[-1])
    return lock, curve.deriv()(lock) * 1e6


def trim_code(gain):
    """The pump trim (0.75, 1, 1.25, 1.5) that brings the loop gain nearest its nominal, as calibration picks it."""
    return int(np.argmin([abs(scale * gain - NOMINAL_GAIN) for scale in TRIM_SCALE]))


def phase_error(ref_edges, fb_edges):
    """Mean time from each feedback edge's nearest reference edge to it; positive when feedback lags."""
    return float(np.mean([edge - ref_edges[np.argmin(np.abs(ref_edges - edge))] for edge in fb_edges]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, waves.WaveError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
