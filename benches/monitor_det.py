"""Monitor detector bench: self-test zero and full scale, duty of phase 0 and spacing of phases 0 and 1.

Each reading is a binary search over the ladder code, eight comparisons in one transient. The control
script stops the run between clock edges, reads the comparator, and sets the next trial code as the
logic's sequencer would.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from asaro import measure, spice, waves

FREQ = 600e6
DUTY0 = 0.48
OFFSET1_DEG = 50.0
CLOCK_PERIOD = 20e-9
BITS = 8
# the ladder's tap spans 0 to 0.4 of vdd
LSB_AT_COMPARATOR = 0.4 / 256

# reading: select code, whether the phases run, and the settling time before the search
READINGS = {
    "zero": (16, False, 0.0),
    "full": (17, False, 0.0),
    "duty0": (0, True, 60e-9),
    "spacing01": (8, True, 60e-9),
}

# the mean of the XOR driver over whole phase cycles, from 10 ns on
PRESET_START = 10e-9
PRESET_CYCLES = 18

INCLUDES = ["spice/wires/monitor_det_wires.spice", "spice/wires/bias_wires.spice"]


def search_times(settle):
    """Stop times of one search: the first trial code is set, then each decision is read.

    A stop falls 10 ns before a rising clock edge, so a new code has half a cycle to settle.
    """
    first = CLOCK_PERIOD * (1 + round(settle / CLOCK_PERIOD))
    return [first + step * CLOCK_PERIOD for step in range(BITS + 1)]


def set_code(value, vdd):
    """Control lines that drive the code sources from the nutmeg vector named value."""
    lines = []
    for bit in range(BITS):
        weight = 2**bit
        lines.append(f"let bit = (floor({value}/{weight}) - 2*floor({value}/{2 * weight}))*{vdd}")
        lines.append(f"alter vcode{bit} dc = $&bit")
    return lines


def search_control(name, times, vdd, data):
    """The binary search: the largest code at which the comparator still finds the average above the tap."""
    lines = [f"stop when time = {time:.6g}" for time in times]
    lines += ["run", "let code = 0", "let trial = 128", *set_code("trial", vdd), "resume"]
    for step in range(1, BITS + 1):
        lines += [
            "let decision = v(cmp)[length(v(cmp))-1]",
            f"if decision > {vdd / 2}",
            "let code = trial",
            "end",
        ]
        if step < BITS:
            lines += [f"let trial = code + {2 ** (BITS - 1 - step)}", *set_code("trial", vdd)]
        lines += ["resume"]
    lines += [f'echo "{name}_code = $&code"', "set wr_singlescale", "set wr_vecnames", f"wrdata {data} v(xdet.avg) v(xdet.drive) v(xdet.ped)"]
    return lines


def select_params(select, vdd):
    return {f"sel{bit}": vdd * ((select >> bit) & 1) for bit in range(5)}


def steady_state(drive, ends):
    """avg and the pedestal driver's level for a mean XOR drive, from the self-tests' operating points.

    The filter is linear in the drive, so avg lies on the line through the zero and full-scale points,
    each a (drive, avg, ped) triple read at t = 0 of that self-test's run.
    """
    (drive0, avg0, ped0), (drive1, avg1, ped1) = ends["zero"], ends["full"]
    if drive1 - drive0 < 0.5:
        raise measure.MeasureError(f"the self-tests' drives {drive0:.3f} and {drive1:.3f} V do not span the XOR's swing")
    avg = avg0 + (avg1 - avg0) * (drive - drive0) / (drive1 - drive0)
    return avg, (ped0 + ped1) / 2


def preset(name, select, vdd, ends, drive=None):
    """Mean of the XOR driver over whole phase cycles of a short run, which sets the filter's steady state.

    The driver's levels sag with the current that charges the filter, so a run from an empty filter
    reads low. Passing that first mean as drive starts the filter near its steady state for a better one.
    """
    run = f"monitor_det_{name}_preset" if drive is None else f"monitor_det_{name}_preset_again"
    data = f"{run}.txt"
    stop = PRESET_START + PRESET_CYCLES / FREQ
    params = {"freq": f"{FREQ:g}", "duty0": DUTY0, "offset1": OFFSET1_DEG, "phases": 1, "stop": f"{stop:.6g}"}
    params.update(select_params(select, vdd))
    includes = list(INCLUDES)
    if drive is not None:
        avg, ped = steady_state(drive, ends)
        params.update(start_drive=f"{drive:.6g}", start_avg=f"{avg:.6g}", ped_level=f"{ped:.6g}")
        includes.append("benches/monitor_det_start.sp")
    control = ["run", "set wr_singlescale", "set wr_vecnames", f"wrdata {data} v(xdet.drive) v(clk_ph0) v(clk_ph1)"]
    spice.run(run, spice.deck(run, "benches/monitor_det.sp", params, includes, control))
    table = waves.read(spice.folder() / data)
    window = waves.window(table, PRESET_START, stop)
    mean = float(np.trapezoid(window["v(xdet.drive)"], window["time"]) / (window["time"][-1] - window["time"][0]))
    return mean, table


def search(name, vdd, presets, ends):
    """Code found for one reading. A reading with running phases leaves its preset run's waveforms in presets."""
    select, phases, settle = READINGS[name]
    times = search_times(settle)
    run = f"monitor_det_{name}"
    data = f"{run}.txt"
    params = {"freq": f"{FREQ:g}", "duty0": DUTY0, "offset1": OFFSET1_DEG, "phases": int(phases),
              "stop": f"{times[-1] + 5e-9:.6g}"}
    params.update(select_params(select, vdd))
    includes = list(INCLUDES)
    if phases:
        # The filter starts at its steady state, which saves the six time constants that the logic
        # waits after a select change; the check below shows the start was right.
        drive, _ = preset(name, select, vdd, ends)
        drive, presets[name] = preset(name, select, vdd, ends, drive)
        start, ped = steady_state(drive, ends)
        params.update(start_drive=f"{drive:.6g}", start_avg=f"{start:.6g}", ped_level=f"{ped:.6g}")
        includes.append("benches/monitor_det_start.sp")
    log = spice.run(run, spice.deck(run, "benches/monitor_det.sp", params, includes,
                                    search_control(name, times, vdd, data)))
    found = spice.values(log)
    if f"{name}_code" not in found:
        raise spice.SimulationError(f"{run}: the search printed no code")

    average = waves.read(spice.folder() / data)
    if not phases:
        # a self-test starts from its operating point, which places the filter's line for the phase readings
        ends[name] = tuple(float(average[node][0]) for node in ("v(xdet.drive)", "v(xdet.avg)", "v(xdet.ped)"))
    else:
        drift = drift_lsb(average["time"], average["v(xdet.avg)"], start, times[0], vdd)
        if drift > 0.5:
            raise measure.MeasureError(f"{run}: the average moved {drift:.2f} LSB before the search, so it did not start settled")
    return int(found[f"{name}_code"])


