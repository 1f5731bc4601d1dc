"""Phase buffer bench: duty cycle, edge delays, input charge and supply power into the sampler load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import measure, spice, waves

CYCLES = 12
SETTLE_CYCLES = 4
SWING = (-0.2, 1.2)
INCLUDES = ["benches/sampler_load.sp", "spice/wires/phase_buffer_wires.spice"]


def mean_over(t, v, start, stop):
    """Time average of v from start to stop, by the trapezoid rule on the simulator's own steps."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is not inside the data")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("fewer than two samples in the window")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def switched_capacitance(t, current, swing, starts, half_period):
    """Charge into a pin over each half cycle that follows a start time, over the swing, as the largest.

    The input stage takes charge on both edges and its Miller part differs between them, so the worse
    half cycle is the one that loads the ring.
    """
    if not swing > 0:
        raise measure.MeasureError("swing must be positive")
    charges = []
    for start in starts:
        if start + half_period > t[-1]:
            continue
        charges.append(abs(mean_over(t, current, start, start + half_period)) * half_period)
    if not charges:
        raise measure.MeasureError("no whole half cycle to integrate")
    return max(charges) / swing


def simulate(freq):
    name = f"phase_buffer_{freq / 1e6:.0f}mhz"
    data = f"{name}.txt"
    control = [
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(inp) v(inn) v(out) i(vdd) i(vsense_p) i(vsense_n)",
    ]
    params = {"freq": f"{freq:g}", "cycles": CYCLES, "low": SWING[0], "high": SWING[1]}
    spice.run(name, spice.deck(name, "benches/phase_buffer.sp", params, INCLUDES, control))
    return waves.read(spice.folder() / data)


def main():
    vdd = spice.corner()["vdd"]

    figures = {}
    for freq in (600e6, 1e9):
        table = simulate(freq)
        t = table["time"]
        period = 1 / freq
        start = SETTLE_CYCLES * period
        late = t >= start
        t_late = t[late]
        differential = (table["v(inp)"] - table["v(inn)"])[late]
        out = table["v(out)"][late]

        duty = measure.duty(t_late, out, vdd / 2, min_cycles=CYCLES - SETTLE_CYCLES - 2)
        if freq == 1e9:
            figures["duty_1g_pct"] = duty
            continue

        figures["duty_pct"] = duty
        figures["delay_rise_ps"] = measure.delay(t_late, differential, out, 0.0, vdd / 2, "rise", "rise") * 1e12
        figures["delay_fall_ps"] = measure.delay(t_late, differential, out, 0.0, vdd / 2, "fall", "fall") * 1e12

        # charge from the start of each input edge to the start of the next
        edges = np.arange(SETTLE_CYCLES, CYCLES) * period
        swing = SWING[1] - SWING[0]
        starts = np.concatenate((edges, edges + period / 2))
        figures["input_ff"] = max(
            switched_capacitance(t, table["i(vsense_p)"], swing, starts, period / 2),
            switched_capacitance(t, table["i(vsense_n)"], swing, starts, period / 2),
        ) * 1e15

        stop = (CYCLES - 1) * period
        figures["power_uw"] = -mean_over(t, table["i(vdd)"], start, stop) * vdd * 1e6

    for key in ("duty_pct", "delay_rise_ps", "delay_fall_ps", "input_ff", "power_uw", "duty_1g_pct"):
        print(f"{key} = {figures[key]:.2f}")


if __name__ == "__main__":
    main()
