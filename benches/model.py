"""Model bench: the blocks measured at the corner, then the phase-domain model's loop, cold start and jitter."""

import importlib.util
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from asaro import measure, spice, waves  # noqa: E402
from model import fit, noise, package, ring, startup  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.noise import NoiseError  # noqa: E402
from model.package import PackageError  # noqa: E402


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cp_bench = bench("cp")
loop_bench = bench("loop")

FREF = 50e6
N = 12
CARRIER = N * FREF
# the hold driver's taps, 5/18, 9/18 and 13/18 of vdd (design notes, cp)
TAP_FRACTIONS = (5 / 18, 9 / 18, 13 / 18)
THREADS = 2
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
NOISE_SWEEP = "dec 5 1k 1g"

# The pump's noise flows only while up and down overlap in the detector's reset, at most 250 ps of
# each reference period by the plan's reset delay
RESET_PULSE = 250e-12

RING_NODES = [f"ph{k}" for k in range(8)]
RAILS = [f"xring.vc{rail}_{side}{stage}" for side in "ab" for stage in range(4) for rail in "pn"]
INCLUDES_RING = ["spice/wires/vco_mirror_wires.spice", "spice/wires/ring_core_wires.spice", "spice/wires/phase_buffer_wires.spice"]
INCLUDES_PUMP = ["spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice"]
FILTER_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)
# offsets at which the phase noise is summed and integrated
OFFSETS = np.geomspace(1e3, 100e6, 121)


def wave(run, nodes):
    return ["set wr_singlescale", "set wr_vecnames", f"wrdata {run}.txt " + " ".join(nodes)]


class Tuning:
    """The ring's frequency by band and control voltage, from transients run as the search asks for them."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.taps = tuple(fraction * vdd for fraction in TAP_FRACTIONS)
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


def pump(vdd):
    """Up and down currents by trim code and level, from the pump bench's own operating points."""
    return cp_bench.currents(vdd)


def filter_values():
    lines = ["alter vctrl ac=1"]
    for index, f in enumerate(FILTER_FREQUENCIES, 1):
        lines += [f"ac lin 1 {f:g} {f:g}", f"let y_real_{index} = real(-i(vctrl))", f"let y_imag_{index} = imag(-i(vctrl))",
                  f"print y_real_{index} y_imag_{index}"]
    log = spice.run("model_filter", spice.deck("model_filter", "benches/cp.sp", includes=INCLUDES_PUMP, control=lines))
    found = spice.values(log)
    y = []
    for index, _ in enumerate(FILTER_FREQUENCIES, 1):
        if f"y_real_{index}" not in found or f"y_imag_{index}" not in found:
            raise spice.SimulationError(f"model_filter printed no admittance {index}")
        y.append(complex(found[f"y_real_{index}"], found[f"y_imag_{index}"]))
    return fit.filter_values(FILTER_FREQUENCIES, y)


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


def mirror(band, vctrl, vring):
    """Gain and extra lag of the fine V-to-I into the ring's node, the node's capacitance, and its noise current."""
    run = "model_mirror"
    # ngspice numbers its plots across analyses, so the noise runs first to keep its spectrum in noise1
    control = noise_control(f"{run}_noise", "vctl", 1)
    control += ["ac dec 10 10k 1g", f"wrdata {run}_ac.txt v(sense)", "alter vctl ac=0", "alter vring ac=1",
                "ac lin 1 10meg 10meg", "let c_ring = imag(i(vring)) / (2 * pi * 10e6)", "print c_ring"]
    params = {"band": band, "vctrl_set": vctrl, "vring_set": vring}
    log = spice.run(run, spice.deck(run, "benches/model_mirror.sp", params, ["spice/wires/vco_mirror_wires.spice", "spice/wires/bias_wires.spice"], control))
    table = np.loadtxt((spice.folder() / f"{run}_ac.txt").read_text().splitlines()[1:], ndmin=2)
    f, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    found = spice.values(log)
    if "c_ring" not in found:
        raise spice.SimulationError("model_mirror printed no c_ring")
    noise_f, noise_i = spectrum(spice.folder() / f"{run}_noise.txt")
    return f, response, -found["c_ring"], noise_f, noise_i


