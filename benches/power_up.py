"""Power-up bench: a supply ramp through the logic's sequencer to its first band trial, on transistors."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import measure, spice, waves
from model import package

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/asaro_pkg.sv", "rtl/asaro_fb_counter.sv", "rtl/asaro_monitor.sv", "rtl/asaro_ctrl.sv",
           "benches/power_up/power_up_bench.sv"]
INCLUDES = ["benches/sampler_load.sp", "spice/asaro_phase.spice"] + [
    f"spice/wires/{block}_wires.spice" for block in ("bias", "pfd", "cp", "lpf", "vco_mirror", "ring_core", "phase_buffer", "divider")]
CONSTANTS = ("BIAS_CYCLES", "START_CYCLES", "RELEASE_SETTLE_CYCLES", "RELEASE_CYCLES", "RELEASE_MIN_EDGES")
TRIAL_STATE = 3

CLOCK_PERIOD = 20e-9
RAMP = 1e-6
RESET = 1.2e-6
# the run ends this many reference cycles after the first band trial begins
AFTER_TRIAL = 2
# Step limit from a quarter cycle before start rises, as the loop bench's at each corner, and before it.
# Over the bias phase the ring gives no edge with start low (the runs with the limit from the ramp's
# start, design notes, logic), so it runs without the limit.
STEP = {"tt": 33e-12, "ss": 33e-12, "ff": 20e-12}
RAMP_STEP = "1n"
NODES = ["v(start)", "v(ring_en)", "v(en)", "v(clk_ph0)", "v(fb_clk)", "vsup#branch"]

STATE = re.compile(r"^logic state (\d+) at ([\d.]+) ns\s*$", re.MULTILINE)
RELEASE = re.compile(r"^logic release count (\d+) at ([\d.]+) ns\s*$", re.MULTILINE)


class SequenceError(ValueError):
    pass


def schedule(constants, period=CLOCK_PERIOD, ramp=RAMP, reset=RESET):
    """Times of the sequence from the package's counts: the first reference edge after reset, on which
    the logic leaves its off state, the edge that raises start, the start of the first band trial, and
    the end of the run."""
    if period <= 0 or reset <= ramp:
        raise SequenceError(f"period {period} and reset {reset} after the ramp {ramp} do not make a sequence")
    first = ramp + period / 2
    while first <= reset:
        first += period
    cycles = 1 + constants["BIAS_CYCLES"] + constants["START_CYCLES"] + constants["RELEASE_SETTLE_CYCLES"] + constants["RELEASE_CYCLES"]
    trial = first + cycles * period
    start = first + constants["BIAS_CYCLES"] * period
    return {"first_edge": first, "start": start, "trial": trial, "end": trial + AFTER_TRIAL * period}


def logic_report(log):
    """States that the sequencer entered, in order with their times, and the release checks' counts."""
    states = [(int(state), float(time) * 1e-9) for state, time in STATE.findall(log)]
    releases = [int(count) for count, _ in RELEASE.findall(log)]
    if not states:
        raise SequenceError("the sequencer reported no state")
    return states, releases


