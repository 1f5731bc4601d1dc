"""Monitor bench: the detector on the ring and loaded buffers, its controls from the RTL sequencer in d_cosim."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import measure, spice, waves
from model import package

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/asaro_pkg.sv", "rtl/asaro_monitor.sv", "benches/monitor/monitor_bench.sv"]
INCLUDES = ["benches/sampler_load.sp", "spice/asaro_phase.spice", "spice/wires/ring_core_wires.spice",
            "spice/wires/phase_buffer_wires.spice", "spice/wires/monitor_det_wires.spice", "spice/wires/bias_wires.spice"]
CONSTANTS = ("MON_SPACING", "MON_ZERO", "MON_FULL", "MON_SETTLE_CYCLES")

TARGET = 600e6
TOLERANCE = 0.03
# Ring current for 600 MHz at each corner, as in the phases bench (extracted core)
CURRENT = {"tt": 6.35e-3, "ss": 7.52e-3, "ff": 5.86e-3}

# The sequencer's clock in this bench, in place of the 50 MHz reference. At 4 ns the settling wait
# is 192 ns, five of the filter's time constants at ss, and the ladder and comparator have 4 ns
# for each step, where they settle in about 1 ns. The first edge is half a period in, and reset is
# released at 35 ns (monitor.sp).
CLOCK_PERIOD = 4e-9
RESET = 35e-9
BITS = 8

# Spacing readings from phase FIRST_SPACING on, between the zero and full-scale self-test readings.
# Each takes 288 ns of ring time, most of the run's 3 CPU-minutes at tt.
FIRST_SPACING = 0
SPACINGS = 1

# The ring is powered this long before the first spacing reading: 25 ns in its start mode, as the
# phases bench found safe, and 15 ns to settle. It is switched off after the last one.
RING_LEAD = 40e-9
RELEASE = 25e-9
# The deck's breakpoints set the step once the ring runs. Over 200 ns of this circuit at tt they
# put the filter's average 0.2 LSB from a run at a fixed 10 ps step, where a fixed 20 ps step
# was 0.8 LSB off, and took 71 CPU-seconds against 85 at 20 ps (scratch runs on the schematic).
LONGEST_STEP = "1n"

READING = re.compile(r"^monitor reading (\d+) code (\d+)\s*$", re.MULTILINE)


class ScheduleError(ValueError):
    pass


def schedule(constants, spacings=SPACINGS, period=CLOCK_PERIOD):
    """Times of the run, from the sequencer's counts: when each reading starts, and the end of the last.

    The wrapper requests a run on the first clock edge after reset, and the sequencer starts on
    the next. A reading is the settling wait and three clock cycles for each bit of the search.
    The wrapper runs the spacing readings after the zero reading, so that their average starts
    from the zero reading's pedestal rather than from full scale, and the full-scale reading last.
    """
    if spacings < 1:
        raise ScheduleError("the bench needs at least one spacing reading")
    if period <= 0:
        raise ScheduleError(f"clock period {period} is not positive")
    cycles = constants["MON_SETTLE_CYCLES"] + 3 * BITS
    if constants["MON_SETTLE_CYCLES"] < 1:
        raise ScheduleError("the settling wait must be at least one cycle")
    first = period / 2
    edge = 0
    while first + edge * period <= RESET:
        edge += 1
    begin = first + (edge + 1) * period
    length = cycles * period
    starts = [begin + (index + 1) * length for index in range(spacings)]
    full = starts[-1] + length
    return {"begin": begin, "reading": length, "settle": constants["MON_SETTLE_CYCLES"] * period,
            "spacing_starts": starts, "full_start": full, "end": full + length}


def readings(log):
    """Codes that the sequencer reported through its register port, by selection."""
    found = {}
    for select, code in READING.findall(log):
        select, code = int(select), int(code)
        if code > 255:
            raise measure.MeasureError(f"reading {select} reported code {code}, beyond 8 bits")
        if select in found:
            raise measure.MeasureError(f"reading {select} was reported twice")
        found[select] = code
    return found


def reported(codes, select, what):
    """The code of one reading, which the sequencer must have reported."""
    if select not in codes:
        raise measure.MeasureError(f"the sequencer reported no {what} reading {select}")
    return codes[select]


def corrected_deg(code, zero, full):
    """Spacing reading in degrees after the self-test's offset and gain, as the logic checks it."""
    if full <= zero:
        raise measure.MeasureError(f"full-scale code {full} is not above the zero code {zero}")
    return 180.0 * (code - zero) / (full - zero)


