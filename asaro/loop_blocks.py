"""Block runs and lock estimates that the loop, model and loop_gain benches share."""

import resource
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from asaro import measure, spice, waves
from model import fit

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "asaro_phase.limits.toml"
TARGET = 600e6
CODES = (0, 1, 2, 3)
PUMP_INCLUDES = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]
MIRROR_INCLUDES = ["spice/wires/vco_mirror_wires.spice", "spice/wires/bias_wires.spice"]
# the admittance reaches below the filter's zero and above its pole
FILTER_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
NOISE_SWEEP = "dec 5 1k 1g"


def limits(row, path=LIMITS):
    """Lower and upper limit of a row of the specification, None where it has none."""
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1:
        raise measure.MeasureError(f"{path} holds {len(found)} rows named {row}")
    return found[0].get("min"), found[0].get("max")


def pump_and_filter(run, vdd, vctrl, codes=CODES):
    """Pump current at vctrl for each trim code (mean of up and down), and R, C1 and C2 with the pump's wires, from one deck."""
    control = [f"alter vctrl dc={vctrl:.6f}"]
    for code in codes:
        control += [f"alter vtrim0 dc={(code & 1) * vdd}", f"alter vtrim1 dc={(code >> 1) * vdd}"]
        for direction, on, off in (("up", "vup", "vupb"), ("dn", "vdn", "vdnb")):
            sign = "" if direction == "up" else "-"
            control += [f"alter {on} dc={vdd}", f"alter {off} dc=0", "op", f"let i_{direction}_{code} = {sign}i(vctrl)",
                        f"print i_{direction}_{code}", f"alter {on} dc=0", f"alter {off} dc={vdd}"]
    control.append("alter @vctrl[acmag] = 1")
    for index, frequency in enumerate(FILTER_FREQUENCIES):
        control += [f"ac lin 1 {frequency:g} {frequency:g}", f"let y{index}_re = real(-i(vctrl))", f"let y{index}_im = imag(-i(vctrl))",
                    f"print y{index}_re y{index}_im"]
    log = spice.run(run, spice.deck(run, "benches/loop_gain.sp", {"vctrl_set": f"{vctrl:.6f}"}, PUMP_INCLUDES, control))
    found = spice.values(log)
    keys = [f"i_{direction}_{code}" for code in codes for direction in ("up", "dn")]
    keys += [f"y{index}_{part}" for index in range(len(FILTER_FREQUENCIES)) for part in ("re", "im")]
    if missing := [key for key in keys if key not in found]:
        raise spice.SimulationError(f"{run} printed no {', '.join(missing)}")
    currents = {}
    for code in codes:
        up, down = found[f"i_up_{code}"], found[f"i_dn_{code}"]
        if up <= 0 or down <= 0:
            raise measure.MeasureError(f"pump currents at trim {code}: {up:g} A up and {down:g} A down")
        currents[code] = (up + down) / 2
    admittances = [complex(found[f"y{index}_re"], found[f"y{index}_im"]) for index in range(len(FILTER_FREQUENCIES))]
    return currents, fit.filter_values(FILTER_FREQUENCIES, admittances)


def spectrum(path):
    table = waves.read(path, scale="frequency")
    key = next((name for name in table if name.endswith("onoise_spectrum")), None)
    if key is None:
        raise waves.WaveError(f"{path}: no onoise_spectrum")
    return table["frequency"], table[key] ** 2


