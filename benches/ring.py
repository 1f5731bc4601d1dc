"""Ring bench: tuning over every band at both ends of the control window, pump non-overlap, start-up."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, measure, spice, waves  # noqa: E402

BANDS = range(8)
WINDOW = (0.5, 1.3)
RELEASE = 4e-9
# The tuning runs release start 4 ns after the operating point, which the sequencer never does, so
# their frequency and margins are read in the steady state, once the band bias has recovered from
# that release (100 ns on). The start-up runs release start after the band bias has settled, as the
# sequencer does, and their margins are read from 10 ns after release, the release transient
# included. Both read the frequency from 100 ns after release, after the bypass of the band bias has
# opened, which moves it by up to 0.1% at ff.
MARGIN_FROM = 10e-9
SETTLE = 100e-9
# the low end of the window reads longer, so that a slow band 0 still gives three whole cycles
RUN = {"lo": 20e-9, "hi": 15e-9}
# The start-up runs hold start for the sequencer's 32 reference cycles. The margin in the release
# transient depends on where in its cycle the ring is released, and at ff band 0 read -12.7 mV after
# 16 cycles against +104.6 mV after 32, so the hold is part of the figure.
REFERENCE_PERIOD = 20e-9
START_CYCLES = 32
# waveforms are saved from a little before each read starts, so the first point lies ahead of it
LEAD = 2e-9
THREADS = 5
# 20 ps moved the frequency by under 0.1% against 10 ps in a design-time run at tt
STEP = "20p"
INCLUDES = ["benches/sampler_load.sp", "spice/wires/vco_mirror_wires.spice", "spice/wires/ring_core_wires.spice",
            "spice/wires/phase_buffer_wires.spice"]

# stage k inverts the complement of stage k-1; its pumps are clocked by the other input
INVERTERS = {}
for stage in range(4):
    first, second = f"ph{(stage + 3) % 8}", f"ph{(stage + 7) % 8}"
    INVERTERS[f"a{stage}"] = (first, second)
    INVERTERS[f"b{stage}"] = (second, first)

SWITCHES = {"mn2": "n", "mn3": "n", "mp2": "p", "mp3": "p"}
# The sizes come from the schematic, which LVS ties to the layout, because an extracted core is flat
# and has no ring_inverter to read them from.
SCHEMATIC = spice.ROOT / "spice" / "ring_core.spice"
BIAS_POINTS = [-0.4, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0]


def pump_switches(netlist=SCHEMATIC):
    """Model, W, L and fingers of the four pump switches, read from the ring_inverter of the core's schematic."""
    text = Path(netlist).read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+ring_inverter\b(.*?)^\.ends", text)
    if not body:
        raise spice.SimulationError(f"{netlist} has no ring_inverter")
    found = {}
    for line in body.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].lower().lstrip("x")
        if name in SWITCHES:
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
            model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
            found[name] = (model, float(values["w"]), float(values["l"]), int(float(values.get("nf", 1))))
    if set(found) != set(SWITCHES):
        raise spice.SimulationError(f"ring_inverter lacks pump switches {sorted(set(SWITCHES) - set(found))}")
    return found


def thresholds(switches):
    """Constant-current threshold of each pump switch against its body bias, from a replica DC bench."""
    lines = ["* replica pump switches", "vgn gn 0 0", "vgp gp 0 0"]
    for name, (model, w, l, nf) in switches.items():
        if SWITCHES[name] == "n":
            lines += [f"vd_{name} d_{name} 0 0.05", f"vb_{name} b_{name} 0 0",
                      f"x{name} d_{name} gn 0 b_{name} {model} w={w} l={l} nf={nf}"]
        else:
            lines += [f"vd_{name} d_{name} 0 -0.05", f"vb_{name} b_{name} 0 0",
                      f"x{name} d_{name} gp 0 b_{name} {model} w={w} l={l} nf={nf}"]
    Path(spice.folder() / "replica.cir").write_text("\n".join(lines) + "\n")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, bias in enumerate(BIAS_POINTS):
        # body below an NMOS source and above a PMOS source is reverse bias, positive here
        for name in switches:
            control.append(f"alter vb_{name} dc={-bias if SWITCHES[name] == 'n' else bias}")
        control += ["dc vgn 0 1.8 0.002", f"wrdata replica_n{index}.txt " + " ".join(f"i(vd_{n})" for n in switches if SWITCHES[n] == "n"),
                    "dc vgp 0 -1.8 -0.002", f"wrdata replica_p{index}.txt " + " ".join(f"i(vd_{n})" for n in switches if SWITCHES[n] == "p")]
    spice.run("replica", spice.deck("replica", spice.folder() / "replica.cir", control=control))
    table = {name: [] for name in switches}
    for index, _ in enumerate(BIAS_POINTS):
        for kind, sweep in (("n", "v-sweep"), ("p", "v-sweep")):
            data = waves.read(spice.folder() / f"replica_{kind}{index}.txt", scale=sweep)
            gate = np.abs(data[sweep])
            for name, (model, w, l, nf) in switches.items():
                if SWITCHES[name] == kind:
                    table[name].append(measure.threshold(gate, np.abs(data[f"i(vd_{name})"]), w, l))
    return {name: np.array(values) for name, values in table.items()}


def vth(table, name, reverse_bias):
    return np.interp(reverse_bias, BIAS_POINTS, table[name])