def true_spacing(table, first, second, level, start):
    """Rising, falling and mean spacing in degrees of output second after output first."""
    t = table["time"]
    rising = measure.phase_deg(t, table[first], table[second], level, "rise", start)
    falling = measure.phase_deg(t, table[first], table[second], level, "fall", start)
    return rising, falling, (rising + falling) / 2


def spacing_error(monitor, buffers):
    """Largest gap between the monitor's readings and the buffers' spacings, each a dict by phase."""
    if not monitor or set(monitor) != set(buffers):
        raise measure.MeasureError(f"readings of phases {sorted(monitor)} against spacings of {sorted(buffers)}")
    return max(abs(monitor[phase] - buffers[phase]) for phase in monitor)


def compile_sequencer(where):
    target = Path(where) / "monitor.vvp"
    command = ["iverilog", "-g2012", f"-Pmonitor_bench.FIRST_SPACING={FIRST_SPACING}",
               f"-Pmonitor_bench.SPACINGS={SPACINGS}", "-s", "monitor_bench",
               "-o", str(target), *[str(ROOT / source) for source in SOURCES]]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise spice.SimulationError("iverilog is not installed") from error
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on the sequencer: {done.stderr.strip()}")
    return target


def control(times, outputs):
    # ngspice cuts trtol to 1 when XSPICE devices are present, which took steps of about 12 ps
    # on the ring and three times the CPU; the bridges here only carry the logic's slow signals.
    # Only the written vectors are kept, in place of every node of the ring and buffers.
    nodes = "v(ph0) v(ph4) " + " ".join(outputs)
    return [
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {nodes}",
        f"tran 20p {times['end'] + 2 * CLOCK_PERIOD:.6g} 0 {LONGEST_STEP}",
        f"wrdata monitor.txt {nodes}",
    ]


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    constants = package.read(needed=CONSTANTS)
    times = schedule(constants)
    ring_on = times["spacing_starts"][0] - RING_LEAD

    phases = [(FIRST_SPACING + index) % 8 for index in range(SPACINGS + 1)]
    outputs = [f"v(clk_ph{phase})" for phase in phases]
    compile_sequencer(spice.folder())
    params = {"iring": CURRENT[corner["name"]], "ton": f"{ring_on:.6g}", "trel": f"{ring_on + RELEASE:.6g}",
              "toff": f"{times['full_start']:.6g}", "tclk": f"{CLOCK_PERIOD:.6g}"}
    log = spice.run("monitor", spice.deck("monitor", "benches/monitor.sp", params, INCLUDES, control(times, outputs)))
    codes = readings(log)

    zero = reported(codes, constants["MON_ZERO"], "self-test")
    full = reported(codes, constants["MON_FULL"], "self-test")
    table = waves.read(spice.folder() / "monitor.txt")

    monitor, buffers, figures = {}, {}, {}
    for index, start in enumerate(times["spacing_starts"]):
        phase = phases[index]
        code = reported(codes, constants["MON_SPACING"] + phase, "spacing")
        # the buffers over the part of the reading that the average still holds at the search
        window = waves.window(table, start + times["settle"] / 2, start + times["reading"])
        hertz = measure.differential_frequency(window["time"], window["v(ph0)"], window["v(ph4)"], min_cycles=100)
        if abs(hertz / TARGET - 1) > TOLERANCE:
            raise measure.MeasureError(f"the ring ran at {hertz / 1e6:.1f} MHz, not near {TARGET / 1e6:.0f} MHz")
        rising, falling, mean = true_spacing(window, outputs[index], outputs[index + 1], vdd / 2, window["time"][0])
        monitor[phase] = corrected_deg(code, zero, full)
        buffers[phase] = mean
        figures[f"f{phase}_mhz"] = hertz / 1e6
        figures[f"spacing{phase}_code"] = code
        figures[f"spacing{phase}_monitor_deg"] = monitor[phase]
        figures[f"spacing{phase}_rise_deg"] = rising
        figures[f"spacing{phase}_fall_deg"] = falling

    print(f"zero_code = {zero}")
    print(f"full_code = {full}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"spacing_error_deg = {spacing_error(monitor, buffers):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, waves.WaveError, package.PackageError, ScheduleError) as error:
        print(f"monitor bench: {error}", file=sys.stderr)
        sys.exit(1)
