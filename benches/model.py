"""Model bench: the blocks measured at the corner, then the phase-domain model's loop, cold start and jitter."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from asaro import loop_blocks, measure, spice, taps, waves  # noqa: E402
from asaro.loop_blocks import NOISE_SWEEP, mirror_pole, noise_control, spectrum  # noqa: E402
from model import noise, package, ring, startup  # noqa: E402
from model.loop import FREF, N, build, nearest_limit  # noqa: E402
from model.noise import NoiseError  # noqa: E402
from model.package import PackageError  # noqa: E402

CARRIER = N * FREF
# one ngspice run at a time, so that the bench takes one core beside the others
THREADS = 1
STEP = "20p"

# Probes release the ring's start at 3 ns and read 4-cycle blocks from 12 ns; the band bias is still
# recovering from the release, so the settled frequency is fitted (model.ring.settled_frequency).
# The release kicks vbias by about 20 mV through the band sources, which recovers over about 100 ns,
# so a 100 ns probe left the fit 7% from its last block at tt and 200 ns 5.5% at ss; 250 ns reads
# within the fit's 3% at every corner and moves the rows by under 1% against 300 ns.
RELEASE = 3e-9
PROBE_RUN = 250e-9
PROBE_FROM = 12e-9
BLOCK = 4

# Charge kicks into ph0 for the impulse sensitivity: 24 kicks of 5 fC, triangles 20 ps wide, each
# 3 1/24 periods after the last, so that together they step once through the cycle. Their signs
# alternate, so that the shifts do not add up to a ramp that the fit could take for a slow drift.
KICKS = 24
KICK_CHARGE = 5e-15
KICK_WIDTH = 20e-12
KICK_FIRST = 45e-9
KICK_GUARD = 0.75
NOISE_POINTS = 16
# The boosted rails are fed their level at each point through this inductance, which holds them at
# DC and leaves them free at every offset of the noise sweep, so the pump switches' noise reaches ph0.
RAIL_FEED = "1e9"
# the white floor, at which the pump switches' share is read device by device
FLOOR = 1e9
PHASE_NODES = {f"ph{k}" for k in range(8)}

# The pump's noise flows only while up and down overlap in the detector's reset, at most 250 ps of
# each reference period by the plan's reset delay
RESET_PULSE = 250e-12

RING_NODES = [f"ph{k}" for k in range(8)]
RAILS = [f"xring.vc{rail}_{side}{stage}" for side in "ab" for stage in range(4) for rail in "pn"]
INCLUDES_RING = ["spice/wires/vco_mirror_wires.spice", "spice/wires/ring_core_wires.spice", "spice/wires/phase_buffer_wires.spice"]
INCLUDES_PUMP = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]
# offsets at which the phase noise is summed and integrated
OFFSETS = np.geomspace(1e3, 100e6, 121)


def wave(run, nodes):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {run}.txt " + " ".join(nodes)]


class Tuning:
    """The ring's frequency by band and control voltage, from transients run as the search asks for them."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.taps = taps.all_volts(vdd)
        self.probes = {}

    def probe(self, band, volts):
        key = (band, round(volts, 6))
        if key not in self.probes:
            run = f"model_b{band}_{round(volts * 1000):04d}mv"
            control = [f"tran {STEP} {PROBE_RUN} 0 {STEP}", *wave(run, ["v(ph0)", "v(ph4)", "v(vring)", "i(vsense)"])]
            text = spice.deck(run, "benches/model_ring.sp", {"band": band, "vctrl_set": volts, "trel": RELEASE}, INCLUDES_RING, control)
            spice.run(run, text, minutes=10)
            data = waves.read(spice.folder() / f"{run}.txt")
            self.probes[key] = ring_figures(data, PROBE_FROM, f"band {band} at {volts:.3f} V")
        return self.probes[key]

    def measure_taps(self, band):
        missing = [volts for volts in self.taps if (band, round(volts, 6)) not in self.probes]
        with ThreadPoolExecutor(THREADS) as pool:
            list(pool.map(lambda volts: self.probe(band, volts), missing))
        return [self.probe(band, volts) for volts in self.taps]

    def curve(self, band, quantity="hertz"):
        values = [self.probe(band, volts)[quantity] for volts in self.taps]
        return np.polynomial.Polynomial.fit(self.taps, values, 2).convert()

    def __call__(self, band, volts):
        """Frequency in Hz: measured at a tap, else the quadratic through the taps, straight beyond them."""
        for tap in self.taps:
            if abs(volts - tap) < 1e-9:
                return self.probe(band, tap)["hertz"]
        curve = self.curve(band)
        low, high = self.taps[0], self.taps[-1]
        if volts < low:
            return float(curve(low) + curve.deriv()(low) * (volts - low))
        if volts > high:
            return float(curve(high) + curve.deriv()(high) * (volts - high))
        return float(curve(volts))