def noise_control(run, source, index):
    # each noise analysis leaves a spectrum plot and an integrated one, so the k-th spectrum is noise(2k-1)
    return [f"noise v(sense) {source} {NOISE_SWEEP}", f"setplot noise{2 * index - 1}", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {run}.txt onoise_spectrum"]


def mirror(run, band, vctrl, vring, noise=True):
    """Gain of the fine V-to-I into the ring's node against frequency, the node's capacitance, and its noise current.

    Returns the AC frequencies and response, the capacitance, and with noise the noise current's
    frequencies and density (A^2/Hz), else two Nones.
    """
    # ngspice numbers its plots across analyses, so the noise runs first to keep its spectrum in noise1
    control = noise_control(f"{run}_noise", "vctl", 1) if noise else []
    control += ["ac dec 10 10k 1g", f"wrdata {run}_ac.txt v(sense)", "alter vctl ac=0", "alter vring ac=1",
                "ac lin 1 10meg 10meg", "let c_ring = imag(i(vring)) / (2 * pi * 10e6)", "print c_ring"]
    params = {"band": band, "vctrl_set": f"{vctrl:.6f}", "vring_set": f"{vring:.6f}"}
    log = spice.run(run, spice.deck(run, "benches/model_mirror.sp", params, MIRROR_INCLUDES, control))
    try:
        table = np.loadtxt((spice.folder() / f"{run}_ac.txt").read_text().splitlines()[1:], ndmin=2)
    except (OSError, ValueError) as error:
        raise waves.WaveError(f"{run}: no AC response ({error})") from None
    f, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    found = spice.values(log)
    if "c_ring" not in found:
        raise spice.SimulationError(f"{run} printed no c_ring")
    noise_f, noise_i = spectrum(spice.folder() / f"{run}_noise.txt") if noise else (None, None)
    return f, response, -found["c_ring"], noise_f, noise_i


def mirror_pole(f, response, at=5e6):
    """Single pole that gives the mirror's lag at `at`, against its phase at the lowest frequency."""
    phase = np.unwrap(np.angle(response))
    lag = -(np.interp(np.log(at), np.log(f), phase) - phase[0])
    if not 0 < lag < np.pi / 2:
        raise measure.MeasureError(f"the mirror's lag at {at / 1e6:g} MHz is {np.degrees(lag):.1f} degrees")
    return at / np.tan(lag)


def ring_pole(volts, currents, rings, vlock, c_ring):
    """Pole of the ring's supply node in Hz: the ring's dV/dI at lock, from quadratics in vctrl through the taps, with the node's capacitance."""
    volts, currents, rings = (np.asarray(values, dtype=float) for values in (volts, currents, rings))
    if not (volts.shape == currents.shape == rings.shape) or volts.size < 3:
        raise measure.MeasureError("need vctrl, the ring's current and vring at three taps or more")
    if not all(np.all(np.isfinite(values)) for values in (volts, currents, rings)) or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the taps' readings are garbled")
    slope_current = np.polynomial.Polynomial.fit(volts, currents, 2).deriv()(vlock)
    slope_ring = np.polynomial.Polynomial.fit(volts, rings, 2).deriv()(vlock)
    if slope_current <= 0 or slope_ring <= 0 or not c_ring > 0:
        raise measure.MeasureError("the ring's node does not rise with its current, or has no capacitance")
    return float(slope_current / slope_ring / (2 * np.pi * c_ring))


def lock_point(volts, hertz):
    """Control voltage where the quadratic through the three taps' frequencies reaches the target, and the gain there."""
    if not all(np.diff(hertz) > 0):
        raise measure.MeasureError(f"frequency does not rise over the taps: {[round(f / 1e6) for f in hertz]} MHz")
    if not hertz[0] <= TARGET <= hertz[-1]:
        raise measure.MeasureError(f"the band spans {hertz[0] / 1e6:.0f} to {hertz[-1] / 1e6:.0f} MHz, not the target")
    curve = np.polynomial.Polynomial.fit(volts, np.array(hertz) / 1e6, 2).convert()
    if np.any(curve.deriv()(np.linspace(volts[0], volts[-1], 50)) <= 0):
        raise measure.MeasureError("the fitted tuning curve does not rise over the whole window")
    lock = brentq(lambda volt: curve(volt) - TARGET / 1e6, volts[0], volts[-1])
    return lock, curve.deriv()(lock) * 1e6


def lock_through_current(volts, hertz, rings, curves):
    """Control voltage where the ring reaches the target, and the gain there, through the mirror's DC current (lock_figures)."""
    found = lock_figures(volts, hertz, rings, curves)
    return found["vlock"], found["gain"]


def lock_figures(volts, hertz, rings, curves):
    """Lock point through the mirror's DC current: vctrl, the gain in Hz/V, the ring's current and its slope in Hz/A, and the mirror's A/V.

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
        raise measure.MeasureError(f"the band spans {hertz[0] / 1e6:.0f} to {hertz[-1] / 1e6:.0f} MHz, not the target")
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
    hz_per_amp = float(ring.deriv()(current * 1e3)) * 1e9
    return {"vlock": volt, "gain": hz_per_amp * slope, "current": float(current), "hz_per_amp": hz_per_amp, "transconductance": slope}


def cpu_seconds():
    """CPU time of this script and of its finished ngspice runs, in seconds."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return tuple(usage.ru_utime + usage.ru_stime for usage in used)
