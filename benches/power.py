"""Power bench: the analog IP in lock at 600 MHz with loaded outputs and the monitor converting, plus the logic."""

import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from asaro import loop_deck, measure, spice, waves  # noqa: E402
from model import package  # noqa: E402

TOP = "spice/asaro_phase.spice"
INCLUDES = ["benches/sampler_load.sp"] + [f"spice/wires/{block}_wires.spice" for block in (
    "bias", "pfd", "cp", "lpf", "vco_mirror", "ring_core", "phase_buffer", "divider", "monitor_det")]

# Supply parts, in the order of the probed top's supply pins. Every instance of the top's two levels
# must fall in exactly one part, so a block added to the top without a part stops the bench.
PARTS = ("ring", "pump", "buffers", "divider", "monitor")
PART_OF = {
    "asaro_clock": [
        (r"x(bias|mirror|ring)(_wires)?", "ring"),
        (r"x(pfd|cp|lpf)(_wires)?", "pump"),
        (r"xbuf\d(_wires)?|xdummy\d(_wires)?", "buffers"),
        (r"xdiv(_wires)?", "divider"),
    ],
    "asaro_phase": [
        (r"xmon(_wires)?", "monitor"),
        (r"xclock", "asaro_clock"),
    ],
}

# Closed run: the loop bench's start-up and close, then the reference cycles measured
SETTLE_CYCLES = 2
CYCLES = 3
REFERENCE_PERIOD = loop_deck.REFERENCE_PERIOD
# The loop is still pulling in from the hold release over the measured cycles (feedback about
# -150 to +120 ps off the reference at tt), which moves the ring by a few tenths of a percent. The
# bench therefore holds the ring to 0.5% of 600 MHz and the feedback to 250 ps of each reference
# edge there, rather than to the loop bench's 100 ps.
LOCK_TOLERANCE = 0.005
LOCK_ERROR = 250e-12

# Monitor controls: the spacing reading of phases 0 and 1 in its search, one bit every three
# reference cycles with the comparator clock high for the first of them after the code steps
SELECT = 8
SEARCH_TARGET = 64
BIT_CYCLES = 3
# the logic's clock-to-output delay after its own grid edge
LOGIC_DELAY = 1e-9
EDGE = 100e-12

LOGIC_FIGURE = re.compile(r"^\s*logic_mw\s*=\s*(\S+)\s*$", re.MULTILINE)


class PowerError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def part_of(subckt, instance):
    found = [part for pattern, part in PART_OF[subckt] if re.fullmatch(pattern, instance, re.IGNORECASE)]
    if len(found) != 1:
        raise PowerError(f"instance {instance} of {subckt} falls in {len(found)} supply parts, not one")
    return found[0]


def supplies(subckt):
    """The supply pins of a probed subcircuit, in PARTS order."""
    parts = set()
    for _, part in PART_OF[subckt]:
        parts |= set(supplies(part)) if part in PART_OF else {f"vdd_{part}"}
    return [f"vdd_{part}" for part in PARTS if f"vdd_{part}" in parts]


def probed_top(text):
    """The analog top with its one vdd split into a supply pin for each part, as <name>_probed subcircuits."""
    out, current, seen, used = [], None, set(), {}
    for line in logical_lines(text):
        words = line.split()
        if not words:
            out.append(line)
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] in PART_OF:
            current = words[1]
            seen.add(current)
            used[current] = set()
            if "vdd" not in words[2:]:
                raise PowerError(f"{current} has no vdd pin")
            pins = [pin for word in words[2:] for pin in (supplies(current) if word == "vdd" else [word])]
            out.append(f".subckt {current}_probed {' '.join(pins)}")
        elif keyword == ".ends" and current:
            if missing := [pin for pin in supplies(current) if pin not in used[current]]:
                raise PowerError(f"no instance of {current} draws on {', '.join(missing)}")
            out.append(f".ends {current}_probed")
            current = None
        elif current and keyword.startswith("x"):
            part = part_of(current, words[0])
            nodes, model = words[1:-1], words[-1]
            if "=" in model:
                raise PowerError(f"instance {words[0]} of {current} has parameters, which the probes do not handle")
            if part in PART_OF:
                if model != part:
                    raise PowerError(f"{words[0]} of {current} is a {model}, not the {part} that its name says")
                pins = supplies(part)
                model = f"{part}_probed"
            else:
                pins = [f"vdd_{part}"]
            if "vdd" in nodes:
                used[current] |= set(pins)
            nodes = [pin for node in nodes for pin in (pins if node == "vdd" else [node])]
            out.append(" ".join([words[0], *nodes, model]))
        elif current and keyword[0] in "rclmvie":
            raise PowerError(f"{current} holds a device ({words[0]}) outside every part")
        else:
            out.append(line)
    if missing := set(PART_OF) - seen:
        raise PowerError(f"the top has no subcircuit {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


def search_codes(target, bits=8):
    """The ladder codes that a binary search towards target tries, most significant bit first."""
    if not 0 <= target < 2 ** bits:
        raise PowerError(f"search target {target} is outside {bits} bits")
    result, codes = 0, []
    for bit in reversed(range(bits)):
        trial = result | (1 << bit)
        codes.append(trial)
        if target >= trial:
            result = trial
    return codes


def pwl(levels, times, vdd, edge=EDGE):
    """PWL text of a logic level that takes levels[k] (0 or 1) from times[k] on, starting at levels[0]."""
    if len(levels) != len(times) or not levels:
        raise PowerError("a level for every step is needed")
    if any(level not in (0, 1) for level in levels) or np.any(np.diff(times) <= edge):
        raise PowerError("levels must be 0 or 1 and the steps further apart than an edge")
    points = [(0.0, levels[0])]
    for level, time in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, level)]
    return " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points)