def ring_figures(data, start, what):
    """Settled frequency, and the ring's supply level and current over the last quarter of a probe."""
    t = data["time"]
    edges = measure.crossings(t, data["v(ph0)"] - data["v(ph4)"], 0.0, "rise")
    edges = edges[edges >= start]
    try:
        times, hertz = ring.block_frequencies(edges, BLOCK)
        settled = ring.settled_frequency(times, hertz, limit=0.05)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{what}: {error}") from None
    late = t >= t[-1] - (t[-1] - start) / 4
    return {"hertz": settled, "last_hertz": float(hertz[-1]), "vring": float(np.mean(data["v(vring)"][late])),
            "iring": float(np.mean(data["i(vsense)"][late]))}


def kick_source(period, path):
    """A current source into ph0 with KICKS triangular kicks, written to path. Returns the kick centres."""
    spacing = (3 + 1 / KICKS) * period
    centres = KICK_FIRST + spacing * np.arange(KICKS)
    signs = np.where(np.arange(KICKS) % 2, -1.0, 1.0)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre, sign in zip(centres, signs):
        points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {sign * peak:.6e}", f"{centre + KICK_WIDTH / 2:.6e} 0"]
    path.write_text("* charge kicks into ph0\nikick vss ph0 pwl(" + " ".join(points) + ")\n")
    return centres, signs


def sensitivity(band, vctrl, hertz):
    """Kicked run at the lock point: the sensitivity of ph0, and the ring's state at points of one cycle.

    hertz is the ring's frequency while it is kicked, still settling from the release, which spaces
    the kicks so that they step through the cycle.
    """
    run = "model_kicks"
    path = spice.folder() / "model_kicks_source.sp"
    period = 1 / hertz
    centres, signs = kick_source(period, path)
    stop = centres[-1] + 4 * period
    nodes = [f"v({node})" for node in RING_NODES + RAILS] + ["v(vring)", "i(vsense)"]
    control = [f"tran {STEP} {stop:.6e} 0 {STEP}", *wave(run, nodes)]
    params = {"band": band, "vctrl_set": vctrl, "trel": RELEASE}
    spice.run(run, spice.deck(run, "benches/model_ring.sp", params, INCLUDES_RING + [str(path)], control), minutes=15)
    data = waves.read(spice.folder() / f"{run}.txt")
    t = data["time"]

    crossings, kinds = [], []
    for pair in range(4):
        difference = data[f"v(ph{pair})"] - data[f"v(ph{pair + 4})"]
        for direction, edge in enumerate(("rise", "fall")):
            times = measure.crossings(t, difference, 0.0, edge)
            crossings.append(times)
            kinds.append(np.full(times.size, 2 * pair + direction))
    crossings, kinds = np.concatenate(crossings), np.concatenate(kinds)
    order = np.argsort(crossings)
    crossings, kinds = crossings[order], kinds[order]
    rising = crossings[kinds == 0]

    # one clean cycle before the first kick: frequency, power and the points where noise is read
    before = rising[(rising > PROBE_FROM + 10e-9) & (rising < KICK_FIRST - period)]
    if before.size < 9:
        raise measure.MeasureError("fewer than eight clean cycles before the first kick")
    hertz = 8 / (before[-1] - before[-9])
    cycle_start, cycle_stop = before[-2], before[-1]
    instants = cycle_start + (cycle_stop - cycle_start) * np.arange(NOISE_POINTS) / NOISE_POINTS
    state = {node: np.interp(instants, t, data[f"v({node})"]) for node in RING_NODES + RAILS + ["vring"]}
    clean = (t >= before[-9]) & (t <= before[-1])
    current = float(np.mean(data["i(vsense)"][clean]))

    fitted = crossings >= PROBE_FROM + 20e-9
    shifts = ring.kick_shifts(crossings[fitted], kinds[fitted], centres, KICK_GUARD * period) * signs
    phases = ring.kick_phases(centres, rising)
    return {"hertz": hertz, "current": current, "phases": phases, "sensitivity": shifts / KICK_CHARGE,
            "noise_phases": np.arange(NOISE_POINTS) / NOISE_POINTS, "state": state}


