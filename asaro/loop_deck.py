"""The loop bench's deck: the clock path's runs, the logic's calibration on them, and the start of a closed run.

The loop bench and the power bench both close the loop from here, so that they start from the same band,
trim, control voltage and reference placement.
"""

import numpy as np

from asaro import loop_blocks, measure, spice, taps, waves
from asaro.loop_blocks import TARGET
from model import startup
from model.loop import FREF, N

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

# the mirror's DC sweep runs a little past the hold taps
MIRROR_MARGIN = 0.05
# At ff every point of the sweep falls back to gmin stepping, and at the default reltol the points
# then scatter enough that the curve no longer rises. The sweep deck runs at a tighter reltol, which
# costs more a point, so ff takes a coarser step.
MIRROR_STEP = {"tt": 0.002, "ss": 0.002, "ff": 0.01}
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


# the last operating point found by this bench's runs, as .nodeset lines for the next one
found_state = []


def starting_state(name, params):
    """The deck's operating point with C1 at the control voltage, as .nodeset lines for the run itself.

    With C1 preset away from vctrl every stepping method failed at ss, and ngspice fell back to its
    transient operating point, which dropped C1's preset and left the band filter's capacitors (held
    apart by the mirror's bypass) off the band bias, so the ring ran slow once hold fell. With C1 at
    vctrl the stepping converges, here started from the bench's previous operating point, which
    also helps a band whose own stepping fails.
    """
    step = STEP[spice.corner()["name"]]
    first = f"{name}_start"
    control = ["set filetype=ascii", f"tran {step} {step}", f"write {first}.raw"]
    spice.run(first, spice.deck(first, "benches/loop.sp", params | {"vzero": params["vinit"]}, INCLUDES, control, found_state))
    try:
        text = (spice.folder() / f"{first}.raw").read_text()
    except OSError as error:
        raise spice.SimulationError(f"{first}: no rawfile written: {error}") from error
    found_state[:] = spice.initial_state(text)
    return list(found_state)


def simulate(name, params, stop, nodes, before=(), after=()):
    step = STEP[spice.corner()["name"]]
    lines = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(nodes), *before, f"tran {step} {stop} 0 {step}", *after,
             f"wrdata {name}.txt " + " ".join(nodes)]
    nodeset = starting_state(name, params)
    log = spice.run(name, spice.deck(name, "benches/loop.sp", params, INCLUDES, lines, nodeset), minutes=60)
    return waves.read(spice.folder() / f"{name}.txt"), spice.values(log)


def ring_frequency(data, start, stop=None):
    t = data["time"]
    keep = t <= stop if stop is not None else np.ones(t.size, bool)
    return measure.differential_frequency(t[keep], data["v(xclock.ph0)"][keep], data["v(xclock.ph4)"][keep], start=start, min_cycles=8)


def probe_middle(band, vdd):
    """The band's frequency at the middle tap, read as the taps run reads it, for the search's trials."""
    params = {"band": band, "vinit": taps.volts("mid", vdd), "vzero": taps.volts("mid", vdd)}
    data, _ = simulate(f"loop_search_b{band}", params, TAP_WINDOWS["mid"][1], ["v(xclock.ph0)", "v(xclock.ph4)"])
    return ring_frequency(data, *TAP_WINDOWS["mid"])


def probe_taps(band, vdd):
    """The band's tuning at the three taps, pump idle and no reference, as calibration sees it."""
    params = {"band": band, "vinit": taps.volts("mid", vdd), "vzero": taps.volts("mid", vdd),
              "thigh": TAP_WINDOWS["mid"][1], "tlow": TAP_WINDOWS["high"][1]}
    nodes = ["v(xclock.ph0)", "v(xclock.ph4)", "v(xclock.vctrl)", "v(xclock.vring)"]
    data, _ = simulate(f"loop_taps_b{band}", params, TAP_WINDOWS["low"][1], nodes)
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
    middle = taps.volts("mid", vdd)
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


def mirror_curves(band, vdd, rings):
    """Current into vring against vctrl for the band, one DC sweep for each vring level given."""
    low, high = taps.volts("low", vdd) - MIRROR_MARGIN, taps.volts("high", vdd) + MIRROR_MARGIN
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(rings):
        control += [f"alter vring dc={level:.6g}", f"dc vctl {low:.4f} {high:.4f} {MIRROR_STEP[spice.corner()['name']]}", f"wrdata loop_mirror{index}.txt i(vring)"]
    spice.run("loop_mirror", spice.deck("loop_mirror", "benches/loop_mirror.sp", {"band": band}, MIRROR_INCLUDES, control))
    curves = []
    for index in range(len(rings)):
        data = waves.read(spice.folder() / f"loop_mirror{index}.txt", scale="v-sweep")
        # the mirror drives current into the holding source's positive end
        curves.append((data["v-sweep"], data["i(vring)"]))
    return curves


def tuning(vdd, counts):
    """Calibration, the mirror's curves at the taps' vring levels, and the lock point through the mirror's current.

    The loop and spur benches take the ring's tuning at the corner from here, so that they work on
    one set of runs.
    """
    calibration = calibrate(vdd, counts)
    band = calibration["band"]
    volts, hertz, rings = calibration["volts"], calibration["hertz"], calibration["rings"]
    curves = mirror_curves(band, vdd, rings)
    lock = loop_blocks.lock_figures(volts, hertz, rings, curves)
    taps_current = [float(np.interp(volt, grid, current)) for volt, (grid, current) in zip(volts, curves)]
    return lock | {"calibration": calibration, "curves": curves, "vring_lock": float(np.interp(lock["vlock"], volts, rings)),
                   "taps_current": taps_current}


def lock_start(vdd, counts, pump_run):
    """Calibration, lock point, pump and filter, and the closed run's parameters and reference offset.

    The hold driver holds vctrl at the mid tap until the close. C1 starts far enough out that the
    driver, through R, has pulled it to the lock estimate, less what the release will add, by the
    time hold drops, and the reference comes where the release will have moved the feedback.
    """
    tuned = tuning(vdd, counts)
    calibration = tuned["calibration"]
    band, trim = calibration["band"], calibration["trim"]
    vlock, gain, vring_lock = tuned["vlock"], tuned["gain"], tuned["vring_lock"]
    icp, filtered = loop_blocks.pump_and_filter(pump_run, vdd, vlock)
    r, c1, _ = filtered
    c1_shift, area, held = release(band, trim, vlock, vring_lock)
    vzero = held + (vlock - c1_shift - held) * np.exp((CLOSE + DROP_AFTER) / (r * c1))
    return {"calibration": calibration, "curves": tuned["curves"], "taps_current": tuned["taps_current"], "vlock": vlock, "gain": gain,
            "vring_lock": vring_lock, "icp": icp, "filtered": filtered, "c1_shift": c1_shift, "offset": -gain * area / TARGET,
            "params": {"band": band, "trim": trim, "vinit": taps.volts("mid", vdd), "vzero": vzero}}
