"""Cases of the control logic, closed around the plant."""

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import package  # noqa: E402
from model.tuning import TuningCurve  # noqa: E402
from asaro import taps  # noqa: E402
from plant import REFERENCE_PS, TRIM_SCALE, Plant  # noqa: E402

VDD = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
REFERENCE_HZ = 50e6
TARGET_HZ = 600e6
NOMINAL_GAIN = 300e6
COUNTS = package.read(needed=("WINDOW_CYCLES", "MON_SPACING_SPEC_CDEG", "MON_SPACING_ERROR_CDEG", "START_CYCLES",
                               "START_TRIES", "RELEASE_MIN_EDGES", "MON_ZERO_MIN", "MON_ZERO_MAX", "MON_FULL_MIN",
                               "MON_FULL_MAX"))
FAILED_STATE = 8

# registers
CONTROL, COMMAND, RATIO, STATUS, EVENTS, CALIBRATION, ENDS, LOCK, MON_FREQ, MON_CHECKS, MON_CODE = (
    0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C, 0x20, 0x24, 0x40)
RESERVED = (0x28, 0x2C, 0x3C, 0x88, 0xFC, 0x02)

OUTPUTS = ("prdata", "pready", "pslverr", "bias_en", "ring_en", "start", "hold", "sel_lo", "sel_hi", "trim", "band",
           "ratio", "mon_en", "mon_sel", "mon_code", "mon_clk", "lock", "cal_fail", "mon_fail")


