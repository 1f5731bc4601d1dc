"""Monitor self-test bench: the zero and full-scale readings under the sequencer's search and timing.

The detector and the bias block run with every phase held low, one run for each self-test select, from
the operating point at code 255, where the sequencer holds the ladder while the average settles. The
control script then runs the sequencer's 8-bit binary search: it sets each trial code with 100 ps edges,
the comparator clock rises 20 ns later for 20 ns, and the decision is read 60 ns after the code was set,
which is one comparison every three cycles of the 50 MHz reference (asaro_monitor). The bench prints
both codes and their margin inside the window that the logic accepts (rtl/asaro_pkg.sv), and signoff
runs it at each corner under the kit's mismatch, one sample a run.

The latch regenerates within a few nanoseconds of each clock edge, which a coarse step can leave
unresolved, so a source that drives nothing but its own resistor puts a breakpoint every 50 ps over
the first 2.5 ns of each evaluation; elsewhere the step is at most 1 ns. Against runs at a fixed 10 ps
step the codes agreed in every run compared (design notes, monitor_det).
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import bench, spice

BITS = 8
T0 = 10e-9
STEP_PERIOD = 60e-9
CLOCK_DELAY = 20e-9
FINE_WINDOW = 2.5e-9
FINE_STEP = 50e-12
MAX_STEP = 1e-9
EDGE = 100e-12

# select, reading
READINGS = {"zero": 16, "full": 17}

INCLUDES = ["spice/wires/monitor_det_wires.spice", "spice/wires/bias_wires.spice"]
PACKAGE = spice.ROOT / "rtl" / "asaro_pkg.sv"
WINDOW_NAMES = ("MON_ZERO_MIN", "MON_ZERO_MAX", "MON_FULL_MIN", "MON_FULL_MAX")


class BenchError(RuntimeError):
    pass


def acceptance(text):
    """The self-test window that the logic accepts, as {name: code}, read from the package's localparams."""
    found = {}
    for name in WINDOW_NAMES:
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise BenchError(f"the package has no localparam {name}")
        found[name] = int(match.group(1))
    if not (0 <= found["MON_ZERO_MIN"] <= found["MON_ZERO_MAX"] < found["MON_FULL_MIN"] <= found["MON_FULL_MAX"] <= 255):
        raise BenchError(f"the self-test window is not ordered inside the ladder: {found}")
    return found


def margin(zero, full, window):
    """Least distance in codes of either reading inside its window; negative where a reading is outside."""
    return min(zero - window["MON_ZERO_MIN"], window["MON_ZERO_MAX"] - zero,
               full - window["MON_FULL_MIN"], window["MON_FULL_MAX"] - full)


def stop_times():
    """The first trial code is set at T0, and each later stop reads a decision and sets the next code."""
    return [T0 + step * STEP_PERIOD for step in range(BITS + 1)]


def fine_source():
    """A source into its own resistor whose corners are breakpoints over each evaluation's regeneration."""
    points = [(0.0, 0.0)]
    for step in range(BITS):
        start = T0 + step * STEP_PERIOD + CLOCK_DELAY
        count = round(FINE_WINDOW / FINE_STEP)
        points += [(start + k * FINE_STEP, 0.0) for k in range(count + 1)]
    body = " ".join(f"{t:.6g} {v:g}" for t, v in points)
    return ["* breakpoints only: this source drives nothing but its own resistor",
            f"Vfine fine 0 pwl({body})", "Rfine fine 0 1k"]


def set_code(value, at, vdd):
    """Control lines that move each code bit from its present level to that of the nutmeg vector value at time at."""
    lines = []
    for bit in range(BITS):
        weight = 2**bit
        lines += [
            f"let new = (floor({value}/{weight}) - 2*floor({value}/{2 * weight}))*{vdd}",
            f"let old = (floor(last/{weight}) - 2*floor(last/{2 * weight}))*{vdd}",
            f"alter @vcode{bit}[pulse] = [ $&old $&new {at:.6g} {EDGE:g} {EDGE:g} 1 2 ]",
        ]
    return lines + [f"let last = {value}"]


def search_control(name, vdd):
    """The sequencer's binary search: the largest code at which the comparator finds the average above the tap."""
    times = stop_times()
    # the first trial code moves from the operating point's 255 at T0
    lines = [f"stop when time = {time:.6g}" for time in times[1:]]
    lines += ["let last = 255", "let code = 0", "let trial = 128", *set_code("trial", times[0], vdd)]
    lines += [f"tran {FINE_STEP:g} {times[-1] + 1e-9:.6g} 0 {MAX_STEP:g}"]
    for step in range(1, BITS + 1):
        lines += [
            "let decision = v(cmp)[length(v(cmp))-1]",
            f"if decision > {vdd / 2}",
            "let code = trial",
            "end",
        ]
        if step < BITS:
            lines += [f"let trial = code + {2 ** (BITS - 1 - step)}", *set_code("trial", times[step], vdd)]
        lines += ["resume"]
    lines += [f'echo "{name}_code = $&code"']
    return lines


def select_params(select, vdd):
    return {f"sel{bit}": vdd * ((select >> bit) & 1) for bit in range(5)}


def reading(name, vdd):
    """Code that the search finds for one self-test select."""
    run = f"monitor_selftest_{name}"
    fine = spice.folder() / f"{run}_fine.spice"
    fine.write_text("\n".join(fine_source()) + "\n")
    params = select_params(READINGS[name], vdd)
    params["stop"] = f"{stop_times()[-1] + 1e-9:.6g}"
    log = spice.run(run, spice.deck(run, "benches/monitor_selftest.sp", params, INCLUDES + [str(fine)],
                                    search_control(name, vdd)))
    found = spice.values(log)
    if f"{name}_code" not in found:
        raise spice.SimulationError(f"{run}: the search printed no code")
    return int(found[f"{name}_code"])


def main():
    window = acceptance(PACKAGE.read_text())
    vdd = spice.corner()["vdd"]
    codes = {name: reading(name, vdd) for name in READINGS}
    print(f"zero_code = {codes['zero']}")
    print(f"full_code = {codes['full']}")
    print(f"margin_codes = {margin(codes['zero'], codes['full'], window)}")


if __name__ == "__main__":
    bench.run("monitor_selftest", main, errors=(BenchError,))