def first_crossing(t, v, level, edge, after):
    times = measure.crossings(t, v, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise measure.MeasureError(f"no {edge} crossing of {level:g} after {after:g} s")
    return float(times[0])


def rising_edges(t, v, level, start, stop):
    """Rising crossings of level in [start, stop)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times[(times >= start) & (times < stop)]


def sequence(table, vdd, states, releases, constants, reset=RESET, period=CLOCK_PERIOD):
    """Figures of the start-up order: ring_en after start, start held with ring_en for START_CYCLES,
    the ring dark until ring_en, the release check's count, and the first trial reached."""
    t = table["time"]
    half = vdd / 2
    start_rise = first_crossing(t, table["v(start)"], half, "rise", reset)
    ring_rise = first_crossing(t, table["v(ring_en)"], half, "rise", reset)
    bias_rise = first_crossing(t, table["v(en)"], half, "rise", reset)
    start_fall = first_crossing(t, table["v(start)"], half, "fall", start_rise)
    if not releases:
        raise SequenceError("the sequencer reported no release check")
    release = releases[0]
    trial = [time for state, time in states if state == TRIAL_STATE]

    running = rising_edges(t, table["v(clk_ph0)"], half, bias_rise, t[-1])
    if running.size == 0:
        raise measure.MeasureError("the ring gave no edge after the bias was enabled")
    before = rising_edges(t, table["v(clk_ph0)"], half, bias_rise, ring_rise).size
    held = rising_edges(t, table["v(clk_ph0)"], half, ring_rise, start_fall).size
    after = rising_edges(t, table["v(clk_ph0)"], half, start_fall, t[-1])
    figures = {
        "ring_en_lead_ns": (ring_rise - start_rise) * 1e9,
        "start_with_ring_cycles": (start_fall - ring_rise) / period,
        "ring_first_edge_ns": (running[0] - ring_rise) * 1e9,
        "ring_edges_before_enable": before,
        "ring_edges_in_start": held,
        "release_count": release,
        "release_min": constants["RELEASE_MIN_EDGES"],
        "trial_reached": int(bool(trial)),
    }
    if after.size > 2:
        figures["f_release_mhz"] = (after.size - 1) / (after[-1] - after[0]) / 1e6
    in_order = (ring_rise > start_rise and figures["start_with_ring_cycles"] > constants["START_CYCLES"] - 0.5
                and before == 0 and release >= constants["RELEASE_MIN_EDGES"] and bool(trial))
    figures["start_ok"] = int(in_order)
    return figures


def off_current(table, start, stop):
    """Mean supply current in [start, stop), in microamperes, from the supply source's branch current."""
    window = waves.window(table, start, stop)
    if window["time"].size < 2:
        raise measure.MeasureError(f"no samples between {start:g} and {stop:g} s")
    return -float(np.trapezoid(window["vsup#branch"], window["time"]) / (window["time"][-1] - window["time"][0])) * 1e6


def compile_sequencer(where):
    target = Path(where) / "power_up.vvp"
    command = ["iverilog", "-g2012", "-s", "power_up_bench", "-o", str(target), *[str(ROOT / source) for source in SOURCES]]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise spice.SimulationError("iverilog is not installed") from error
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on the sequencer: {done.stderr.strip()}")
    return target


def control(times, step):
    # ngspice cuts trtol to 1 when XSPICE devices are present; the bridges only carry the logic's slow
    # signals (monitor notes)
    nodes = " ".join(NODES)
    return [
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {nodes}",
        f"tran {step:.6g} {times['end']:.6g} 0 {RAMP_STEP}",
        f"wrdata power_up.txt {nodes}",
    ]


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    constants = package.read(needed=CONSTANTS)
    times = schedule(constants)
    compile_sequencer(spice.folder())
    step = STEP[corner["name"]]
    params = {"tramp": f"{RAMP:.6g}", "trst": f"{RESET:.6g}", "tclk": f"{CLOCK_PERIOD:.6g}",
              "tfast": f"{times['start'] - CLOCK_PERIOD / 4:.6g}", "tstep": f"{step:.6g}"}
    log = spice.run("power_up", spice.deck("power_up", "benches/power_up.sp", params, INCLUDES,
                                           control(times, step)), minutes=40)
    states, releases = logic_report(log)
    table = waves.read(spice.folder() / "power_up.txt")
    figures = sequence(table, vdd, states, releases, constants)
    figures["idd_off_ua"] = off_current(table, RAMP + 0.1e-6, RESET)
    print("sequencer states: " + ", ".join(f"{state} at {time * 1e9:.0f} ns" for state, time in states))
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    from asaro import bench

    bench.run("power_up", main, (SequenceError, package.PackageError))
