"""Loop bench: the closed loop on transistors from a preset band and vctrl, a phase step, and the model's step response."""

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import measure, spice, waves  # noqa: E402
from model.loop import Loop  # noqa: E402

TARGET = 600e6
REFERENCE_PERIOD = 20e-9
RATIO = 3
DIVIDE = 12
# Preset band at each corner, the one the search picks: the mid-tap probe of this bench read 583.0,
# 606.1 and 629.0 MHz for bands 3, 4 and 5 at tt, 569.0, 589.6 and 609.7 MHz for bands 4, 5 and 6 at ss,
# and 599.6, 625.0 and 650.8 MHz for bands 1, 2 and 3 at ff, and the search keeps the band nearest 600 MHz
PRESET_BAND = {"tt": 4, "ss": 6, "ff": 1}
# the plan's oscillator gain at lock, which the pump trim restores
NOMINAL_GAIN = 300e6
TRIM_SCALE = (0.75, 1.0, 1.25, 1.5)
TOLERANCE = 100e-12
STEP = "33p"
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

# Pump and filter at the corner, read by the model
FILTER_FREQUENCIES = (30e3, 3e6, 100e6)
PUMP_INCLUDES = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]


def simulate(name, params, stop, nodes, before=(), after=()):
    lines = ["set wr_singlescale", "set wr_vecnames", *before, f"tran {STEP} {stop} 0 {STEP}", *after, f"wrdata {name}.txt " + " ".join(nodes)]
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
    data, _ = simulate("loop_taps", params, TAP_WINDOWS["low"][1], ["v(xclock.ph0)", "v(xclock.ph4)", "v(xclock.vctrl)"])
    t = data["time"]
    volts, hertz = [], []
    for name in ("low", "mid", "high"):
        start, stop = TAP_WINDOWS[name]
        inside = (t >= start) & (t <= stop)
        volts.append(float(np.mean(data["v(xclock.vctrl)"][inside])))
        hertz.append(ring_frequency(data, start, stop))
    return volts, hertz


def closing_control(vdd):
    """ngspice lines that place the reference against the run's own feedback edge, drop hold, then step the reference.

    The run stops at CLOSE; the reference's first edge comes one reference period ahead of a feedback
    edge predicted from the last two, so that hold drops on its falling edge and the detector's first
    edges are that feedback edge and the reference edge on it. A second stop moves the reference
    PHASE_STEP early while it is low, SETTLE_CYCLES later.
    """
    half = vdd / 2
    pulse = lambda start: f"alter @vref[pulse] = [ 0 {vdd} {start} 100p 100p 9.9n 20n ]"
    before = [f"stop when time > {CLOSE}"]
    after = [
        f"meas tran fb_last when v(fb_clk)={half} rise=last",
        f"meas tran fb_period trig v(fb_clk) val={half} rise=1 from={CLOSE - 2.2 * REFERENCE_PERIOD} "
        f"targ v(fb_clk) val={half} rise=2 from={CLOSE - 2.2 * REFERENCE_PERIOD}",
        f"let close_edge = fb_last + ceil(({CLOSE + PLACE_AFTER + REFERENCE_PERIOD} - fb_last) / fb_period) * fb_period",
        f"let first_ref = close_edge - {REFERENCE_PERIOD}",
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

    volts, hertz = probe_taps(band, vdd)
    vlock, gain = lock_point(volts, hertz)
    trim = trim_code(gain)
    icp, r, c1, c2 = pump_and_filter(vdd, vlock, trim)

    # C1 starts far enough out that the hold driver, through R, has pulled it to the lock estimate by CLOSE
    vmid = volts[1]
    vzero = vmid + (vlock - vmid) * np.exp(CLOSE / (r * c1))
    params = {"band": band, "trim": trim, "vinit": 0.9 * vdd / 1.8, "vzero": vzero}
    stop = CLOSE + PLACE_AFTER + (2 + SETTLE_CYCLES + STEP_CYCLES) * REFERENCE_PERIOD
    nodes = ["v(xclock.ph0)", "v(xclock.ph4)", "v(fb_clk)", "v(ref)", "v(xclock.vctrl)", "v(xclock.vring)"]
    closed, printed = simulate("loop_closed", params, stop, nodes, *closing_control(vdd))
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
        "vctrl_start_v": vlock,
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