def monitor_sources(vdd, stop):
    """Sources of the monitor's enable, select, ladder code and comparator clock, as the logic drives them."""
    steps = int(np.ceil(stop / (BIT_CYCLES * REFERENCE_PERIOD))) + 1
    codes = search_codes(SEARCH_TARGET)
    codes = [codes[index % len(codes)] for index in range(steps)]
    times = [0.0] + [LOGIC_DELAY + index * BIT_CYCLES * REFERENCE_PERIOD for index in range(1, steps)]
    lines = [f"vmon_en mon_en_src vss {vdd}"]
    lines += [f"vsel{bit} sel{bit}_src vss {vdd * ((SELECT >> bit) & 1):.6g}" for bit in range(5)]
    lines += [f"vcode{bit} code{bit}_src vss pwl({pwl([(code >> bit) & 1 for code in codes], times, vdd)})" for bit in range(8)]
    delay = LOGIC_DELAY + REFERENCE_PERIOD
    lines.append(f"vmon_clk mon_clk_src vss pulse(0 {vdd} {delay:.6g} {EDGE:.6g} {EDGE:.6g} "
                 f"{REFERENCE_PERIOD - EDGE:.6g} {BIT_CYCLES * REFERENCE_PERIOD:.6g})")
    return "\n".join(lines) + "\n"


def whole_cycles(edges, after, cycles):
    """The first reference edge at or after `after`, and the edge `cycles` periods later."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the reference edges are garbled")
    later = edges[edges >= after]
    if later.size < cycles + 1:
        raise measure.MeasureError(f"{max(later.size - 1, 0)} whole reference cycles after {after * 1e9:.1f} ns, fewer than {cycles}")
    return float(later[0]), float(later[cycles])


def mean_current(t, current, start, stop):
    """Mean of a current from start to stop, by the trapezoid rule over the samples and the ends."""
    t, current = measure._time(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s is not inside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]])
    return float(np.trapezoid(values, times) / (stop - start))


def phase_errors(ref_edges, fb_edges, start, stop):
    """Feedback-minus-reference time at each reference edge from start to stop, the feedback edge nearest."""
    ref_edges, fb_edges = (np.asarray(edges, dtype=float) for edges in (ref_edges, fb_edges))
    edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if edges.size == 0 or fb_edges.size == 0:
        raise measure.MeasureError("no reference or feedback edge in the measured cycles")
    nearest = np.abs(fb_edges[None, :] - edges[:, None]).argmin(axis=1)
    errors = fb_edges[nearest] - edges
    if np.any(np.abs(errors) > REFERENCE_PERIOD / 2):
        raise measure.MeasureError("a reference edge has no feedback edge within half a period, so the loop is not locked")
    return errors


def logic_power(text, returncode):
    """The logic's power in mW from the logic power bench's output; its failure or a missing figure fails."""
    if returncode != 0:
        tail = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise PowerError(f"the logic power bench failed ({tail})")
    found = LOGIC_FIGURE.findall(text)
    if len(found) != 1:
        raise PowerError(f"the logic power bench printed logic_mw {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise PowerError(f"unreadable logic_mw {found[0]!r}") from error
    if not np.isfinite(value) or value <= 0:
        raise PowerError(f"the logic's power reads {value} mW")
    return value


def start_logic():
    """The logic power bench as a sub-step, beside the analog run."""
    where = spice.folder() / "logic"
    where.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(where))
    return subprocess.Popen([sys.executable, str(ROOT / "benches" / "logic_power.py")], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, start_new_session=True)


def lock_start(vdd):
    """Band, trim, vctrl and C1 to start from, and the reference's offset, as the loop bench finds them."""
    start = loop_deck.lock_start(vdd, package.read(), "power_pump")
    return start["params"], start["offset"], start["vlock"]