def margins(data, table, vdd, start):
    """Least pump margin of each kind over the eight inverters, in volts, after start."""
    keep = data["time"] >= start
    node = {key: value[keep] for key, value in data.items()}
    vring = node["v(vring)"]
    worst = {"n": np.inf, "p": np.inf}
    for inverter, (first, second) in INVERTERS.items():
        clock, other = node[f"v({first})"], node[f"v({second})"]
        low, high = node[f"v(xring.vcn_{inverter})"], node[f"v(xring.vcp_{inverter})"]

        # NMOS pump: the discharge switch from ground, the recharge switch from the low rail in its own well
        source = np.minimum(low, 0.0)
        margin = measure.nonoverlap_margin(clock, other - source, vth(table, "mn2", 0.0), vth(table, "mn3", source - low))
        worst["n"] = min(worst["n"], margin)

        # PMOS pump: the charge switch with its well at vdd, the recharge switch in the high rail's well
        source = np.maximum(high, vring)
        margin = measure.nonoverlap_margin(vring - clock, source - other, vth(table, "mp2", vdd - vring), vth(table, "mp3", high - source))
        worst["p"] = min(worst["p"], margin)
    return worst


NODES = [f"v(ph{k})" for k in range(8)] + ["v(vring)"] + [f"v(xring.vc{rail}_{name})" for name in INVERTERS for rail in "np"]


def keep():
    """Keep only the recorded nodes in memory."""
    return "save " + " ".join(NODES)


def record(band, level, kind=""):
    return f"wrdata ring{kind}_b{band}_{level}.txt " + " ".join(NODES)


def tuning(band):
    """One band at both ends of the window, in one ngspice run."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for level, volts in zip(("lo", "hi"), WINDOW):
        control += [f"alterparam vctrl_set={volts}", "reset", keep(), f"tran {STEP} {RELEASE + SETTLE + RUN[level]} {RELEASE + SETTLE - LEAD} {STEP}",
                    record(band, level)]
    name = f"ring_b{band}"
    return name, spice.deck(name, "benches/ring.sp", {"trel": RELEASE, "band": band}, INCLUDES, control)


def startup(band, volts, level):
    """Start released after START_CYCLES reference cycles."""
    release = START_CYCLES * REFERENCE_PERIOD
    control = ["set wr_singlescale", "set wr_vecnames", keep(), f"tran {STEP} {release + SETTLE + RUN[level]} {release + MARGIN_FROM - LEAD} {STEP}",
               record(band, level, "_start")]
    name = f"ring_start_b{band}"
    return name, spice.deck(name, "benches/ring.sp", {"trel": release, "band": band, "vctrl_set": volts}, INCLUDES, control)


def frequency(data, start, run):
    try:
        return measure.differential_frequency(data["time"], data["v(ph0)"], data["v(ph4)"], start=start, min_cycles=3)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{run}: {error}") from None


def main():
    corner = spice.corner()
    table = thresholds(pump_switches())
    # ten ngspice runs, one thread each, five at a time, the two long start-up runs first
    decks = [startup(7, WINDOW[1], "hi"), startup(0, WINDOW[0], "lo")] + [tuning(band) for band in BANDS]
    with ThreadPoolExecutor(THREADS) as pool:
        list(pool.map(lambda deck: spice.run(*deck, minutes=35), decks))
    release = START_CYCLES * REFERENCE_PERIOD

    figures = {}
    bands, worst, vring_max = [], {"n": np.inf, "p": np.inf}, 0.0
    for band in BANDS:
        pair = []
        for level in ("lo", "hi"):
            data = waves.read(spice.folder() / f"ring_b{band}_{level}.txt")
            start = RELEASE + SETTLE
            hertz = frequency(data, start, f"band {band} at the window's {level} end")
            pair.append(hertz)
            figures[f"f_b{band}_{level}_mhz"] = hertz / 1e6
            run_margins = margins(data, table, corner["vdd"], start)
            figures[f"nonoverlap_b{band}_{level}_mv"] = min(run_margins.values()) * 1e3
            for kind, value in run_margins.items():
                worst[kind] = min(worst[kind], value)
            vring_max = max(vring_max, float(np.max(data["v(vring)"][data["time"] >= start])))
        bands.append(tuple(pair))

    for band, level in ((7, "hi"), (0, "lo")):
        data = waves.read(spice.folder() / f"ring_start_b{band}_{level}.txt")
        hertz = frequency(data, release + SETTLE, f"start-up at band {band}")
        start = release + MARGIN_FROM
        figures[f"startup_b{band}_mhz"] = hertz / 1e6
        run_margins = margins(data, table, corner["vdd"], start)
        figures[f"nonoverlap_startup_b{band}_mv"] = min(run_margins.values()) * 1e3
        for kind, value in run_margins.items():
            worst[kind] = min(worst[kind], value)

    # The range ends come from the start-up runs, which hold start high long enough for the band bias
    # to settle before release, as the sequencer does. The tuning runs release start 4 ns
    # after the operating point, and their frequencies still read about 1.4% high at 100 ns (design
    # notes); they serve the overlap of adjacent bands, which both read high alike, and the margins.
    figures["f_low_mhz"] = figures["startup_b0_mhz"]
    figures["f_high_mhz"] = figures["startup_b7_mhz"]
    figures["band_overlap_pct"] = measure.band_overlap_pct(bands)
    figures["nonoverlap_n_mv"] = worst["n"] * 1e3
    figures["nonoverlap_p_mv"] = worst["p"] * 1e3
    figures["nonoverlap_mv"] = min(worst.values()) * 1e3
    figures["vring_max_v"] = vring_max
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("ring", main)