def drift_lsb(t, avg, start, stop, vdd):
    """Distance in ladder steps of the averaging node's mean over the last clock cycle before stop from start."""
    last = waves.window({"time": t, "avg": avg}, stop - CLOCK_PERIOD, stop)
    return abs(np.mean(last["avg"]) - start) / (LSB_AT_COMPARATOR * vdd)


def true_values(table, start):
    """Duty of phase 0 in percent, and the spacing the XOR averages: the mean of the rising and falling spacings."""
    t = table["time"]
    level = spice.corner()["vdd"] / 2
    phase0, phase1 = table["v(clk_ph0)"], table["v(clk_ph1)"]
    duty = measure.duty(t, phase0, level, start=start, min_cycles=10)
    rising = measure.phase_deg(t, phase0, phase1, level, "rise", start)
    falling = measure.phase_deg(t, phase0, phase1, level, "fall", start)
    return duty, (rising + falling) / 2


def corrected(code, zero, full):
    """Reading as a share of full scale after the self-test offset and gain, as the logic computes it."""
    if full <= zero:
        raise measure.MeasureError(f"full-scale code {full} is not above the zero code {zero}")
    return (code - zero) / (full - zero)


def main():
    vdd = spice.corner()["vdd"]
    presets, ends = {}, {}
    codes = {name: search(name, vdd, presets, ends) for name in READINGS}
    duty_true, spacing_true = true_values(presets["spacing01"], PRESET_START)

    print(f"zero_code = {codes['zero']}")
    print(f"full_code = {codes['full']}")
    print(f"duty0_code = {codes['duty0']}")
    print(f"spacing01_code = {codes['spacing01']}")
    print(f"duty0_pct = {100 * corrected(codes['duty0'], codes['zero'], codes['full']):.2f}")
    print(f"spacing01_deg = {180 * corrected(codes['spacing01'], codes['zero'], codes['full']):.2f}")
    print(f"duty0_true_pct = {duty_true:.2f}")
    print(f"spacing01_true_deg = {spacing_true:.2f}")


if __name__ == "__main__":
    main()