def ring_noise(state):
    """Short-circuit noise current into ph0 (A^2/Hz) at each point of the ring's cycle, and every device's share at the floor.

    The phases and vring are held by sources, and the boosted rails are fed their level through
    RAIL_FEED and are otherwise free.
    """
    run = "model_ring_noise"
    nodes = RING_NODES + RAILS + ["vring"]
    path = spice.folder() / "model_hold.sp"
    lines = []
    for node in nodes:
        name = node.replace(".", "_")
        if node in RAILS:
            lines += [f"vhold_{name} feed_{name} vss dc {state[node][0]:.6f}", f"lfeed_{name} feed_{name} {node} {RAIL_FEED}"]
        else:
            lines.append(f"vhold_{name} {node} vss dc {state[node][0]:.6f}" + (" ac 1" if node == "ph0" else ""))
    path.write_text("* the ring's nodes held, its rails fed\n" + "\n".join(lines) + "\n")

    # Each point's spectrum, then a second analysis at the floor that writes every device's noise. A
    # spectrum leaves two plots and the one-point analysis one, its own, which is then the current plot,
    # so the spectra are noise1, noise4, noise7, ...
    control = ["set filetype=ascii"]
    for index in range(NOISE_POINTS):
        control += [f"alter vhold_{node.replace('.', '_')} dc={state[node][index]:.6f}" for node in nodes]
        control += [f"noise v(sense) vhold_ph0 {NOISE_SWEEP}", f"setplot noise{3 * index + 1}", "set wr_singlescale", "set wr_vecnames",
                    f"wrdata {run}_{index}.txt onoise_spectrum"]
        control += [f"noise v(sense) vhold_ph0 lin 1 {FLOOR:g} {FLOOR:g} 1", f"write {run}_{index}_devices.raw"]
    spice.run(run, spice.deck(run, "benches/model_ring_noise.sp", includes=["spice/wires/ring_core_wires.spice", str(path)], control=control), minutes=10)
    spectra = [spectrum(spice.folder() / f"{run}_{index}.txt") for index in range(NOISE_POINTS)]
    devices = [device_noise(spice.folder() / f"{run}_{index}_devices.raw") for index in range(NOISE_POINTS)]
    return spectra[0][0], np.array([values for _, values in spectra]), devices


def device_noise(path):
    """Output noise density (V^2/Hz) of every device in an ASCII raw file of one noise point, by its instance path."""
    try:
        lines = Path(path).read_text().splitlines()
        start, values = lines.index("Variables:"), lines.index("Values:")
    except (OSError, ValueError):
        raise waves.WaveError(f"{path}: no noise summary") from None
    names = [line.split()[1] for line in lines[start + 1:values]]
    numbers = [line.split()[-1] for line in lines[values + 1:] if line.strip()]
    if len(numbers) != len(names):
        raise waves.WaveError(f"{path}: {len(names)} vectors but {len(numbers)} values")
    found = {}
    for name, number in zip(names, numbers):
        parts = name.split(".")
        # a device's total is onoise.m.<instance path>.m<model>; its parts have one more level
        if parts[:2] == ["onoise", "m"] and len(parts) >= 4 and parts[-1].startswith("m"):
            found[".".join(parts[2:-1])] = float(number) ** 2
    total = dict(zip(names, numbers)).get("onoise_spectrum")
    if not found or total is None:
        raise waves.WaveError(f"{path}: no device noise")
    return found, float(total) ** 2


