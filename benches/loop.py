"""Loop bench: the logic's search and trim on the ring's own runs, the closed loop on transistors, a phase step, and the model's step response."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, loop_blocks, measure, spice, waves  # noqa: E402
from asaro.loop_blocks import TARGET, lock_point, lock_through_current  # noqa: E402
from model import package, startup  # noqa: E402
from model.loop import FREF, N, build  # noqa: E402
from model.package import PackageError  # noqa: E402

REFERENCE_PERIOD = 1 / FREF
RATIO = 3
DIVIDE = N
TOLERANCE = 100e-12
# Step limit at each corner. At tt and ss the runs take 33 ps steps, 50 a cycle. At ff, -40 C and
# 1.89 V the error control sets most steps itself below 33 ps and throws away about a quarter of
# them, and a 20 ps limit took 19% fewer Newton iterations over the first 100 ns of the taps run.
# At tt a 25 ps limit took 16% more, so it stays at 33 ps there.
STEP = {"tt": "33p", "ss": "33p", "ff": "20p"}
INCLUDES = ["benches/sampler_load.sp", "spice/asaro_phase.spice"] + [
    f"spice/wires/{block}_wires.spice" for block in ("bias", "pfd", "cp", "lpf", "vco_mirror", "ring_core", "phase_buffer", "divider")]

# start falls 150 ns after the operating point, not after the sequencer's 32 cycles (640 ns), to keep
# the runs short; the mirror's bypass opens about 85 ns later and the band bias has settled closely
# enough 100 ns after the fall (design notes, loop)
START = 150e-9
SETTLED = START + 100e-9

# Taps in one run: mid, then high, then low. The hold driver moves vctrl between taps with a time
# constant of about 15 ns, and the ring lags it, so each tap is read over the last 20 ns of an 80 ns stay.
# The low tap is read over 30 ns, because at ff band 1 runs near 400 MHz there and 20 ns held only 7
# whole cycles, fewer than the 8 the measurement asks for.
TAP_WINDOWS = {"mid": (SETTLED, SETTLED + 20e-9), "high": (SETTLED + 80e-9, SETTLED + 100e-9), "low": (SETTLED + 170e-9, SETTLED + 200e-9)}

CLOSE = SETTLED
# Hold drops on a reference falling edge with the reference on the feedback's edge. Dropping hold
# kicks vctrl down by about 30 mV (loop notes), so the loop settles that for 12 cycles before the
# reference steps 0.5 ns early, and 34 cycles follow the step.
SETTLE_CYCLES = 12
PHASE_STEP = 0.5e-9
STEP_CYCLES = 34
# the reference pulse before the closing edge starts at least this long after CLOSE
PLACE_AFTER = 2e-9

# the hold driver's ladder taps; the mirror's DC sweep runs a little past them
TAPS = (5 / 18, 9 / 18, 13 / 18)
MIRROR_MARGIN = 0.05
MIRROR_STEP = 0.002
MIRROR_INCLUDES = ["spice/wires/bias_wires.spice", "spice/wires/vco_mirror_wires.spice"]

# Hold release, in a run of the pump, filter and mirror alone. Dropping hold kicks vctrl down (loop notes),
# and vctrl moves from the tap to C1 through R with C2. Both shift the ring's phase within about
# 40 ns, like a phase step at the close, and the kick also takes charge from C1. The closed run
# starts C1 that much higher and places the reference where the feedback will be once they are over.
RELEASE_DROP = 10e-9
RELEASE_SPAN = 70e-9
RELEASE_STEP = "20p"
RELEASE_INCLUDES = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice", "spice/wires/bias_wires.spice",
                    "spice/wires/vco_mirror_wires.spice"]
# hold drops on average this long after CLOSE
DROP_AFTER = PLACE_AFTER + REFERENCE_PERIOD


def simulate(name, params, stop, nodes, before=(), after=()):
    step = STEP[spice.corner()["name"]]
    lines = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes), *before, f"tran {step} {stop} 0 {step}", *after,
             f"wrdata {name}.txt " + " ".join(nodes)]
    log = spice.run(name, spice.deck(name, "benches/loop.sp", params, INCLUDES, lines), minutes=40)
    return waves.read(spice.folder() / f"{name}.txt"), spice.values(log)


def ring_frequency(data, start, stop=None):
    t = data["time"]
    keep = t <= stop if stop is not None else np.ones(t.size, bool)
    return measure.differential_frequency(t[keep], data["v(xclock.ph0)"][keep], data["v(xclock.ph4)"][keep], start=start, min_cycles=8)


def probe_middle(band, vdd):
    """The band's frequency at the middle tap, read as the taps run reads it, for the search's trials."""
    params = {"band": band, "vinit": TAPS[1] * vdd, "vzero": TAPS[1] * vdd}
    data, _ = simulate(f"loop_search_b{band}", params, TAP_WINDOWS["mid"][1], ["v(xclock.ph0)", "v(xclock.ph4)"])
    return ring_frequency(data, *TAP_WINDOWS["mid"])


def probe_taps(band, vdd):
    """The band's tuning at the three taps, pump idle and no reference, as calibration sees it."""
    params = {"band": band, "vinit": 0.9 * vdd / 1.8, "vzero": 0.9 * vdd / 1.8,
              "thigh": TAP_WINDOWS["mid"][1], "tlow": TAP_WINDOWS["high"][1]}
    data, _ = simulate(f"loop_taps_b{band}", params, TAP_WINDOWS["low"][1], ["v(xclock.ph0)", "v(xclock.ph4)", "v(xclock.vctrl)", "v(xclock.vring)"])
    t = data["time"]
    volts, hertz, rings = [], [], []
    for name in ("low", "mid", "high"):
        start, stop = TAP_WINDOWS[name]
        inside = (t >= start) & (t <= stop)
        volts.append(float(np.mean(data["v(xclock.vctrl)"][inside])))
        rings.append(float(np.mean(data["v(xclock.vring)"][inside])))
        hertz.append(ring_frequency(data, start, stop))
    return volts, hertz, rings