def mirror_pole(f, response, at=5e6):
    """Single pole that gives the mirror's lag at `at`, against its phase at the lowest frequency."""
    phase = np.unwrap(np.angle(response))
    lag = -(np.interp(np.log(at), np.log(f), phase) - phase[0])
    if not 0 < lag < np.pi / 2:
        raise measure.MeasureError(f"the mirror's lag at {at / 1e6:g} MHz is {np.degrees(lag):.1f} degrees")
    return at / np.tan(lag)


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
    """Short-circuit noise current into ph0 (A^2/Hz) with the ring held at each of its cycle's points."""
    run = "model_ring_noise"
    nodes = RING_NODES + RAILS + ["vring"]
    path = spice.folder() / "model_hold.sp"
    lines = [f"vhold_{node.replace('.', '_')} {node} vss dc {state[node][0]:.6f}" + (" ac 1" if node == "ph0" else "") for node in nodes]
    path.write_text("* the ring's nodes held\n" + "\n".join(lines) + "\n")
    control = []
    for index in range(NOISE_POINTS):
        control += [f"alter vhold_{node.replace('.', '_')} dc={state[node][index]:.6f}" for node in nodes]
        control += noise_control(f"{run}_{index}", "vhold_ph0", index + 1)
    spice.run(run, spice.deck(run, "benches/model_ring_noise.sp", includes=["spice/wires/ring_core_wires.spice", str(path)], control=control), minutes=10)
    spectra = [spectrum(spice.folder() / f"{run}_{index}.txt") for index in range(NOISE_POINTS)]
    return spectra[0][0], np.array([values for _, values in spectra])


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

    # Pump and filter
    with ThreadPoolExecutor(THREADS) as pool:
        currents, (r, c1, c2) = pool.map(lambda job: job(), (lambda: pump(vdd), filter_values))

    # The logic's search and window-end counts on the ring's own transients pick the band and the trim
    calibration = startup.calibrate(tuning, tuning.taps, counts, N, FREF)
    band, trim = calibration["band"], calibration["trim"]
    probes = tuning.measure_taps(band)
    volts = [tuning.taps[k] for k in range(3)]
    hertz = [probe["hertz"] for probe in probes]
    vlock, kvco = loop_bench.lock_point(volts, hertz)
    iring = tuning.curve(band, "iring")
    vring = tuning.curve(band, "vring")
    hz_per_amp = kvco / iring.deriv()(vlock)
    ring_resistance = vring.deriv()(vlock) / iring.deriv()(vlock)

    # pump current at the lock point, trim 1, mean of up and down
    levels = cp_bench.LEVELS
    up = np.interp(vlock, levels, [currents["up", 1, level] for level in levels])
    down = np.interp(vlock, levels, [currents["dn", 1, level] for level in levels])
    icp = (up + down) / 2
    trim_ratio = {code: currents["up", code, 0.9] / currents["up", 1, 0.9] for code in cp_bench.CODES}

    # Sensitivity, mirror and pump noise at the lock point
    with ThreadPoolExecutor(THREADS) as pool:
        kicked = pool.submit(sensitivity, band, vlock, float(tuning.curve(band, "last_hertz")(vlock)))
        mirrored = pool.submit(mirror, band, vlock, float(vring(vlock)))
        kicked, mirrored = kicked.result(), mirrored.result()
    ac_f, ac_response, c_ring, mirror_f, mirror_i = mirrored
    pole_mirror = mirror_pole(ac_f, ac_response)
    pole_ring = 1 / (2 * np.pi * ring_resistance * c_ring)

    # Cold start through the logic's sequence, on the probes the calibration already ran
    base = Loop(icp, r, c1, c2, N, kvco, mirror_pole=pole_mirror, ring_pole=pole_ring, fref=FREF)
    cold = startup.cold_start(tuning, tuning.taps, counts, base)
    with ThreadPoolExecutor(THREADS) as pool:
        ringed = pool.submit(ring_noise, kicked["state"])
        pumped = pool.submit(pump_spectra, vlock, trim, vdd)
        (noise_f, ring_i), (pump_f, pump_i) = ringed.result(), pumped.result()

    # Loop as calibrated, and at the lowest gain that the trim can leave
    delay = 0.5 / FREF
    loop = Loop(icp * trim_ratio[trim], r, c1, c2, N, kvco, delay, pole_mirror, pole_ring, FREF)
    lowest = Loop(icp, r, c1, c2, N, startup.lowest_trimmed_gain(), delay, pole_mirror, pole_ring, FREF)

    free_ring = noise.ring_phase_noise(OFFSETS, CARRIER, kicked["phases"], kicked["sensitivity"],
                                       kicked["noise_phases"], noise_f, ring_i)
    free_mirror = noise.current_fm_noise(OFFSETS, mirror_f, mirror_i, hz_per_amp)
    sources = phase_noise(loop, free_ring, free_mirror, pump_f, pump_i)
    sources_lowest = phase_noise(lowest, free_ring, free_mirror, pump_f, pump_i)
    total = sum(sources.values())
    total_lowest = sum(sources_lowest.values())
    jitter = noise.jitter(OFFSETS, total, carrier=CARRIER)
    jitter_lowest = noise.jitter(OFFSETS, total_lowest, carrier=CARRIER)
    ring_1mhz = float(np.interp(np.log(1e6), np.log(OFFSETS), free_ring))
    oscillator_1mhz = ring_1mhz + float(np.interp(np.log(1e6), np.log(OFFSETS), free_mirror))
    power = vdd * kicked["current"]
    isf_mean, isf_square = noise.isf_moments(kicked["phases"], kicked["sensitivity"])
    np.savez(spice.folder() / "model_phase_noise.npz", offsets=OFFSETS, corner=corner["name"],
             **{f"locked_{name}": value for name, value in sources.items()},
             **{f"lowest_{name}": value for name, value in sources_lowest.items()}, free_ring=free_ring, free_mirror=free_mirror)

    figures = {
        "band": band,
        "vctrl_lock_v": vlock,
        "kvco_mhz_per_v": kvco / 1e6,
        "count_gain_mhz_per_v": cold["gain"] / 1e6,
        "trim": trim,
        "icp_ua": icp * 1e6,
        "r_kohm": r / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
        "mirror_pole_mhz": pole_mirror / 1e6,
        "ring_pole_mhz": pole_ring / 1e6,
        "bandwidth_mhz": loop.crossover() / 1e6,
        "closed_loop_3db_mhz": loop.closed_loop_3db() / 1e6,
        "phase_margin_deg": loop.phase_margin(),
        "lowest_crossover_mhz": lowest.crossover() / 1e6,
        "lowest_phase_margin_deg": lowest.phase_margin(),
        "lock_time_us": cold["lock_time"] * 1e6,
        "acquire_us": cold["acquire"] * 1e6,
        "ring_mhz": kicked["hertz"] / 1e6,
        "ring_ma": kicked["current"] * 1e3,
        "isf_mean_ps_per_fc": isf_mean * 1e-3,
        "isf_rms_ps_per_fc": np.sqrt(isf_square) * 1e-3,
        "ring_core_pn_1mhz_dbc": 10 * np.log10(ring_1mhz),
        "ring_pn_1mhz_dbc": 10 * np.log10(oscillator_1mhz),
        "ring_core_fom_db": noise.figure_of_merit(ring_1mhz, 1e6, CARRIER, power),
        "ring_fom_db": noise.figure_of_merit(oscillator_1mhz, 1e6, CARRIER, power),
        "jitter_locked_ps": jitter * 1e12,
        "jitter_lowest_crossover_ps": jitter_lowest * 1e12,
        "jitter_ps": max(jitter, jitter_lowest) * 1e12,
    }
    for name, parts in (("locked", sources), ("lowest", sources_lowest)):
        for source, level in parts.items():
            figures[f"jitter_{name}_{source}_ps"] = noise.jitter(OFFSETS, level, carrier=CARRIER) * 1e12
    figures["cpu_model_s"], figures["cpu_ngspice_s"] = cpu_seconds()
    figures["cpu_s"] = figures["cpu_model_s"] + figures["cpu_ngspice_s"]
    print("search: " + ", ".join(f"band {trial} counted {counted}" for trial, counted in cold["trials"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, waves.WaveError, NoiseError, PackageError,
            startup.CalibrationError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
