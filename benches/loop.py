"""Loop bench: the logic's search and trim on the ring's own runs, the closed loop on transistors, a phase step, and the model's step response."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, loop_blocks, measure, spice  # noqa: E402
from asaro.loop_blocks import lock_point  # noqa: E402
from asaro.loop_deck import (CLOSE, PHASE_STEP, PLACE_AFTER, REFERENCE_PERIOD, SETTLE_CYCLES, STEP_CYCLES,  # noqa: E402
                             TOLERANCE, closing_control, lock_start, ring_frequency, simulate)
from model import package, startup  # noqa: E402
from model.loop import N, build  # noqa: E402
from model.package import PackageError  # noqa: E402


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    counts = package.read()

    start = lock_start(vdd, counts, "loop_pump")
    calibration, params = start["calibration"], start["params"]
    band, trim = calibration["band"], calibration["trim"]
    volts, hertz, rings = calibration["volts"], calibration["hertz"], calibration["rings"]
    vlock, gain, vring_lock, offset = start["vlock"], start["gain"], start["vring_lock"], start["offset"]
    icp, filtered = start["icp"], start["filtered"]
    r, c1, c2 = filtered
    vquadratic, _ = lock_point(volts, hertz)

    # the model's poles at the lock point: the mirror's AC, and the ring's node from the taps
    ac_f, ac_response, c_ring, _, _ = loop_blocks.mirror("loop_mirror_ac", band, vlock, vring_lock, noise=False)
    pole_mirror = loop_blocks.mirror_pole(ac_f, ac_response)
    taps_current = start["taps_current"]
    pole_ring = loop_blocks.ring_pole(volts, taps_current, rings, vlock, c_ring)
    loops = lambda code: build(icp[code], filtered, gain, pole_mirror, pole_ring)
    choices = startup.trim_choices(calibration["count_low"], calibration["count_high"], N, counts)
    lowest_code, highest_code = startup.gain_extremes(choices, icp)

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
        "release_c1_mv": start["c1_shift"] * 1e3,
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


def phase_error(ref_edges, fb_edges):
    """Mean time from each feedback edge's nearest reference edge to it; positive when feedback lags."""
    return float(np.mean([edge - ref_edges[np.argmin(np.abs(ref_edges - edge))] for edge in fb_edges]))


if __name__ == "__main__":
    bench.run("loop", main, (PackageError, startup.CalibrationError))