def closing_control(vdd, offset=0.0):
    """ngspice lines that place the reference against the run's own feedback edge, drop hold, then step the reference.

    The run stops at CLOSE; the reference's first edge comes one reference period ahead of a feedback
    edge predicted from the last two, so that hold drops on its falling edge and the detector's first
    edges are that feedback edge and the reference edge on it. A second stop moves the reference
    PHASE_STEP early while it is low, SETTLE_CYCLES later. The reference comes offset later than the
    predicted feedback edge, where the hold release will have moved it.
    """
    half = vdd / 2
    pulse = lambda start: f"alter @vref[pulse] = [ 0 {vdd} {start} 100p 100p 9.9n 20n ]"
    before = [f"stop when time > {CLOSE}"]
    after = [
        f"meas tran fb_last when v(fb_clk)={half} rise=last",
        f"meas tran fb_period trig v(fb_clk) val={half} rise=1 from={CLOSE - 2.2 * REFERENCE_PERIOD} "
        f"targ v(fb_clk) val={half} rise=2 from={CLOSE - 2.2 * REFERENCE_PERIOD}",
        f"let close_edge = fb_last + ceil(({CLOSE + PLACE_AFTER + REFERENCE_PERIOD} - fb_last) / fb_period) * fb_period",
        f"let first_ref = close_edge - {REFERENCE_PERIOD} + {offset:.6g}",
        f"let hold_drop = first_ref + {REFERENCE_PERIOD / 2}",
        f"let step_stop = close_edge + {SETTLE_CYCLES * REFERENCE_PERIOD + 0.6 * REFERENCE_PERIOD}",
        f"let stepped_ref = first_ref - {PHASE_STEP}",
        "print close_edge hold_drop step_stop",
        pulse("$&first_ref"),
        f"alter @vhold[pulse] = [ {vdd} 0 $&hold_drop 100p 100p 1 2 ]",
        "delete all",
        "stop when time > $&step_stop",
        "resume",
        pulse("$&stepped_ref"),
        "delete all",
        "resume",
    ]
    return before, after


