"""Drift bench: calibrate the band at one end of -40 to 125 C, then find 600 MHz in its window at the other end."""

import argparse
import math
import os
import select
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from asaro import bench, measure, ring_deck, spice, taps, waves  # noqa: E402
from model import package, startup  # noqa: E402
from model.package import PackageError  # noqa: E402

TARGET = 600e6
FREF = 50e6
RATIO = 12
TEMPERATURES = {"cold": -40.0, "hot": 125.0}
OTHER = {"cold": "hot", "hot": "cold"}
BANDS = range(8)
THREADS = 1
PICKS = ("logic", "whole", "settled")

# Every probe holds its band and tap from the operating point, so a probe is never reused for a second
# band or tap. It starts from vring at its running level, releases start 4 ns in and reads from 30 ns
# after release, as the ring deck's tuning runs do. With hold high the band bias recovers from the
# release on its reference diode, mostly within those 30 ns. At ss and -40 C it is still settling then,
# as it was 100 ns after the old 150 ns hold (design notes, Band choice in the drift bench).
RELEASE = ring_deck.TUNING_RELEASE
SETTLE = ring_deck.SETTLE
READ = 14e-9
LEAD = ring_deck.LEAD
# step limits that read the bands as 20 to 25 ps do (design notes, vco_mirror)
STEP = {"tt": "33p", "ss": "33p", "ff": "25p"}
INCLUDES = ["benches/sampler_load.sp", "spice/wires/vco_mirror_wires.spice", "spice/wires/ring_core_wires.spice",
            "spice/wires/phase_buffer_wires.spice"]
NODES = ["v(ph0)", "v(ph4)", "v(vring)"]

# The search run follows the logic: band 0 and start high, then band 4 as start falls, and each trial
# 16 settling cycles before its count. CI reads the first 20 ns of each counted window and switches
# the next band there. The whole 64 cycles are read outside CI only (--pick whole), because they take
# four times the simulated time.
COUNT_READ = 20e-9
MAX_TRIALS = 5

# The search run releases start 4 ns in, not after the sequencer's 32 reference cycles. It starts from
# vring at its running level, so the operating point does not kick the band bias, and the first count
# still comes 16 settling cycles after the release and the switch to band 4, as every later count
# comes after its own switch.
START_HOLD = ring_deck.TUNING_RELEASE

# vring_ic from two short runs of the same deck, each from an operating point held at the last
# estimate. A run averages vring from 20 ns, because with start falling 4 ns in the ring's start-up
# transient lasts past 10 ns, and an average from there left vring_ic well above the running level
# when cold.
ESTIMATE = 30e-9
ESTIMATE_FROM = 20e-9
ESTIMATES = 2


def stimulus(band, tap, vdd):
    """Band bits and control voltage as static sources."""
    if band not in BANDS or tap not in taps.NAMES:
        raise ValueError(f"no band {band} or tap {tap}")
    levels = {f"b{bit}_src": vdd * ((band >> bit) & 1) for bit in range(3)}
    levels["vctl_src"] = taps.volts(tap, vdd)
    return "".join(f"v{node} {node} vss {value:.6g}\n" for node, value in levels.items())


def estimate(step):
    """Control lines that set vring_ic to the mean vring over the end of each short run."""
    lines = []
    for _ in range(ESTIMATES):
        lines += [f"tran {step} {ESTIMATE:.6g}", f"meas tran vring_run avg v(vring) from={ESTIMATE_FROM:.6g} to={ESTIMATE:.6g}",
                  "alterparam vring_ic=$&vring_run", "reset"]
    return lines


def reading(data, name):
    """Frequency over the read window after release."""
    start = RELEASE + SETTLE
    piece = waves.window(data, start, start + READ)
    try:
        return measure.differential_frequency(piece["time"], piece["v(ph0)"], piece["v(ph4)"], min_cycles=3)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None


def simulate(name, band, tap, temp, vdd):
    folder = spice.folder()
    step = STEP[spice.corner()["name"]]
    (folder / f"{name}_stimulus.sp").write_text(stimulus(band, tap, vdd))
    stop = RELEASE + SETTLE + READ
    control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(NODES), *estimate(step),
               f"tran {step} {stop:.6g} {RELEASE + SETTLE - LEAD:.6g} {step}", f"wrdata {name}.txt " + " ".join(NODES), "rusage"]
    text = spice.deck(name, "benches/drift.sp", {"trel": RELEASE}, INCLUDES + [str(folder / f"{name}_stimulus.sp")], control)
    log = spice.run(name, spice.at_temperature(text, temp), minutes=20)
    spice.check_temperature(log, temp)
    return reading(waves.read(folder / f"{name}.txt"), name)