def pump_switches(netlist):
    """Instance paths of the ring core's pump switches in a netlist: channels that join a boosted rail or a boost plate to vss or vring, gated by a phase.

    The drawn core is flat, so its devices are found by their nodes; in the schematic core they sit in ring_inverter.
    """
    subcircuits, name = {}, None
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            name = words[1]
            subcircuits[name] = []
        elif words[0] == ".ends":
            name = None
        elif name and words[0][0] in "xm" and len(words) >= 6:
            subcircuits[name].append(words[:5])
    found = set()
    for device, drain, gate, source, _ in subcircuits.get("ring_core", []):
        channel = {drain, source}
        pumped = any(node.startswith(("vcp_", "vcn_")) or node.endswith(("_xn", "_xp")) for node in channel)
        if gate in PHASE_NODES and pumped and channel & {"vss", "vring"}:
            found.add(f"xring.{device}")
    for device, drain, gate, source, _ in subcircuits.get("ring_inverter", []):
        if gate in {"in", "inb"} and {drain, source} & {"vcp", "vcn", "xn", "xp"} and {drain, source} & {"vss", "vring"}:
            found |= {f"xring.x{stage}.{device}" for stage in ("a0", "b0", "a1", "b1", "a2", "b2", "a3", "b3")}
    if not found:
        raise measure.MeasureError("the netlist's ring core has no pump switch")
    return found


def pump_switch_share(devices, switches, sensitivity):
    """Share of the ring's white phase noise from the pump switches: each point's device noise weighted by the sensitivity squared there."""
    switched = sum(weight ** 2 * sum(level for path, level in found.items() if path in switches) for (found, _), weight in zip(devices, sensitivity))
    total = sum(weight ** 2 * total for (_, total), weight in zip(devices, sensitivity))
    if not total > 0:
        raise measure.MeasureError("the ring's white noise is zero")
    return switched / total


def pump_spectra(vctrl, trim, vdd):
    run = "model_pump"
    control = noise_control(f"{run}_off", "vctrl", 1)
    control += [f"alter vup dc={vdd}", "alter vupb dc=0", f"alter vdn dc={vdd}", "alter vdnb dc=0"]
    control += noise_control(f"{run}_on", "vctrl", 2)
    spice.run(run, spice.deck(run, "benches/model_pump_noise.sp", {"vctrl_set": vctrl, "trim": trim}, INCLUDES_PUMP, control))
    f, idle = spectrum(spice.folder() / f"{run}_off.txt")
    _, both = spectrum(spice.folder() / f"{run}_on.txt")
    return f, idle + (RESET_PULSE * FREF) * np.clip(both - idle, 0, None)


def phase_noise(loop, free_ring, free_mirror, pump_f, pump_i):
    """L(f) of the locked output by source: ring and mirror through 1/(1+G), the pump through the closed loop."""
    error = np.abs(loop.error(OFFSETS)) ** 2
    return {"ring": free_ring * error, "mirror": free_mirror * error, "pump": noise.pump_noise(OFFSETS, pump_f, pump_i, loop)}


