"""Loop bench: the closed loop on transistors from a preset band and vctrl, a phase step, and the model's step response."""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, measure, spice, waves  # noqa: E402
from model.loop import Loop  # noqa: E402

TARGET = 600e6
REFERENCE_PERIOD = 20e-9
RATIO = 3
DIVIDE = 12
# Preset band at each corner, the one the search picks (the band nearest 600 MHz at the middle tap).
# The model bench's search and the spur bench's pick, both run at the corner, keep band 5 at tt, 7 at
# ss and 1 at ff, where this bench's mid tap reads 600.6, 531.0 and 587.0 MHz.
PRESET_BAND = {"tt": 5, "ss": 7, "ff": 1}
# the plan's oscillator gain at lock, which the pump trim restores
NOMINAL_GAIN = 300e6
TRIM_SCALE = (0.75, 1.0, 1.25, 1.5)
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

# Pump and filter at the corner, read by the model
FILTER_FREQUENCIES = (30e3, 3e6, 100e6)
PUMP_INCLUDES = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]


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


def probe_taps(band, vdd):
    """The preset band's tuning at the three taps, pump idle and no reference, as calibration sees it."""
    params = {"band": band, "vinit": 0.9 * vdd / 1.8, "vzero": 0.9 * vdd / 1.8,
              "thigh": TAP_WINDOWS["mid"][1], "tlow": TAP_WINDOWS["high"][1]}
    data, _ = simulate("loop_taps", params, TAP_WINDOWS["low"][1], ["v(xclock.ph0)", "v(xclock.ph4)", "v(xclock.vctrl)", "v(xclock.vring)"])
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


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    band = PRESET_BAND[corner["name"]]

    volts, hertz, rings = probe_taps(band, vdd)
    vlock, gain = lock_through_current(volts, hertz, rings, mirror_curves(band, vdd, rings))
    vquadratic, _ = lock_point(volts, hertz)
    trim = trim_code(gain)
    icp, r, c1, c2 = pump_and_filter(vdd, vlock, trim)

    # The hold driver holds vctrl at the mid tap until the close. C1 starts far enough out that the
    # driver, through R, has pulled it to the lock estimate, less what the release will add, by the
    # time hold drops, and the reference comes where the release will have moved the feedback.
    c1_shift, area, held = release(band, trim, vlock, float(np.interp(vlock, volts, rings)))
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
    model = Loop(icp, r, c1, c2, DIVIDE, gain, delay=REFERENCE_PERIOD / 2)
    predicted = model.phase_step(after, step)

    last = t >= t[-1] - 20 * REFERENCE_PERIOD
    figures = {
        "band": band,
        "f_mid_mhz": hertz[1] / 1e6,
        "gain_mhz_per_v": gain / 1e6,
        "trim": trim,
        "release_c1_mv": c1_shift * 1e3,
        "release_offset_ps": offset * 1e12,
        "vctrl_start_v": vlock,
        "vctrl_quadratic_v": vquadratic,
        "icp_ua": icp * 1e6,
        "r_kohm": r / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "close_error_ps": errors[0] * 1e12,
        "step_ns": step * 1e9,
        "held_cycles": measure.lock_cycles(t, closed["v(ref)"], closed["v(fb_clk)"], vdd / 2, TOLERANCE),
        "f_lock_mhz": ring_frequency(closed, t[-1] - 20 * REFERENCE_PERIOD) / 1e6,
        "phase_error_ps": phase_error(ref_edges, fb_edges[-10:]) * 1e12,
        "vctrl_lock_v": float(np.mean(closed["v(xclock.vctrl)"][last])),
        "vring_lock_v": float(np.mean(closed["v(xclock.vring)"][last])),
        "model_crossover_mhz": model.crossover() / 1e6,
        "model_margin_deg": model.phase_margin(),
        "model_error_pct": model_error_pct(response, predicted, step),
    }
    # the step's edges with the model's response on the error before the step, for the plot
    np.savetxt(spice.folder() / "loop_step.txt", np.column_stack([times[step_index:], errors[step_index:], predicted + errors[step_index - 1]]),
               header="time error model", comments="")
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


def pump_and_filter(vdd, vctrl, trim):
    """Pump current at vctrl and the trim (mean of up and down), and the filter's R, C1 and C2 with the pump's wires, from one deck."""
    control = [f"alter vctrl dc={vctrl}", f"alter vtrim0 dc={(trim & 1) * vdd}", f"alter vtrim1 dc={(trim >> 1) * vdd}"]
    for direction, on, off in (("up", "vup", "vupb"), ("dn", "vdn", "vdnb")):
        control += [f"alter {on} dc={vdd}", f"alter {off} dc=0", "op", f"let i_{direction} = {'' if direction == 'up' else '-'}i(vctrl)",
                    f"print i_{direction}", f"alter {on} dc=0", f"alter {off} dc={vdd}"]
    control.append("alter @vctrl[acmag] = 1")
    for index, frequency in enumerate(FILTER_FREQUENCIES):
        control += [f"ac lin 1 {frequency} {frequency}", f"let y{index}_re = real(-i(vctrl))", f"let y{index}_im = imag(-i(vctrl))",
                    f"print y{index}_re y{index}_im"]
    log = spice.run("loop_pump", spice.deck("loop_pump", "benches/cp.sp", {}, PUMP_INCLUDES, control))
    found = spice.values(log)
    keys = ["i_up", "i_dn"] + [f"y{index}_{part}" for index in range(len(FILTER_FREQUENCIES)) for part in ("re", "im")]
    if missing := [key for key in keys if key not in found]:
        raise spice.SimulationError(f"loop_pump printed no {', '.join(missing)}")
    if found["i_up"] <= 0 or found["i_dn"] <= 0:
        raise measure.MeasureError(f"pump currents {found['i_up']:g} A up and {found['i_dn']:g} A down")
    admittances = [complex(found[f"y{index}_re"], found[f"y{index}_im"]) for index in range(len(FILTER_FREQUENCIES))]
    return ((found["i_up"] + found["i_dn"]) / 2, *filter_values(FILTER_FREQUENCIES, admittances))