class Session:
    """One ngspice run in pipe mode, stopped and resumed between the search's trials.

    Every batch of commands ends in an echo of a marker, and the output up to the marker is that
    batch's log.
    """

    def __init__(self, name, text, minutes):
        self.name, self.folder = name, spice.folder()
        self.deadline = time.monotonic() + minutes * 60
        self.log, self.marks, self.cpu = [], 0, None
        (self.folder / f"{name}.sp").write_text(text)
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise spice.SimulationError("ngspice is not installed") from error
        self.pending = b""
        self.send([])

    def send(self, commands):
        """Run commands and return what ngspice printed; raises on a fatal line, an exit or the time-out."""
        self.marks += 1
        marker = f"@@{self.name}_{self.marks}@@"
        self.process.stdin.write(("".join(f"{line}\n" for line in commands) + f"echo {marker}\n").encode())
        self.process.stdin.flush()
        # ngspice echoes each command after its prompt, so only the marker at a line's start counts
        output, line = self.pending, b"\n" + marker.encode() + b"\n"
        while (end := output.find(line)) < 0:
            left = self.deadline - time.monotonic()
            if left <= 0:
                self.abort()
                raise spice.SimulationError(f"{self.name}: ngspice ran past its time-out")
            ready, _, _ = select.select([self.process.stdout], [], [], left)
            chunk = os.read(self.process.stdout.fileno(), 65536) if ready else b""
            if ready and not chunk:
                self.abort()
                raise spice.SimulationError(f"{self.name}: ngspice exited before {marker}")
            output += chunk
        text, self.pending = output[:end + 1].decode(errors="replace"), output[end + len(line):]
        self.log.append(text)
        if found := spice.FATAL.search(text):
            self.abort()
            raise spice.SimulationError(f"{self.name}: ngspice printed '{found.group(0).strip()}'")
        return text

    def abort(self):
        if self.cpu is None:
            self.process.kill()
            self.finish()

    def finish(self):
        _, status, usage = os.wait4(self.process.pid, 0)
        self.cpu = usage.ru_utime + usage.ru_stime
        (self.folder / f"{self.name}.log").write_text("".join(self.log))
        return os.waitstatus_to_exitcode(status)

    def close(self):
        """Quits ngspice; raises unless it exits cleanly. Returns the whole log."""
        self.process.stdin.write(b"quit\n")
        self.process.stdin.close()
        self.log.append(self.process.stdout.read().decode(errors="replace"))
        log = "".join(self.log)
        spice.check(self.name, log, self.finish(), self.folder)
        return log


class Trials:
    """The logic's search at one end in one run: each trial switches the band bits and reads the next count.

    whole reads the whole counted window; otherwise the first COUNT_READ of it, after which the next
    trial starts.
    """

    def __init__(self, end, vdd, counts, whole=False, session=Session):
        self.end, self.vdd, self.whole = end, vdd, whole
        self.hold = START_HOLD
        self.settle = counts["SETTLE_CYCLES"] / FREF
        self.read = counts["TRIAL_CYCLES"] / FREF if whole else COUNT_READ
        self.middle = taps.volts("mid", vdd)
        self.name = f"drift_{end}_{'whole' if whole else 'search'}"
        self.switch = self.hold
        self.frequencies = []
        stop = self.hold + MAX_TRIALS * (self.settle + self.read) + 1e-9
        self.session = session(self.name, self.deck(stop), minutes=30)

    def deck(self, stop):
        folder = spice.folder()
        step = STEP[spice.corner()["name"]]
        (folder / f"{self.name}_stimulus.sp").write_text(stimulus(0, "mid", self.vdd))
        control = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(NODES), *estimate(step),
                   f"stop when time > {self.hold:.6g}", f"tran {step} {stop:.6g} 0 {step}"]
        text = spice.deck(self.name, "benches/drift.sp", {"trel": self.hold},
                          INCLUDES + [str(folder / f"{self.name}_stimulus.sp")], control)
        return spice.at_temperature(text, TEMPERATURES[self.end])

    def __call__(self, band, volts):
        """Frequency in Hz over the trial's read, as the logic's search asks for it."""
        if band not in BANDS or abs(volts - self.middle) > 1e-6:
            raise ValueError(f"the search asks for band {band} at {volts:.4f} V, not a band at the middle tap")
        if len(self.frequencies) == MAX_TRIALS:
            raise ValueError(f"the search asks for more than {MAX_TRIALS} trials")
        start = self.switch + self.settle
        stop = start + self.read
        bits = [f"alter vb{bit}_src dc = {self.vdd * ((band >> bit) & 1):.6g}" for bit in range(3)]
        data = spice.folder() / f"{self.name}.txt"
        self.session.send(bits + ["delete all", f"stop when time > {stop:.6g}", "resume",
                                  f"wrdata {data.name} " + " ".join(NODES)])
        piece = waves.window(waves.read(data), start, stop)
        name = f"{self.name} trial {len(self.frequencies) + 1} (band {band})"
        try:
            hertz = measure.differential_frequency(piece["time"], piece["v(ph0)"], piece["v(ph4)"], min_cycles=3)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{name}: {error}") from None
        self.frequencies.append(hertz)
        self.switch = stop
        return hertz

    def close(self):
        log = self.session.close()
        spice.check_temperature(log, TEMPERATURES[self.end])