def cpu_seconds():
    """CPU time of this script and of its finished ngspice runs, in seconds."""
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return tuple(usage.ru_utime + usage.ru_stime for usage in used)


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    # A fully-on nfet_g5v0d10v5 gives negative thermal noise in the kit, so .noise would read low
    if "nfet_g5v0d10v5" in Path(spice.setting("SIGNOFF_NETLIST")).read_text().lower():
        raise spice.SimulationError("a block holds nfet_g5v0d10v5, whose noise the kit gets wrong when it is fully on")
    counts = package.read()
    tuning = Tuning(vdd)
    bandwidth_limits = loop_blocks.limits("bandwidth")

    # The logic's search and window-end counts on the ring's own transients pick the band and the trim
    calibration = startup.calibrate(tuning, tuning.taps, counts, N, FREF)
    band, trim = calibration["band"], calibration["trim"]
    count_low, count_high = calibration["count_low"], calibration["count_high"]
    probes = tuning.measure_taps(band)
    volts = list(tuning.taps)
    hertz = [probe["hertz"] for probe in probes]
    vlock, kvco = loop_blocks.lock_point(volts, hertz)
    iring = tuning.curve(band, "iring")
    vring = tuning.curve(band, "vring")
    hz_per_amp = kvco / iring.deriv()(vlock)

    # Sensitivity, mirror, pump and filter at the lock point
    with ThreadPoolExecutor(THREADS) as pool:
        kicked = pool.submit(sensitivity, band, vlock, float(tuning.curve(band, "last_hertz")(vlock)))
        mirrored = pool.submit(loop_blocks.mirror, "model_mirror", band, vlock, float(vring(vlock)))
        pumped = pool.submit(loop_blocks.pump_and_filter, "model_pump_filter", vdd, vlock)
        kicked, mirrored, (icp, filtered) = kicked.result(), mirrored.result(), pumped.result()
    ac_f, ac_response, c_ring, mirror_f, mirror_i = mirrored
    pole_mirror = mirror_pole(ac_f, ac_response)
    taps_current = [probe["iring"] for probe in probes]
    taps_ring = [probe["vring"] for probe in probes]
    pole_ring = loop_blocks.ring_pole(volts, taps_current, taps_ring, vlock, c_ring)

    # The calibrated loop, and the lowest and highest loop gain that the logic can leave
    loops = lambda code: build(icp[code], filtered, kvco, pole_mirror, pole_ring)
    choices = startup.trim_choices(count_low, count_high, N, counts)
    lowest_code, highest_code = startup.gain_extremes(choices, icp)
    loop, lowest, highest = loops(trim), loops(lowest_code), loops(highest_code)
    extremes = {"lowest": lowest, "highest": highest}
    crossovers = {name: model.crossover() / 1e6 for name, model in extremes.items()}
    margins = {name: model.phase_margin() for name, model in extremes.items()}
    worst_crossover = nearest_limit(crossovers, *bandwidth_limits)
    worst_margin = nearest_limit(margins, *loop_blocks.limits("phase_margin"))

    # Cold start through the logic's sequence at both extremes, on the probes the calibration already ran
    cold = {name: startup.cold_start(tuning, tuning.taps, counts, loops, code) for name, code in (("lowest", lowest_code), ("highest", highest_code))}
    with ThreadPoolExecutor(THREADS) as pool:
        ringed = pool.submit(ring_noise, kicked["state"])
        pump_noise = pool.submit(pump_spectra, vlock, lowest_code, vdd)
        (noise_f, ring_i, devices), (pump_f, pump_i) = ringed.result(), pump_noise.result()
    closed_phases = np.concatenate((kicked["phases"] - 1, kicked["phases"], kicked["phases"] + 1))
    order = np.argsort(closed_phases)
    at_points = np.interp(kicked["noise_phases"], closed_phases[order], np.tile(kicked["sensitivity"], 3)[order])
    switches = pump_switches(Path(spice.setting("SIGNOFF_NETLIST")).read_text())
    switch_share = pump_switch_share(devices, switches, at_points)

    free_ring = noise.ring_phase_noise(OFFSETS, CARRIER, kicked["phases"], kicked["sensitivity"], kicked["noise_phases"], noise_f, ring_i)
    free_mirror = noise.current_fm_noise(OFFSETS, mirror_f, mirror_i, hz_per_amp)
    sources = phase_noise(loop, free_ring, free_mirror, pump_f, pump_i)
    sources_lowest = phase_noise(lowest, free_ring, free_mirror, pump_f, pump_i)
    jitter = noise.jitter(OFFSETS, sum(sources.values()), carrier=CARRIER)
    jitter_lowest = noise.jitter(OFFSETS, sum(sources_lowest.values()), carrier=CARRIER)
    ring_1mhz = float(np.interp(np.log(1e6), np.log(OFFSETS), free_ring))
    oscillator_1mhz = ring_1mhz + float(np.interp(np.log(1e6), np.log(OFFSETS), free_mirror))
    power = vdd * kicked["current"]
    isf_mean, isf_square = noise.isf_moments(kicked["phases"], kicked["sensitivity"])
    np.savez(spice.folder() / "model_phase_noise.npz", offsets=OFFSETS, corner=corner["name"],
             **{f"locked_{name}": value for name, value in sources.items()},
             **{f"lowest_{name}": value for name, value in sources_lowest.items()}, free_ring=free_ring, free_mirror=free_mirror)

    figures = {
        "band": band,
        "count_low": count_low,
        "count_high": count_high,
        "trim": trim,
        "trim_lowest": lowest_code,
        "trim_highest": highest_code,
        "vctrl_lock_v": vlock,
        "kvco_mhz_per_v": kvco / 1e6,
        "count_gain_mhz_per_v": calibration["gain"] / 1e6,
        "icp_ua": icp[trim] * 1e6,
        "icp_lowest_ua": icp[lowest_code] * 1e6,
        "icp_highest_ua": icp[highest_code] * 1e6,
        "r_kohm": filtered[0] / 1e3,
        "c1_pf": filtered[1] * 1e12,
        "c2_pf": filtered[2] * 1e12,
        "mirror_pole_mhz": pole_mirror / 1e6,
        "ring_pole_mhz": pole_ring / 1e6,
        "crossover_mhz": loop.crossover() / 1e6,
        "margin_deg": loop.phase_margin(),
        "lowest_crossover_mhz": crossovers["lowest"],
        "lowest_phase_margin_deg": margins["lowest"],
        "highest_crossover_mhz": crossovers["highest"],
        "highest_phase_margin_deg": margins["highest"],
        "bandwidth_mhz": crossovers[worst_crossover],
        "closed_loop_3db_mhz": extremes[worst_crossover].closed_loop_3db() / 1e6,
        "phase_margin_deg": margins[worst_margin],
        "lock_time_lowest_us": cold["lowest"]["lock_time"] * 1e6,
        "lock_time_highest_us": cold["highest"]["lock_time"] * 1e6,
        "lock_time_us": max(result["lock_time"] for result in cold.values()) * 1e6,
        "acquire_us": max(result["acquire"] for result in cold.values()) * 1e6,
        "ring_mhz": kicked["hertz"] / 1e6,
        "ring_ma": kicked["current"] * 1e3,
        "isf_mean_ps_per_fc": isf_mean * 1e-3,
        "isf_rms_ps_per_fc": np.sqrt(isf_square) * 1e-3,
        "ring_core_pn_1mhz_dbc": 10 * np.log10(ring_1mhz),
        "pump_switch_share_pct": switch_share * 100,
        "ring_pn_1mhz_dbc": 10 * np.log10(oscillator_1mhz),
        "ring_core_fom_db": noise.figure_of_merit(ring_1mhz, 1e6, CARRIER, power),
        "ring_fom_db": noise.figure_of_merit(oscillator_1mhz, 1e6, CARRIER, power),
        "jitter_locked_ps": jitter * 1e12,
        "jitter_ps": jitter_lowest * 1e12,
    }
    for name, parts in (("locked", sources), ("lowest", sources_lowest)):
        for source, level in parts.items():
            figures[f"jitter_{name}_{source}_ps"] = noise.jitter(OFFSETS, level, carrier=CARRIER) * 1e12
    figures["cpu_model_s"], figures["cpu_ngspice_s"] = cpu_seconds()
    figures["cpu_s"] = figures["cpu_model_s"] + figures["cpu_ngspice_s"]
    print("search: " + ", ".join(f"band {trial} counted {counted}" for trial, counted in calibration["trials"]))
    print(f"window: band {band} counted {count_low} and {count_high}, trim {trim}; the logic can leave trims {choices}")
    print(f"bandwidth at the {worst_crossover} gain, phase margin at the {worst_margin}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, waves.WaveError, NoiseError, PackageError,
            startup.CalibrationError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