def filter_values(frequencies, admittances):
    """R, C1 and C2 of R in series with C1, C2 in shunt, fitted to the admittance at three or more frequencies.

    The lowest frequency must lie well below the zero and the highest well above the pole.
    """
    f = np.asarray(frequencies, dtype=float)
    y = np.asarray(admittances, dtype=complex)
    if f.size != y.size or f.size < 3:
        raise measure.MeasureError("need the admittance at three or more frequencies")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))) or np.any(f <= 0):
        raise measure.MeasureError("a frequency or an admittance is not a finite number")
    if np.any(np.diff(f) <= 0):
        raise measure.MeasureError("frequencies must rise")
    w = 2 * np.pi * f
    if np.any(y.imag <= 0) or y[-1].real <= 0:
        raise measure.MeasureError("the admittance is not that of a capacitive filter")

    # first guesses: all capacitance at the lowest frequency, R from the highest, C2 from what is left there
    total = y[0].imag / w[0]
    r = 1 / y[-1].real
    c2 = min(max(y[-1].imag / w[-1], total * 1e-3), total * 0.5)

    def model(x):
        r, c1, c2 = np.exp(x)
        return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))

    def residual(x):
        gap = (model(x) - y) / np.abs(y)
        return np.concatenate([gap.real, gap.imag])

    fit = least_squares(residual, np.log([r, total - c2, c2]), xtol=1e-14, ftol=1e-14)
    if np.max(np.abs(residual(fit.x))) > 0.02:
        raise measure.MeasureError("the admittance does not fit R, C1 and C2 within 2%")
    return tuple(float(value) for value in np.exp(fit.x))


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


def lock_through_current(volts, hertz, rings, curves):
    """Control voltage where the ring reaches the target, and the gain there, through the mirror's DC current.

    volts, hertz and rings are vctrl, the frequency and vring at the three taps, and curves holds for
    each tap the mirror's current against vctrl with vring held at that tap's level. The frequency is
    fitted as a quadratic in the ring's current, which is smooth, and the fine path's knee near the
    low tap stays in the DC curves, which a quadratic in vctrl would have to follow.
    """
    volts, hertz, rings = (np.asarray(values, dtype=float) for values in (volts, hertz, rings))
    if not (volts.shape == hertz.shape == rings.shape == (3,)) or len(curves) != 3:
        raise measure.MeasureError("need vctrl, frequency, vring and a mirror curve at each of the three taps")
    if not all(np.all(np.isfinite(values)) for values in (volts, hertz, rings)):
        raise measure.MeasureError("a tap reading is not a finite number")
    grids, currents = [], []
    for grid, current in curves:
        grid, current = np.asarray(grid, dtype=float), np.asarray(current, dtype=float)
        if grid.ndim != 1 or grid.shape != current.shape or grid.size < 3 or not np.all(np.isfinite(current)):
            raise measure.MeasureError("a mirror curve is empty or garbled")
        if np.any(np.diff(grid) <= 0) or np.any(np.diff(current) < 0):
            raise measure.MeasureError("a mirror curve does not rise with vctrl")
        grids.append(grid)
        currents.append(current)
    if np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the taps' vctrl does not rise from low to high")
    if any(not grid[0] <= volt <= grid[-1] for grid, volt in zip(grids, volts)):
        raise measure.MeasureError("a tap lies outside its mirror curve")

    at_taps = np.array([np.interp(volt, grid, current) for volt, grid, current in zip(volts, grids, currents)])
    if not (np.all(np.diff(at_taps) > 0) and np.all(np.diff(hertz) > 0)):
        raise measure.MeasureError(f"frequency does not rise with current over the taps: {[round(f / 1e6) for f in hertz]} MHz")
    if not hertz[0] <= TARGET <= hertz[-1]:
        raise measure.MeasureError(f"the preset band spans {hertz[0] / 1e6:.0f} to {hertz[-1] / 1e6:.0f} MHz, not the target")
    ring = np.polynomial.Polynomial.fit(at_taps * 1e3, hertz / 1e6, 2).convert()
    if np.any(ring.deriv()(np.linspace(at_taps[0], at_taps[-1], 50) * 1e3) <= 0):
        raise measure.MeasureError("the fitted frequency does not rise with current over the whole window")
    current = brentq(lambda milliamps: ring(milliamps) - TARGET / 1e6, at_taps[0] * 1e3, at_taps[-1] * 1e3) / 1e3

    # vctrl for that current on each curve, then between the curves at the vring that goes with it
    order = np.argsort(rings)
    ring_lock = float(np.interp(current, at_taps, rings))
    crossing = np.array([np.interp(current, level, grid) for grid, level in zip(grids, currents)])
    slopes = []
    for grid, level, volt in zip(grids, currents, crossing):
        index = int(np.clip(np.searchsorted(grid, volt), 1, grid.size - 1))
        slopes.append((level[index] - level[index - 1]) / (grid[index] - grid[index - 1]))
    volt = float(np.interp(ring_lock, rings[order], crossing[order]))
    slope = float(np.interp(ring_lock, rings[order], np.array(slopes)[order]))
    if slope <= 0:
        raise measure.MeasureError("the mirror's current is flat at the lock point")
    return volt, float(ring.deriv()(current * 1e3)) * 1e9 * slope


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
    bench.run("loop", main)