def closed_run(vdd, params, offset):
    """The closed run, from the loop bench's close through SETTLE_CYCLES and CYCLES reference cycles."""
    stop = loop_deck.CLOSE + loop_deck.PLACE_AFTER + (2 + SETTLE_CYCLES + CYCLES) * REFERENCE_PERIOD
    before, after = loop_deck.closing_control(vdd, offset)
    # the loop bench's phase step would come after this run ends, so its part is left out
    step = "stop when time > $&step_stop"
    if step not in after:
        raise PowerError("the loop bench's closing lines have changed: no stop for the step")
    after = after[:after.index(step)] + ["resume"]
    time_step = loop_deck.STEP[spice.corner()["name"]]
    nodes = ["v(ref)", "v(fb_clk)", "v(xip.xclock.ph0)", "v(xip.xclock.ph4)", "v(mon_clk)"] + [f"i(vprobe_{part})" for part in PARTS]
    top = spice.folder() / "asaro_phase_probed.spice"
    top.write_text("* Analog top with a supply pin for each part, written by benches/power.py from " + TOP + "\n"
                   + probed_top((ROOT / TOP).read_text()))
    sources = spice.folder() / "power_monitor.sp"
    sources.write_text("* Monitor controls, written by benches/power.py\n" + monitor_sources(vdd, stop))
    control = ["set wr_singlescale", "set wr_vecnames", f"save {' '.join(nodes)}", *before, f"tran {time_step} {stop:.6g} 0 {time_step}", *after,
               f"wrdata power.txt {' '.join(nodes)}"]
    log = spice.run("power", spice.deck("power", "benches/power.sp", params, [*INCLUDES, str(top), str(sources)], control), minutes=30)
    printed = spice.values(log)
    if "close_edge" not in printed:
        raise spice.SimulationError("power printed no close_edge")
    return waves.read(spice.folder() / "power.txt"), printed["close_edge"]


def figures(data, close_edge, vdd):
    """Each part's power over whole reference cycles after the settling, and the loop's state there."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossings(t, data["v(fb_clk)"], vdd / 2, "rise")
    start, stop = whole_cycles(ref_edges, close_edge + SETTLE_CYCLES * REFERENCE_PERIOD - REFERENCE_PERIOD / 4, CYCLES)
    errors = phase_errors(ref_edges, fb_edges, start, stop)
    inside = (t >= start) & (t <= stop)
    hertz = measure.differential_frequency(t[inside], data["v(xip.xclock.ph0)"][inside], data["v(xip.xclock.ph4)"][inside], min_cycles=8)
    result = {}
    for part in PARTS:
        column = f"i(vprobe_{part})"
        if column not in data:
            raise waves.WaveError(f"power.txt has no {column}")
        current = mean_current(t, data[column], start, stop)
        if current <= 0:
            raise measure.MeasureError(f"the {part} drew {current * 1e3:.4g} mA")
        result[f"{part}_mw"] = current * vdd * 1e3
    result["analog_mw"] = sum(result[f"{part}_mw"] for part in PARTS)
    result["f_lock_mhz"] = hertz / 1e6
    result["phase_error_ps"] = float(np.max(np.abs(errors))) * 1e12
    result["window_ns"] = (stop - start) * 1e9
    return result


def main():
    corner = spice.corner()
    vdd = corner["vdd"]

    logic = start_logic()
    try:
        params, offset, vlock = lock_start(vdd)
        data, close_edge = closed_run(vdd, params, offset)
        result = figures(data, close_edge, vdd)
    except BaseException:
        if logic.poll() is None:
            os.killpg(logic.pid, signal.SIGTERM)
        logic.wait()
        raise
    output, _ = logic.communicate()
    (spice.folder() / "logic_power.log").write_text(output)
    if abs(result["f_lock_mhz"] / (loop_deck.TARGET / 1e6) - 1) > LOCK_TOLERANCE:
        raise measure.MeasureError(f"the ring ran at {result['f_lock_mhz']:.2f} MHz over the measured cycles, not in lock")
    if result["phase_error_ps"] > LOCK_ERROR * 1e12:
        raise measure.MeasureError(f"the feedback was {result['phase_error_ps']:.0f} ps off the reference, not in lock")

    # the analog parts print even when the logic's figure is missing, which then fails the bench
    result["band"] = params["band"]
    result["vctrl_start_v"] = vlock
    for name in ("band", "vctrl_start_v", "f_lock_mhz", "phase_error_ps", "window_ns", *[f"{part}_mw" for part in PARTS], "analog_mw"):
        print(f"{name} = {result[name]:.6g}")
    logic_mw = logic_power(output, logic.returncode)
    print(f"logic_mw = {logic_mw:.6g}")
    print(f"ip_mw = {result['analog_mw'] + logic_mw:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, waves.WaveError, PowerError) as error:
        print(f"power bench: {error}", file=sys.stderr)
        sys.exit(1)