class Checks:
    """Tally of the checks of one case; a miss is recorded and the case goes on."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.count = 0
        self.misses = []
        self.unknown = 0
        self.figures = {}
        # falling edges of ref_clk after reset with an unknown or high-impedance output, and the first of them
        self.unknown_cycles = 0
        self.first_unknown = None
        self.watching = False

    def __call__(self, condition, what):
        self.count += 1
        if not condition:
            self.misses.append(what)
            self.dut._log.error(f"miss: {what}")

    def save(self):
        self(self.unknown_cycles == 0, f"every output known at every cycle after reset ({self.unknown_cycles} cycles "
                                       f"with an unknown output, the first {self.first_unknown})")
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as file:
                file.write(json.dumps({"case": self.name, "checks": self.count, "misses": self.misses,
                                       "reset_unknown": self.unknown, "figures": self.figures}) + "\n")


def value(handle):
    return int(handle.value)


async def apb(dut, address, data=None):
    """One APB3 transfer; returns (read data, pslverr)."""
    await RisingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = 0 if data is None else data
    await RisingEdge(dut.ref_clk)
    dut.penable.value = 1
    await Timer(1, unit="ns")
    read, error = value(dut.prdata), value(dut.pslverr)
    await RisingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return read, error


async def read(dut, address):
    return (await apb(dut, address))[0]


def idle_inputs(dut):
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0


async def watch_outputs(dut, check):
    """Every output at every falling edge of ref_clk from the first release of reset on, in reset too."""
    released, cycle = False, 0
    while True:
        await FallingEdge(dut.ref_clk)
        released = released or value(dut.rst_n) == 1
        if not released:
            continue
        cycle += 1
        unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
        if unknown:
            check.unknown += len(unknown)
            check.unknown_cycles += 1
            if check.first_unknown is None:
                check.first_unknown = f"at cycle {cycle} after release: {', '.join(unknown)}"


async def bring_up(dut, check, corner="tt", seed=1, setup=None):
    """Reset the controller with a new plant of the corner's tuning, and release it.

    Outputs still unknown at the second falling edge in reset are counted, and from the release on every
    output is watched at every cycle.
    """
    plant = Plant(dut, TuningCurve.load(corner), vdd=VDD[corner], seed=seed)
    if setup:
        setup(plant)
    idle_inputs(dut)
    dut.rst_n.value = 0
    plant.start()
    for cycle in range(4):
        await RisingEdge(dut.ref_clk)
        if cycle == 1:
            await FallingEdge(dut.ref_clk)
            check.unknown += sum(not getattr(dut, name).value.is_resolvable for name in OUTPUTS)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    if not check.watching:
        check.watching = True
        cocotb.start_soon(watch_outputs(dut, check))
    return plant


async def wait_for(dut, condition, cycles):
    """Reference cycles until condition() holds, or None after the given count."""
    for cycle in range(cycles):
        await RisingEdge(dut.ref_clk)
        if condition():
            return cycle
    return None


def expected_bands(tuning, target, vdd):
    """Bands a correct search may keep: the nearest to the target at the middle tap, and any other within
    one count of the 64-cycle trial (1/64 of the target) of it."""
    mid = taps.volts("mid", vdd)
    errors = [abs(tuning.frequency(band, mid) - target) for band in range(8)]
    return [band for band in range(8) if errors[band] <= min(errors) + target / 64]


def expected_trims(tuning, band, vdd, divide, scale=1.0):
    """Trims the logic may pick: each sets the band's gain nearest the nominal, for a gain within one
    window-end count of the plant's.

    The window-end counts are whole numbers of feedback edges, so the logic sees the gain only to one
    count of their difference, and at a trim boundary either neighbour is right. The logic takes the
    taps as 0.8 V apart, as they are at 1.8 V.
    """
    low, high = (scale * tuning.frequency(band, taps.volts(tap, vdd)) for tap in ("low", "high"))
    gain = (high - low) / 0.8
    count = REFERENCE_HZ / COUNTS["WINDOW_CYCLES"] * divide / 0.8

    def nearest(gain):
        return min(range(4), key=lambda code: abs(TRIM_SCALE[code] * gain - NOMINAL_GAIN))
    return sorted({nearest(gain - count), nearest(gain), nearest(gain + count)})


async def watch_start(dut, record, order=None):
    """Reference cycles of every start pulse with ring_en high, and in order, for each rise of ring_en,
    whether start was already high in the cycle before."""
    length, ring_before, start_before = 0, value(dut.ring_en), value(dut.start)
    while True:
        await RisingEdge(dut.ref_clk)
        start, ring = value(dut.start), value(dut.ring_en)
        if order is not None and ring and not ring_before:
            order.append(bool(start and start_before))
        if start and ring:
            length += 1
        elif length and not start:
            record.append(length)
            length = 0
        ring_before, start_before = ring, start


async def watch_hold(dut, record):
    """Times of every fall of hold, with the level of ref_clk at that moment."""
    while True:
        await FallingEdge(dut.hold)
        record.append((cocotb.utils.get_sim_time("ps"), value(dut.ref_clk)))


async def lock_and_hold(dut, check, plant, corner, ratio=3, hold_cycles=1200, lock_limit_cycles=3000, from_reset=True):
    """Cold start to lock at a ratio, checked against the plant's own tuning; the start's checks need
    the call before the first start."""
    target = (9 + ratio) * REFERENCE_HZ
    vdd = VDD[corner]
    starts, falls, order = [], [], []
    cocotb.start_soon(watch_start(dut, starts, order))
    cocotb.start_soon(watch_hold(dut, falls))
    cycles = await wait_for(dut, lambda: value(dut.lock) or value(dut.cal_fail), lock_limit_cycles)
    check(cycles is not None and value(dut.lock) == 1, f"{corner}: lock within {lock_limit_cycles} cycles")
    if cycles is None or not value(dut.lock):
        return None
    band = value(dut.band)
    allowed = expected_bands(plant.tuning, target / plant.frequency_scale, vdd)
    check(band in allowed, f"{corner}: band {band}, among the nearest to {target / 1e6:.0f} MHz at the middle tap {allowed}")
    trim = value(dut.trim)
    ends = await read(dut, ENDS)
    dut._log.info(f"{corner}: band {band}, window-end counts {ends & 0x3FF} and {ends >> 16}, trim {trim}")
    trims = expected_trims(plant.tuning, band, vdd, 9 + ratio, plant.frequency_scale)
    check(trim in trims, f"{corner}: trim {trim} for the band's gain, among {trims}")
    if from_reset:
        check(starts[:1] == [32], f"{corner}: start high for 32 cycles with ring_en high before the search ({starts})")
        check(order == [True], f"{corner}: ring_en rises once, with start already high ({order})")
    check(bool(falls) and all(level == 0 for _, level in falls), f"{corner}: hold falls while ref_clk is low")
    locked_at = cycles

    # lock holds, windows exact, and the frequency is the target
    lost = await wait_for(dut, lambda: not value(dut.lock), hold_cycles)
    check(lost is None, f"{corner}: lock held for {hold_cycles} cycles")
    edges = [edge for edge in plant.edges if edge > plant.time - 150 * REFERENCE_PS]
    if len(edges) > 2:
        measured = (len(edges) - 1) / ((edges[-1] - edges[0]) * 1e-12) * (9 + ratio)
        check(abs(measured / target - 1) < 1e-3, f"{corner}: ring at {measured / 1e6:.2f} MHz")
    lock_register = await read(dut, LOCK)
    check(lock_register & 0x3F == 16 and (lock_register >> 8) & 0xFF == 0,
          f"{corner}: every window since lock counted exactly 16 (register {lock_register:#x})")
    return locked_at


async def monitor_done(dut, check, cycles=3000):
    for _ in range(cycles // 50):
        status = await read(dut, STATUS)
        if status & 0x10:
            return status
        for _ in range(48):
            await RisingEdge(dut.ref_clk)
    check(False, "monitor finished its readings")
    return None


async def monitor_after_lock(dut, check):
    """Status and MON_CHECKS once the loop has locked and the monitor has run, with the codes logged."""
    await wait_for(dut, lambda: value(dut.lock), 3000)
    status = await monitor_done(dut, check)
    checks = await read(dut, MON_CHECKS)
    codes = [await read(dut, MON_CODE + 4 * index) for index in range(18)]
    dut._log.info(f"monitor codes {codes}")
    return status, checks


# cases

@cocotb.test()
async def reset_outputs(dut):
    """Every output known during and after reset, with the register reset values."""
    check = Checks(dut, "reset_outputs")
    plant = await bring_up(dut, check=check)
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        for name in OUTPUTS:
            if not getattr(dut, name).value.is_resolvable:
                check.unknown += 1
    expected = {"bias_en": 0, "ring_en": 0, "start": 0, "hold": 1, "lock": 0, "cal_fail": 0, "mon_fail": 0,
                "mon_en": 0, "mon_clk": 0, "band": 0, "trim": 1, "ratio": 3}
    for name, level in expected.items():
        handle = getattr(dut, name)
        check(handle.value.is_resolvable and value(handle) == level, f"{name} resets to {level}")
    dut.rst_n.value = 1
    for _ in range(20):
        await FallingEdge(dut.ref_clk)
    check(check.unknown == 0, "no unknown output around reset")
    resets = {CONTROL: 3, RATIO: 12, EVENTS: 0, CALIBRATION: 0x10, ENDS: 0, MON_CHECKS: 0}
    for address, level in resets.items():
        got = await read(dut, address)
        check(got == level, f"register {address:#04x} resets to {level:#x}, reads {got:#x}")
    del plant
    check.save()


@cocotb.test()
async def cold_start_tt(dut):
    check = Checks(dut, "cold_start_tt")
    plant = await bring_up(dut, check, "tt", setup=lambda p: setattr(p, "monitor_offset", 1.5 / 256))
    locked = await lock_and_hold(dut, check, plant, "tt")
    status = await monitor_done(dut, check)
    if status is not None:
        check(status & 0x04 == 0, "tt: self-test inside its window")
        check(status & 0x20 == 0, "tt: frequency, duty and spacing within limits")
    zero, full = await read(dut, MON_CODE + 4 * 16), await read(dut, MON_CODE + 4 * 17)
    expected = (plant.code(0.0), plant.code(1.0))
    check((zero, full) == expected, f"tt: self-test codes {zero} and {full}, expected {expected}")
    if locked is not None:
        check.figures["lock_us_tt"] = locked * REFERENCE_PS * 1e-6
    check.save()


@cocotb.test()
async def cold_start_ss(dut):
    check = Checks(dut, "cold_start_ss")
    plant = await bring_up(dut, check, "ss", seed=2)
    locked = await lock_and_hold(dut, check, plant, "ss")
    if locked is not None:
        check.figures["lock_us_ss"] = locked * REFERENCE_PS * 1e-6
    check.save()


@cocotb.test()
async def cold_start_ff(dut):
    check = Checks(dut, "cold_start_ff")
    plant = await bring_up(dut, check, "ff", seed=3)
    locked = await lock_and_hold(dut, check, plant, "ff")
    if locked is not None:
        check.figures["lock_us_ff"] = locked * REFERENCE_PS * 1e-6
    check.save()


@cocotb.test()
async def range_low_end(dut):
    """450 MHz (N = 9) at ff, where band 0 must serve."""
    check = Checks(dut, "range_low_end")
    plant = await bring_up(dut, check, "ff", seed=4)
    await apb(dut, RATIO, 9)
    await FallingEdge(dut.ref_clk)
    check(value(dut.ratio) == 0, "ratio 0 for N = 9")
    await lock_and_hold(dut, check, plant, "ff", ratio=0)
    check(value(dut.band) == 0, "band 0 at 450 MHz, ff")
    check.save()


def high_tap_hz(corner, band):
    return TuningCurve.load(corner).frequency(band, taps.volts("high", VDD[corner]))


@cocotb.test()
async def range_high_end(dut):
    """600 MHz on a ring slower than ss, slowed until 600 MHz lies midway between bands 6 and 7 at the
    high tap, so that only band 7 reaches it."""
    check = Checks(dut, "range_high_end")
    below, above = high_tap_hz("ss", 6), high_tap_hz("ss", 7)
    scale = TARGET_HZ / math.sqrt(below * above)
    dut._log.info(f"ss slowed to {scale:.4f}: bands 6 and 7 at the high tap {below * scale / 1e6:.1f} and {above * scale / 1e6:.1f} MHz")
    # two window-end counts either side, so that the count's resolution cannot move the band
    check(above / below > (1 + 2 / 128) ** 2, f"bands 6 and 7 at the high tap at ss are more than four counts apart "
                                               f"({below / 1e6:.1f} and {above / 1e6:.1f} MHz)")
    plant = await bring_up(dut, check, "ss", seed=5, setup=lambda p: setattr(p, "frequency_scale", scale))
    await lock_and_hold(dut, check, plant, "ss")
    check(value(dut.band) == 7, "band 7 on the slow ring")
    check.save()


@cocotb.test()
async def search_cannot_succeed(dut):
    """A ring slowed until band 7 at the high tap runs 3% below 600 MHz at tt: no band reaches it, so
    cal_fail, and the pump stays held."""
    check = Checks(dut, "search_cannot_succeed")
    scale = 0.97 * TARGET_HZ / high_tap_hz("tt", 7)
    dut._log.info(f"tt slowed to {scale:.4f}")
    await bring_up(dut, check, "tt", seed=6, setup=lambda p: setattr(p, "frequency_scale", scale))
    cycles = await wait_for(dut, lambda: value(dut.cal_fail) or value(dut.lock), 3000)
    check(cycles is not None and value(dut.cal_fail) == 1, "cal_fail set")
    for _ in range(200):
        await RisingEdge(dut.ref_clk)
    check(value(dut.lock) == 0 and value(dut.hold) == 1, "no lock, hold high")
    check((await read(dut, STATUS)) & 0x02 == 0x02, "cal_fail in the status register")
    check.save()


@cocotb.test()
async def aligned_edges(dut):
    """In lock fb_clk edges sit on ref_clk edges within a few ps; every window must still count 16."""
    check = Checks(dut, "aligned_edges")
    plant = await bring_up(dut, check, "tt", seed=7, setup=lambda p: setattr(p, "jitter_ps", 3))
    await lock_and_hold(dut, check, plant, "tt", hold_cycles=2000)
    recent = [edge for edge in plant.edges if edge > plant.time - 100 * REFERENCE_PS]
    # ref_clk rises at odd multiples of half a period
    offsets = [(edge % REFERENCE_PS) - REFERENCE_PS // 2 for edge in recent]
    check(bool(offsets) and max(abs(offset) for offset in offsets) < 50,
          f"feedback edges within 50 ps of the reference edges ({max(map(abs, offsets)) if offsets else None} ps)")
    check.save()


async def divider_fault(dut, check, limit, seed):
    """A divider that drops every other edge above limit: the fall is seen, the search restarts from band
    0, and calibration fails rather than closing on the top of the window."""
    await bring_up(dut, check, "tt", seed=seed, setup=lambda p: setattr(p, "divider_limit", limit))
    bands = []

    async def watch():
        while True:
            await RisingEdge(dut.ref_clk)
            if not bands or bands[-1] != value(dut.band):
                bands.append(value(dut.band))
    cocotb.start_soon(watch())
    cycles = await wait_for(dut, lambda: value(dut.cal_fail) or value(dut.lock), 4000)
    check(cycles is not None and value(dut.cal_fail) == 1 and value(dut.lock) == 0, "cal_fail, no lock")
    events = await read(dut, EVENTS)
    check(events & 0x02 == 0x02, "divider fault event set")
    restarted = 0 in bands[1:] and bands.index(0, 1) > 0
    check(restarted, f"search restarted from band 0 (bands {bands})")
    check(value(dut.hold) == 1, "loop never closed")


@cocotb.test()
async def divider_drops_edges(dut):
    """The divider fails above 620 MHz."""
    check = Checks(dut, "divider_drops_edges")
    await divider_fault(dut, check, 620e6, seed=8)
    check.save()


@cocotb.test()
async def divider_drops_in_window(dut):
    """The divider fails midway between the highest middle tap and the lowest high tap of the bands
    nearest 600 MHz at tt, so every trial of a correct search counts right and only the window's high
    tap crosses the limit."""
    check = Checks(dut, "divider_drops_in_window")
    tuning = TuningCurve.load("tt")
    nearest = expected_bands(tuning, TARGET_HZ, VDD["tt"])
    trial = max(tuning.frequency(band, taps.volts("mid", VDD["tt"])) for band in nearest)
    top = min(tuning.frequency(band, taps.volts("high", VDD["tt"])) for band in nearest)
    limit = math.sqrt(trial * top)
    dut._log.info(f"divider limit {limit / 1e6:.1f} MHz between {trial / 1e6:.1f} and {top / 1e6:.1f} MHz (bands {nearest})")
    check(top / trial > 1.03 ** 2, f"the high tap of bands {nearest} runs 3% above the limit and their middle tap 3% below it")
    await divider_fault(dut, check, limit, seed=18)
    check.save()


@cocotb.test()
async def relock_stopped_ring(dut):
    """The ring stops in lock; lock is lost, start repeats for 32 cycles, and the loop locks again."""
    check = Checks(dut, "relock_stopped_ring")
    plant = await bring_up(dut, check, "tt", seed=9, setup=lambda p: setattr(p, "monitor_offset", 0.5 / 256))
    starts = []
    cocotb.start_soon(watch_start(dut, starts))
    cycles = await wait_for(dut, lambda: value(dut.lock), 3000)
    check(cycles is not None, "first lock")
    for _ in range(100):
        await RisingEdge(dut.ref_clk)
    plant.stop_ring()
    lost = await wait_for(dut, lambda: not value(dut.lock), 100)
    check(lost is not None, "loss of lock seen")
    check((await read(dut, EVENTS)) & 0x01 == 0x01, "lock_lost event set")
    again = await wait_for(dut, lambda: value(dut.lock), 3000)
    check(again is not None, "lock again after the stop")
    check(starts == [32, 32], f"start high for 32 cycles at power-up and again before the new search ({starts})")
    await apb(dut, EVENTS, 1)
    check((await read(dut, EVENTS)) & 0x01 == 0, "lock_lost cleared by writing one")
    check.save()


@cocotb.test()
async def unequal_duty(dut):
    """Phase 1 rising 10 degrees late with its fall on time passes on the XOR means (50 and 40 degrees),
    and must fail once the duty difference is taken out (55 and 35); a pure duty imbalance must pass."""
    check = Checks(dut, "unequal_duty")

    def late(plant):
        plant.duty[1] = 0.5 - 10 / 360
        plant.spacing[0], plant.spacing[1] = 55.0, 35.0
    plant = await bring_up(dut, check, "tt", seed=10, setup=late)
    status, checks = await monitor_after_lock(dut, check)
    check(checks & 0xFF == 0, f"duties within 50 +- 3% (duty fails {checks & 0xFF:#x})")
    check((checks >> 8) & 0xFF == 0x03, f"spacings 0-1 and 1-2 fail (spacing fails {(checks >> 8) & 0xFF:#x})")
    check(status is not None and status & 0x20, "monitor error in the status register")

    def imbalance(plant):
        plant.duty[0], plant.duty[1] = 0.475, 0.525
    plant.stop()
    await bring_up(dut, check, "tt", seed=11, setup=imbalance)
    status, checks = await monitor_after_lock(dut, check)
    check(status is not None and checks == 0, f"duty imbalance with even rising edges passes (checks {checks:#x})")
    check.save()


@cocotb.test()
async def selftest_fail(dut):
    """The zero self-test reads 3 codes past the top of its window: mon_fail."""
    check = Checks(dut, "selftest_fail")
    past = COUNTS["MON_ZERO_MAX"] + 3
    offset = lambda p: (past + 0.5) / 256 - p.reading(0.0)  # noqa: E731
    plant = await bring_up(dut, check, "tt", seed=12, setup=lambda p: setattr(p, "monitor_offset", offset(p)))
    await wait_for(dut, lambda: value(dut.lock), 3000)
    status = await monitor_done(dut, check)
    check(value(dut.mon_fail) == 1, "mon_fail set")
    check(status is not None and status & 0x04, "mon_fail in the status register")
    zero = await read(dut, MON_CODE + 4 * 16)
    check(zero == past == plant.code(0.0), f"zero code reads {past} ({zero})")
    check.save()


@cocotb.test()
async def reset_mid_search(dut):
    """Reset during the search returns every output to its reset value, and the next start locks."""
    check = Checks(dut, "reset_mid_search")
    plant = await bring_up(dut, check, "tt", seed=13)
    await wait_for(dut, lambda: False, 250)
    check(value(dut.start) == 0 and value(dut.hold) == 1 and value(dut.ring_en) == 1, "in the search at cycle 250")
    dut.rst_n.value = 0
    await FallingEdge(dut.ref_clk)
    for name in OUTPUTS:
        if not getattr(dut, name).value.is_resolvable:
            check.unknown += 1
    check(check.unknown == 0, "no unknown output in reset")
    check(value(dut.bias_en) == 0 and value(dut.ring_en) == 0 and value(dut.band) == 0 and value(dut.hold) == 1,
          "outputs at their reset values")
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    await lock_and_hold(dut, check, plant, "tt", hold_cycles=200)
    check.save()


@cocotb.test()
async def registers(dut):
    """Reserved addresses and an out-of-range ratio are refused with pslverr and change nothing."""
    check = Checks(dut, "registers")
    await bring_up(dut, check, "tt", seed=14)
    before = {address: await read(dut, address) for address in (CONTROL, RATIO, EVENTS)}
    for address in RESERVED:
        _, error = await apb(dut, address, 0xFFFFFFFF)
        check(error == 1, f"write to reserved {address:#04x} gives pslverr")
        data, error = await apb(dut, address)
        check(error == 1 and data == 0, f"read of reserved {address:#04x} gives pslverr and 0")
    for ratio in (8, 13, 0, 0xFFFFFFFF):
        _, error = await apb(dut, RATIO, ratio)
        check(error == 1, f"ratio {ratio:#x} refused")
    _, error = await apb(dut, STATUS, 0xFF)
    check(error == 1, "write to the read-only status refused")
    after = {address: await read(dut, address) for address in (CONTROL, RATIO, EVENTS)}
    check(after == before, f"registers unchanged ({before} then {after})")
    check(value(dut.ratio) == 3, "ratio output unchanged")
    _, error = await apb(dut, RATIO, 10)
    await FallingEdge(dut.ref_clk)
    check(error == 0 and value(dut.ratio) == 1, "ratio 10 accepted")
    _, error = await apb(dut, CONTROL, 0)
    check(error == 0 and await read(dut, CONTROL) == 0, "control written")
    check.save()


@cocotb.test()
async def relock_off(dut):
    """With relock off a loss leaves the sequencer open until a recalibrate command."""
    check = Checks(dut, "relock_off")
    plant = await bring_up(dut, check, "tt", seed=15)
    starts = []
    cocotb.start_soon(watch_start(dut, starts))
    await apb(dut, CONTROL, 0)
    check(await wait_for(dut, lambda: value(dut.lock), 3000) is not None, "first lock")
    plant.stop_ring()
    check(await wait_for(dut, lambda: not value(dut.lock), 100) is not None, "loss of lock seen")
    await wait_for(dut, lambda: False, 200)
    status = await read(dut, STATUS)
    check((status >> 8) & 0xF == 9 and starts == [32], f"open, no new start (state {(status >> 8) & 0xF}, starts {starts})")
    await apb(dut, COMMAND, 1)
    check(await wait_for(dut, lambda: value(dut.lock), 3000) is not None, "lock after the recalibrate command")
    check(starts == [32, 32], f"start repeated for 32 cycles on the command ({starts})")
    check.save()


@cocotb.test()
async def monitor_error(dut):
    """A good part at ss whose detector reads 40.94 degrees for a true 45 must not set spacing_fail. A part
    with phase 3 late by more than the specification's 3 degrees plus the detector's error, read without
    error, must fail both spacings next to phase 3."""
    check = Checks(dut, "monitor_error")

    def misread(plant):
        plant.spacing_error_deg = 40.94 - 45.0
    plant = await bring_up(dut, check, "ss", seed=16, setup=misread)
    status, checks = await monitor_after_lock(dut, check)
    check(status is not None and checks == 0 and not status & 0x20,
          f"good part at ss with spacings read at 40.94 degrees passes (checks {checks:#x})")

    late = (COUNTS["MON_SPACING_SPEC_CDEG"] + COUNTS["MON_SPACING_ERROR_CDEG"]) / 100 + 1.5

    def skewed(plant):
        plant.spacing[2], plant.spacing[3] = 45.0 + late, 45.0 - late
    plant.stop()
    await bring_up(dut, check, "ss", seed=17, setup=skewed)
    status, checks = await monitor_after_lock(dut, check)
    check(checks & 0xFF == 0 and (checks >> 8) & 0xFF == 0x0C,
          f"spacings 2-3 and 3-4 at {45 + late:.2f} and {45 - late:.2f} degrees fail (checks {checks:#x})")
    check(status is not None and status & 0x20, "monitor error in the status register")
    check.save()


@cocotb.test()
async def latched_first_release(dut):
    """The ring latches at the first release and gives no edges until start rises again: the release
    check raises start once more, and the loop locks."""
    check = Checks(dut, "latched_first_release")
    plant = await bring_up(dut, check, "tt", seed=19, setup=lambda p: setattr(p, "latches", 1))
    starts, order = [], []
    cocotb.start_soon(watch_start(dut, starts, order))
    again = await wait_for(dut, lambda: len(starts) == 1 and value(dut.start), 400)
    check(again is not None, f"start raised again after the latched release ({starts})")
    calibration = await read(dut, CALIBRATION)
    check((calibration >> 8) & 0xFF < COUNTS["RELEASE_MIN_EDGES"] and (calibration >> 16) & 0x3 == 1,
          f"release count {(calibration >> 8) & 0xFF} and one retry (register {calibration:#x})")
    locked = await lock_and_hold(dut, check, plant, "tt", hold_cycles=300, from_reset=False)
    check(starts == [32, 32], f"start high for 32 cycles with ring_en high, twice ({starts})")
    check(order == [True], f"ring_en rises once, with start already high ({order})")
    check(plant.releases == 2, f"two releases ({plant.releases})")
    events = await read(dut, EVENTS)
    check(events & 0x04 == 0x04, f"start retry event set (events {events:#x})")
    calibration = await read(dut, CALIBRATION)
    check((calibration >> 8) & 0xFF >= COUNTS["RELEASE_MIN_EDGES"] and (calibration >> 16) & 0x3 == 0,
          f"release count {(calibration >> 8) & 0xFF} passes and the retries clear (register {calibration:#x})")
    await apb(dut, EVENTS, 4)
    check((await read(dut, EVENTS)) & 0x04 == 0, "start retry cleared by writing one")
    if locked is not None:
        check.figures["lock_us_latched"] = locked * REFERENCE_PS * 1e-6
    check.save()


@cocotb.test()
async def ring_never_starts(dut):
    """A ring that gives no edges after any release: start is raised START_TRIES times, then cal_fail
    with the pump held."""
    check = Checks(dut, "ring_never_starts")
    plant = await bring_up(dut, check, "tt", seed=20, setup=lambda p: setattr(p, "latches", 1000))
    starts = []
    cocotb.start_soon(watch_start(dut, starts))
    cycles = await wait_for(dut, lambda: value(dut.cal_fail) or value(dut.lock), 1000)
    check(cycles is not None and value(dut.cal_fail) == 1, "cal_fail set")
    for _ in range(200):
        await RisingEdge(dut.ref_clk)
    tries = COUNTS["START_TRIES"]
    check(starts == [COUNTS["START_CYCLES"]] * tries, f"start raised {tries} times for 32 cycles each ({starts})")
    check(plant.releases == tries, f"{tries} releases ({plant.releases})")
    check(value(dut.lock) == 0 and value(dut.hold) == 1 and value(dut.start) == 0, "no lock, hold high, start low")
    status = await read(dut, STATUS)
    check(status & 0x02 == 0x02 and (status >> 8) & 0xF == FAILED_STATE, f"cal_fail and the failed state in the status register ({status:#x})")
    calibration = await read(dut, CALIBRATION)
    check((calibration >> 8) & 0xFF == 0 and (calibration >> 16) & 0x3 == tries - 1,
          f"release count 0 after {tries - 1} retries (register {calibration:#x})")
    check((await read(dut, EVENTS)) & 0x04 == 0x04, "start retry event set")
    check.save()


async def watch_close(dut, record):
    """The trim when hold falls, and the trim that the first reference edge after it sees."""
    await FallingEdge(dut.hold)
    record["at_fall"] = value(dut.trim)
    await RisingEdge(dut.ref_clk)
    record["first_edge"] = value(dut.trim)


@cocotb.test()
async def trim_at_first_comparison(dut):
    """A ring at ff slowed to 0.85 picks a trim other than the reset's 1, and that trim is in force when
    hold falls and at the detector's first reference edge after it."""
    check = Checks(dut, "trim_at_first_comparison")
    plant = await bring_up(dut, check, "ff", seed=21, setup=lambda p: setattr(p, "frequency_scale", 0.85))
    close = {}
    cocotb.start_soon(watch_close(dut, close))
    await lock_and_hold(dut, check, plant, "ff", hold_cycles=200)
    trim = ((await read(dut, CALIBRATION)) >> 4) & 0x3
    check(trim != 1, f"the calibrated trim {trim} differs from the reset trim 1")
    check(close.get("at_fall") == trim and close.get("first_edge") == trim,
          f"trim {close.get('at_fall')} at the fall of hold and {close.get('first_edge')} at the first reference edge, "
          f"calibrated {trim}")
    check.save()