def calibrate(vdd, counts):
    """The logic's search at the middle tap and its window-end counts, on this bench's runs.

    Each band that the search visits runs to the end of the middle tap's read, and the chosen band
    runs the three taps; a band whose window misses the target is left for its neighbour, one way only.
    """
    middle = TAPS[1] * vdd
    middles = {}

    def frequency(band, volts):
        if abs(volts - middle) > 1e-9:
            raise measure.MeasureError(f"the search asks for {volts:.3f} V, not the middle tap")
        if band not in middles:
            middles[band] = probe_middle(band, vdd)
        return middles[band]

    band, trials, _ = startup.search(frequency, middle, counts, N, FREF)
    window = counts["WINDOW_CYCLES"]
    moved = 0
    while True:
        volts, hertz, rings = probe_taps(band, vdd)
        count_low, count_high = (startup.count(hertz[index], window, N, FREF) for index in (0, 2))
        step = startup.window_step(count_low, count_high, window)
        if step == 0:
            break
        if not 0 <= band + step < counts["BANDS"] or moved == -step:
            raise startup.CalibrationError(f"band {band} counts {count_low} to {count_high} over the window, not {window}")
        band, moved = band + step, step
    trim = startup.trim_code((count_high - count_low) * N, counts)
    return {"band": band, "trials": trials, "middles": middles, "count_low": count_low, "count_high": count_high,
            "trim": trim, "volts": volts, "hertz": hertz, "rings": rings}


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    counts = package.read()

    calibration = calibrate(vdd, counts)
    band, trim = calibration["band"], calibration["trim"]
    volts, hertz, rings = calibration["volts"], calibration["hertz"], calibration["rings"]
    curves = mirror_curves(band, vdd, rings)
    vlock, gain = lock_through_current(volts, hertz, rings, curves)
    vquadratic, _ = lock_point(volts, hertz)
    vring_lock = float(np.interp(vlock, volts, rings))
    icp, filtered = loop_blocks.pump_and_filter("loop_pump", vdd, vlock)
    r, c1, c2 = filtered

    # the model's poles at the lock point: the mirror's AC, and the ring's node from the taps
    ac_f, ac_response, c_ring, _, _ = loop_blocks.mirror("loop_mirror_ac", band, vlock, vring_lock, noise=False)
    pole_mirror = loop_blocks.mirror_pole(ac_f, ac_response)
    taps_current = [np.interp(volt, grid, current) for volt, (grid, current) in zip(volts, curves)]
    pole_ring = loop_blocks.ring_pole(volts, taps_current, rings, vlock, c_ring)
    loops = lambda code: build(icp[code], filtered, gain, pole_mirror, pole_ring)
    choices = startup.trim_choices(calibration["count_low"], calibration["count_high"], N, counts)
    lowest_code, highest_code = startup.gain_extremes(choices, icp)

    # The hold driver holds vctrl at the mid tap until the close. C1 starts far enough out that the
    # driver, through R, has pulled it to the lock estimate, less what the release will add, by the
    # time hold drops, and the reference comes where the release will have moved the feedback.
    c1_shift, area, held = release(band, trim, vlock, vring_lock)
    offset = -gain * area / TARGET
    vzero = held + (vlock - c1_shift - held) * np.exp((CLOSE + DROP_AFTER) / (r * c1))
    params = {"band": band, "trim": trim, "vinit": TAPS[1] * vdd, "vzero": vzero}
    stop = CLOSE + PLACE_AFTER + (2 + SETTLE_CYCLES + STEP_CYCLES) * REFERENCE_PERIOD
    nodes = ["v(xclock.ph0)", "v(xclock.ph4)", "v(fb_clk)", "v(ref)", "v(xclock.vctrl)", "v(xclock.vring)"]
    closed, printed = simulate("loop_closed", params, stop, nodes, *closing_control(vdd, offset))
    for key in ("close_edge", "hold_drop"):
        if key not in printed:
            raise spice.SimulationError(f"loop_closed printed no {key}")

    t = closed["time"]
    ref_edges = measure.crossings(t, closed["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, closed["v(fb_clk)"], vdd / 2, "rise")
    times, errors, step_index = step_errors(ref_edges, fb_edges, printed["hold_drop"], PHASE_STEP)
    step = REFERENCE_PERIOD - (times[step_index] - times[step_index - 1])
    response = errors[step_index:] - errors[step_index - 1]
    after = times[step_index:] - times[step_index]
    model = loops(trim)
    predicted = model.phase_step(after, step)
    extremes = {"lowest": loops(lowest_code), "highest": loops(highest_code)}
    crossovers = {name: loop.crossover() for name, loop in extremes.items()}

    last = t >= t[-1] - 20 * REFERENCE_PERIOD
    figures = {
        "band": band,
        "count_low": calibration["count_low"],
        "count_high": calibration["count_high"],
        "trim": trim,
        "trim_lowest": lowest_code,
        "trim_highest": highest_code,
        "f_mid_mhz": hertz[1] / 1e6,
        "gain_mhz_per_v": gain / 1e6,
        "release_c1_mv": c1_shift * 1e3,
        "release_offset_ps": offset * 1e12,
        "vctrl_start_v": vlock,
        "vctrl_quadratic_v": vquadratic,
        "icp_ua": icp[trim] * 1e6,
        "r_kohm": r / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "mirror_pole_mhz": pole_mirror / 1e6,
        "ring_pole_mhz": pole_ring / 1e6,
        "close_error_ps": errors[0] * 1e12,
        "step_ns": step * 1e9,
        "held_cycles": measure.lock_cycles(t, closed["v(ref)"], closed["v(fb_clk)"], vdd / 2, TOLERANCE),
        "f_lock_mhz": ring_frequency(closed, t[-1] - 20 * REFERENCE_PERIOD) / 1e6,
        "phase_error_ps": phase_error(ref_edges, fb_edges[-10:]) * 1e12,
        "vctrl_lock_v": float(np.mean(closed["v(xclock.vctrl)"][last])),
        "vring_lock_v": float(np.mean(closed["v(xclock.vring)"][last])),
        "model_crossover_mhz": model.crossover() / 1e6,
        "model_margin_deg": model.phase_margin(),
        "model_lowest_crossover_mhz": crossovers["lowest"] / 1e6,
        "model_highest_crossover_mhz": crossovers["highest"] / 1e6,
        "model_worst_margin_deg": min(loop.phase_margin() for loop in extremes.values()),
        "model_error_pct": model_error_pct(response, predicted, step),
    }
    # the step's edges with the model's response on the error before the step, for the plot
    np.savetxt(spice.folder() / "loop_step.txt", np.column_stack([times[step_index:], errors[step_index:], predicted + errors[step_index - 1]]),
               header="time error model", comments="")
    searched = ", ".join(f"band {trial} counted {counted}" for trial, counted in calibration["trials"])
    middles = ", ".join(f"band {trial} {hertz / 1e6:.1f} MHz" for trial, hertz in sorted(calibration["middles"].items()))
    print(f"search: {searched} ({middles} at the middle tap)")
    print(f"window: band {band} counted {calibration['count_low']} and {calibration['count_high']} over "
          f"{counts['WINDOW_CYCLES']} cycles, trim {trim}; the logic can leave trims {choices}")
    figures["cpu_bench_s"], figures["cpu_ngspice_s"] = loop_blocks.cpu_seconds()
    figures["cpu_s"] = figures["cpu_bench_s"] + figures["cpu_ngspice_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def release(band, trim, vlock, vring):
    """What dropping hold does to the filter: C1's change, and the integral of vctrl less its end value.

    The hold driver holds vctrl at the mid tap with C1 at the lock estimate; the pump stays idle.
    """
    params = {"band": band, "trim": trim, "vzero": vlock, "vring_hold": f"{vring:.6g}", "tdrop": RELEASE_DROP}
    control = ["set wr_singlescale", "set wr_vecnames", "save v(vctrl) v(xlpf.zero)", f"tran {RELEASE_STEP} {RELEASE_DROP + RELEASE_SPAN} 0 {RELEASE_STEP}",
               "wrdata loop_release.txt v(vctrl) v(xlpf.zero)"]
    spice.run("loop_release", spice.deck("loop_release", "benches/loop_release.sp", params, RELEASE_INCLUDES, control))
    data = waves.read(spice.folder() / "loop_release.txt")
    return release_figures(data["time"], data["v(vctrl)"], data["v(xlpf.zero)"], RELEASE_DROP)


def release_figures(t, vctrl, zero, drop):
    """C1's change across the hold release, the area of vctrl above its end value after it (V*s), and vctrl held before it."""
    t, vctrl, zero = (np.asarray(values, dtype=float) for values in (t, vctrl, zero))
    if t.ndim != 1 or not (t.shape == vctrl.shape == zero.shape) or t.size < 3:
        raise measure.MeasureError("the release run's waveforms are empty or of unequal length")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(zero)) and np.all(np.diff(t) > 0)):
        raise measure.MeasureError("the release run's waveforms are garbled")
    if not t[0] < drop < t[-1] - (t[-1] - t[0]) / 4:
        raise measure.MeasureError("hold drops outside the release run, or too near its end")
    before = float(np.interp(drop, t, zero))
    after = t >= drop
    area = float(np.trapezoid(vctrl[after] - zero[-1], t[after]))
    return float(zero[-1]) - before, area, float(np.interp(drop, t, vctrl))


def step_errors(ref_edges, fb_edges, hold_drop, step):
    """Feedback-minus-reference time at every reference edge after hold drops, and the index of the stepped edge.

    Each reference edge is paired with the feedback edge nearest to it. The stepped edge is the first
    that follows the one before it by less than a reference period minus half the step.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.ndim != 1 or fb_edges.ndim != 1 or fb_edges.size == 0:
        raise measure.MeasureError("no edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise measure.MeasureError("an edge time is not a finite number")
    edges = ref_edges[ref_edges > hold_drop]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} reference edges after hold drops, fewer than three")
    if fb_edges[-1] < edges[-1] - REFERENCE_PERIOD / 2:
        raise measure.MeasureError("the feedback stops before the reference")
    gaps = np.diff(edges)
    short = np.flatnonzero(gaps < REFERENCE_PERIOD - abs(step) / 2)
    if short.size != 1:
        raise measure.MeasureError(f"{short.size} stepped reference edges, not one")
    if np.any(np.abs(np.delete(gaps, short) - REFERENCE_PERIOD) > abs(step) / 4):
        raise measure.MeasureError("the reference period is not steady apart from the step")
    nearest = np.abs(fb_edges[None, :] - edges[:, None]).argmin(axis=1)
    errors = fb_edges[nearest] - edges
    if np.any(np.abs(errors) > REFERENCE_PERIOD / 2):
        raise measure.MeasureError("a reference edge has no feedback edge within half a period")
    return edges, errors, int(short[0]) + 1


def model_error_pct(response, predicted, step):
    """Largest |response - predicted| over the run, as a percentage of the step."""
    response = np.asarray(response, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if response.ndim != 1 or response.shape != predicted.shape or response.size < 2:
        raise measure.MeasureError("the responses must be equal-length series of two or more")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(predicted))):
        raise measure.MeasureError("a response is not a finite number")
    if not (np.isfinite(step) and step != 0):
        raise measure.MeasureError("the step is zero or not a number")
    return float(np.max(np.abs(response - predicted)) / abs(step) * 100)


def mirror_curves(band, vdd, rings):
    """Current into vring against vctrl for the band, one DC sweep for each vring level given."""
    low, high = TAPS[0] * vdd - MIRROR_MARGIN, TAPS[-1] * vdd + MIRROR_MARGIN
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(rings):
        control += [f"alter vring dc={level:.6g}", f"dc vctl {low:.4f} {high:.4f} {MIRROR_STEP}", f"wrdata loop_mirror{index}.txt i(vring)"]
    spice.run("loop_mirror", spice.deck("loop_mirror", "benches/loop_mirror.sp", {"band": band}, MIRROR_INCLUDES, control))
    curves = []
    for index in range(len(rings)):
        data = waves.read(spice.folder() / f"loop_mirror{index}.txt", scale="v-sweep")
        # the mirror drives current into the holding source's positive end
        curves.append((data["v-sweep"], data["i(vring)"]))
    return curves


def phase_error(ref_edges, fb_edges):
    """Mean time from each feedback edge's nearest reference edge to it; positive when feedback lags."""
    return float(np.mean([edge - ref_edges[np.argmin(np.abs(ref_edges - edge))] for edge in fb_edges]))


if __name__ == "__main__":
    bench.run("loop", main, (PackageError, startup.CalibrationError))
