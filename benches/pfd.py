"""Detector reset width, early reference or feedback, and dead zone, with the pump and filter as its load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import spice, waves
from asaro.pump import charge, dead_zone, early_ok, overlap, pulse

PERIOD = 20e-9
FIRST = 5e-9
EDGE = 100e-12
WARM_CYCLES = 2
EARLY = 1000e-12
SEARCH = (200e-12, 100e-12, 50e-12, 20e-12, 10e-12, 5e-12)
EARLY_TOLERANCE = 0.15


def schedule():
    """Feedback delay after ref for each cycle: each error and its mirror, each followed by an aligned cycle."""
    delays = [0.0] * (WARM_CYCLES + 1)
    for error in (EARLY, *SEARCH):
        delays += [error, 0.0, -error, 0.0]
    return delays


def feedback_source(vdd, delays):
    """PWL text for the feedback source: 100 ps edges, half-period high, each rise late by its delay."""
    points = [(0.0, 0.0)]
    for cycle, delay in enumerate(delays):
        rise = FIRST + cycle * PERIOD + delay
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    body = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"Vfb fb_source 0 pwl({body})\n"


def main():
    vdd = spice.corner()["vdd"]
    delays = schedule()
    stop = FIRST + len(delays) * PERIOD

    folder = spice.folder()
    source = folder / "pfd_feedback.inc"
    source.write_text(feedback_source(vdd, delays))
    control = [
        f"tran 1p {stop:.6g} 0 20p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pfd.txt i(vsense) v(up) v(dn)",
    ]
    params = {"period": PERIOD, "first": FIRST, "edge": EDGE}
    includes = ["spice/wires/pfd_wires.spice", "spice/wires/cp_wires.spice", "spice/wires/lpf_wires.spice", source]
    spice.run("pfd", spice.deck("pfd", "benches/pfd.sp", params, includes, control))
    table = waves.read(folder / "pfd.txt")
    t, current, up, down = table["time"], table["i(vsense)"], table["v(up)"], table["v(dn)"]

    # Each window starts a quarter period before its reference edge
    def window(cycle):
        start = FIRST + cycle * PERIOD - PERIOD / 4
        return start, start + PERIOD

    # The flip-flops power up in any state, so the warm-up cycles are left out
    measured = range(WARM_CYCLES, len(delays))
    charges = {cycle: charge(t, current, *window(cycle)) for cycle in measured}
    pulses = {cycle: (pulse(t, up, vdd / 2, *window(cycle)), pulse(t, down, vdd / 2, *window(cycle))) for cycle in measured}

    aligned = [cycle for cycle in measured if delays[cycle] == 0]
    reset = np.mean([overlap(*pulses[cycle]) for cycle in aligned])

    def moved(cycle):
        return charges[cycle] - (charges[cycle - 1] + charges[cycle + 1]) / 2

    def width(edges):
        return edges[1] - edges[0]

    early = delays.index(EARLY)
    late = delays.index(-EARLY)
    up_excess = width(pulses[early][0]) - width(pulses[early][1])
    down_excess = width(pulses[late][1]) - width(pulses[late][0])
    up_ok = early_ok(up_excess, EARLY, charges[early], +1, EARLY_TOLERANCE)
    down_ok = early_ok(down_excess, EARLY, charges[late], -1, EARLY_TOLERANCE)

    gain = (moved(early) - moved(late)) / (2 * EARLY)
    offset = np.mean([charges[cycle] for cycle in aligned]) / gain
    results = []
    for error in SEARCH:
        plus, minus = moved(delays.index(error)), moved(delays.index(-error))
        results.append(plus > 0 and minus < 0)
        print(f"error {error * 1e12:.0f} ps: charge {plus * 1e15:+.4f} fC early ref, {minus * 1e15:+.4f} fC early fb")

    print(f"reset_ps = {reset * 1e12:.1f}")
    print(f"up_excess_ps = {up_excess * 1e12:.1f}")
    print(f"dn_excess_ps = {down_excess * 1e12:.1f}")
    print(f"up_early_ok = {int(up_ok)}")
    print(f"dn_early_ok = {int(down_ok)}")
    print(f"gain_ua = {gain * 1e6:.2f}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"dead_zone_ps = {dead_zone(SEARCH, results) * 1e12:.0f}")


if __name__ == "__main__":
    main()