class Probes:
    """Settled frequencies at one end of the range, each band and tap run once, when first asked for."""

    def __init__(self, end, vdd, run=simulate):
        self.end, self.vdd, self.run = end, vdd, run
        self.found = {}

    def tap(self, volts):
        for name in taps.NAMES:
            if abs(volts - taps.volts(name, self.vdd)) < 1e-6:
                return name
        raise ValueError(f"{volts:.4f} V is not a hold tap at {self.vdd:g} V")

    def __call__(self, band, volts):
        """Frequency in Hz of a band at a hold tap, as the logic's search asks for it."""
        key = (band, self.tap(volts))
        if key not in self.found:
            hertz = self.run(f"drift_{self.end}_b{band}_{key[1]}", band, key[1], TEMPERATURES[self.end], self.vdd)
            if not (math.isfinite(hertz) and hertz > 0):
                raise measure.MeasureError(f"band {band} at the {key[1]} tap read {hertz} Hz at the {self.end} end")
            self.found[key] = hertz
        return self.found[key]


def calibrate(probes, counts):
    """The band that the logic's search keeps, and its trials as (band, count) in order.

    counts are the logic's timing parameters. A count that falls as the band rises would be a
    divider fault to the logic, and here means the probes are wrong, so it ends the bench.
    """
    band, trials, _ = startup.search(probes, taps.volts("mid", probes.vdd), counts, RATIO, FREF)
    ordered = sorted(dict(trials).items())
    for (lower, low_count), (upper, high_count) in zip(ordered, ordered[1:]):
        if high_count < low_count:
            raise measure.MeasureError(f"band {upper} counts {high_count}, below band {lower}'s {low_count}")
    return band, trials


def window_margin_pct(low, high):
    """Least distance of the target inside the window, as a share of the target; negative outside."""
    if not low < high:
        raise measure.MeasureError(f"the window does not rise from the low tap ({low / 1e6:.1f} MHz) to the high tap ({high / 1e6:.1f} MHz)")
    return min(high - TARGET, TARGET - low) / TARGET * 100


def searched(end, vdd, counts, pick):
    """The band kept at one end and its trials as (band, count, frequency), by the chosen pick."""
    if pick == "settled":
        probes = Probes(end, vdd)
        band, trials = calibrate(probes, counts)
        return band, [(trial, counted, probes.found[trial, "mid"]) for trial, counted in trials]
    trials = Trials(end, vdd, counts, whole=(pick == "whole"))
    try:
        band, counted = calibrate(trials, counts)
    except BaseException:
        trials.session.abort()
        raise
    trials.close()
    return band, [(trial, number, hertz) for (trial, number), hertz in zip(counted, trials.frequencies)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pick", choices=PICKS, default="logic",
                        help="band choice: the logic's trials with a short read (CI), with whole counted windows, or settled probes")
    pick = parser.parse_args(argv).pick
    vdd = spice.corner()["vdd"]
    counts = package.read()

    # the logic's search at each end
    with ThreadPoolExecutor(THREADS) as pool:
        searches = dict(zip(TEMPERATURES, pool.map(lambda end: searched(end, vdd, counts, pick), TEMPERATURES)))
    chosen = {end: searches[end][0] for end in TEMPERATURES}

    # the chosen band's window at the other end, settled
    windows = {end: Probes(end, vdd) for end in TEMPERATURES}
    items = [(end, tap) for end in TEMPERATURES for tap in ("low", "high")]
    with ThreadPoolExecutor(THREADS) as pool:
        list(pool.map(lambda item: windows[OTHER[item[0]]](chosen[item[0]], taps.volts(item[1], vdd)), items))

    figures = {}
    for end in TEMPERATURES:
        band = chosen[end]
        for index, (trial, counted, hertz) in enumerate(searches[end][1], 1):
            figures[f"trial{index}_{end}_band"] = trial
            figures[f"trial{index}_{end}_count"] = counted
            figures[f"trial{index}_{end}_mhz"] = hertz / 1e6
        low = windows[OTHER[end]].found[band, "low"]
        high = windows[OTHER[end]].found[band, "high"]
        figures[f"band_{end}"] = band
        figures[f"low_{end}_to_{OTHER[end]}_mhz"] = low / 1e6
        figures[f"high_{end}_to_{OTHER[end]}_mhz"] = high / 1e6
        figures[f"margin_{end}_to_{OTHER[end]}_pct"] = window_margin_pct(low, high)
    figures["drift_margin_pct"] = min(figures[f"margin_{end}_to_{OTHER[end]}_pct"] for end in TEMPERATURES)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("drift", main, errors=(ValueError, PackageError, startup.CalibrationError))
