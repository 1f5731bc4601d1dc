"""Phases bench: spacing and duty of the eight loaded buffer outputs, one mismatch sample a run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import bench, measure, spice, waves
from asaro.ring_deck import LOAD_INCLUDES, PRELUDE, TARGET

# Ring current for 600 MHz without mismatch, on the extracted core with boost capacitors of twice the
# first area (design-time runs of this deck, which read 600.2 MHz at 6.35 mA at tt, 599.8 at 7.52 mA at
# ss and 600.4 at 5.86 mA at ff; the first capacitors took 5.48, 6.35 and 5.01 mA, the schematic 3.72,
# 4.14 and 3.43 mA). Mismatch moves a sample by about 0.1%.
CURRENT = {"tt": 6.35e-3, "ss": 7.52e-3, "ff": 5.86e-3}
TOLERANCE = 0.03
# The ring leaves its operating point and runs in its start mode from about 4 ns. Released at 2 ns
# it fell into its common-mode latch at ff, and released at 6 or 10 ns it did so in one sample of 20
# at tt, but not at 20 or 40 ns. The sequencer holds start for 32 reference cycles, so start falls
# at 25 ns here.
RELEASE = 25e-9
# the period settles within 0.1% by 10 ns after release at ff
SETTLE = RELEASE + 10e-9
CYCLES = 8
# 20 ps is about 83 steps a ring cycle, and crossings are interpolated between steps. Against a
# 5 ps step (ff, sample 1) it moved the spacing by 0.03 deg and the duty by under 0.01%; 35 ps moved
# the spacing by 0.7 deg.
STEP = "20p"
INCLUDES = LOAD_INCLUDES + ["spice/wires/ring_core_wires.spice", "spice/wires/phase_buffer_wires.spice"]
OUTPUTS = [f"v(clk_ph{k})" for k in range(8)]


def control():
    stop = SETTLE + (CYCLES + 3) / TARGET
    nodes = "v(ph0) v(ph4) v(vring) " + " ".join(OUTPUTS)
    return [
        *PRELUDE,
        f"save {nodes}",
        f"tran {STEP} {stop:.6g} {SETTLE:.6g} {STEP}",
        f"wrdata phases.txt {nodes}",
    ]


def whole_cycles(data, vdd):
    """The data from the first rising edge of clk_ph0 through CYCLES whole cycles of it."""
    first, last = measure.cycle_window(data["time"], data["v(clk_ph0)"], vdd / 2, data["time"][0], CYCLES)
    # a sample past each end keeps the edges at the window's ends inside the data
    pad = 30e-12
    return waves.window(data, max(first - pad, data["time"][0]), min(last + pad, data["time"][-1]))


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    current = CURRENT[corner["name"]]

    params = {"iring": current, "trel": RELEASE}
    spice.run("phases", spice.deck("phases", "benches/phases.sp", params, INCLUDES, control()))
    data = whole_cycles(waves.read(spice.folder() / "phases.txt"), vdd)
    t = data["time"]
    start = t[0]

    hertz = measure.differential_frequency(t, data["v(ph0)"], data["v(ph4)"], start=start, min_cycles=CYCLES - 1)
    if abs(hertz / TARGET - 1) > TOLERANCE:
        raise measure.MeasureError(f"the ring ran at {hertz / 1e6:.1f} MHz, not near {TARGET / 1e6:.0f} MHz, so its current needs setting again")
    phases = [data[name] for name in OUTPUTS]
    rise, fall = measure.spacing_errors(t, phases, vdd / 2, start)
    pairs = {edge: measure.spacings(t, phases, vdd / 2, edge, start) for edge in ("rise", "fall")}
    duty = measure.duty_errors(t, phases, vdd / 2, start)

    figures = {
        "f_mhz": hertz / 1e6,
        "iring_ma": current * 1e3,
        "cycles": CYCLES,
        "spacing_rise_deg": rise,
        "spacing_fall_deg": fall,
        "spacing_error_deg": max(rise, fall),
        "duty_error_pct": duty,
    }
    # each adjacent pair's departure from 45 deg, signed, so a load on one phase shows in the mean over samples
    for edge, values in pairs.items():
        for index, spacing in enumerate(values):
            figures[f"spacing_{edge}_{index}{(index + 1) % 8}_deg"] = spacing - 45
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("phases", main)
