"""Analog side of the logic testbench: ring, divider, detector, pump, filter and monitor in Python."""

import math
import random

import cocotb
from cocotb.triggers import Timer

from asaro import taps

REFERENCE_PS = 20000
ICP = 40e-6
TRIM_SCALE = (0.75, 1.0, 1.25, 1.5)
R = 9e3
C1 = 60e-12
C2 = 1.5e-12
# hold driver settles within about 110 ns from either rail (cp notes)
HOLD_TAU = 20e-9
PFD_RESET_PS = 220
# averaging filter of the detector, its 0.59 pF on about 51 kOhm (spice/monitor_det.spice)
MONITOR_TAU = 30e-9
# The detector's filter puts the XOR average over a pedestal, in shares of the ladder's 0.4 of vdd: the
# divide from the XOR driver is 16 units, to ground 8 and from the pedestal 140 (spice/monitor_det.spice)
_FILTER = (1 / 16, 1 / 8, 1 / 140)
MONITOR_ZERO = _FILTER[2] / sum(_FILTER) / 0.4
MONITOR_FULL = (_FILTER[0] + _FILTER[2]) / sum(_FILTER) / 0.4
MAX_STEP_PS = 2000


def bit(handle):
    return int(handle.value) & 1


class Plant:
    """Drives ref_clk, fb_clk, pe and mon_cmp from the controller's outputs, at picosecond resolution.

    The ring runs once start has been high with the bias on, and only while the bias and ring_en are on.
    A stopped ring gives no feedback edges. A ring set to latch stops at each release of start until its
    count of latches is spent, and runs again when start next rises.
    """

    def __init__(self, dut, tuning, vdd=1.8, seed=1):
        self.dut = dut
        self.tuning = tuning
        self.vdd = vdd
        self.random = random.Random(seed)
        self.frequency_scale = 1.0
        self.running = False
        self.latches = 0
        self.releases = 0
        self.start_level = 0
        # divider fault: every other output edge dropped while the ring runs above this frequency
        self.divider_limit = None
        # feedback edge jitter, uniform within +-jitter_ps
        self.jitter_ps = 0
        # monitor detector
        self.duty = [0.5] * 8
        self.spacing = [45.0] * 8
        self.monitor_gain = 1.0
        self.monitor_offset = 0.0
        # detector error on every spacing reading, which the self-test does not see
        self.spacing_error_deg = 0.0

        self.time = 0
        self.phase = 0.0
        self.fb_level = 0
        self.v2 = 0.0
        self.v1 = 0.0
        self.up = 0
        self.down = 0
        self.reset_at = None
        self.average = 0.0
        self.cmp = 0
        self.mon_clk = 0
        self.edges = []
        self.fb_pending = None
        self.fb_jitter = 0
        self.boundary = 0.5
        self.outputs = {}
        self.trace = []

    # controller outputs
    def read(self):
        dut = self.dut
        names = ("bias_en", "ring_en", "start", "hold", "sel_lo", "sel_hi", "mon_en", "mon_clk")
        out = {name: bit(getattr(dut, name)) if getattr(dut, name).value.is_resolvable else 0 for name in names}
        for name in ("trim", "band", "ratio", "mon_sel", "mon_code"):
            handle = getattr(dut, name)
            out[name] = int(handle.value) if handle.value.is_resolvable else 0
        self.outputs = out
        return out

    def ring_hz(self):
        out = self.outputs
        if not self.running or not out["bias_en"] or not out["ring_en"]:
            return 0.0
        return self.scale_hz(self.tuning.frequency(out["band"], self.v2))

    def scale_hz(self, hertz):
        return hertz * self.frequency_scale

    def feedback_hz(self):
        ring = self.ring_hz()
        divide = 9 + self.outputs["ratio"]
        if self.divider_limit is not None and ring > self.divider_limit:
            divide *= 2
        return ring / divide

    def tap(self):
        out = self.outputs
        name = "low" if out["sel_lo"] else "high" if out["sel_hi"] else "mid"
        return taps.volts(name, self.vdd)

    # filter over dt with the pump current
    def advance_filter(self, dt):
        if self.outputs["hold"]:
            decay = math.exp(-dt / HOLD_TAU)
            target = self.tap()
            self.v2 = target + (self.v2 - target) * decay
            self.v1 = target + (self.v1 - target) * decay
            return
        current = ICP * TRIM_SCALE[self.outputs["trim"]] * (self.up - self.down)
        charge = C2 * self.v2 + C1 * self.v1 + current * dt
        tau = R * C1 * C2 / (C1 + C2)
        settled = current * tau / C2
        difference = settled + (self.v2 - self.v1 - settled) * math.exp(-dt / tau)
        self.v2 = (charge + C1 * difference) / (C1 + C2)
        self.v1 = self.v2 - difference
        if self.v2 > self.vdd or self.v2 < 0.0:
            clamped = min(max(self.v2, 0.0), self.vdd)
            self.v1 += clamped - self.v2
            self.v2 = clamped

    def monitor_target(self):
        select = self.outputs["mon_sel"]
        if select == 16:
            return 0.0
        if select == 17:
            return 1.0
        if select < 8:
            return self.duty[select]
        k = select - 8
        rising = self.spacing[k]
        falling = rising + 360.0 * (self.duty[(k + 1) % 8] - self.duty[k])
        return (rising + falling) / 360.0 + self.spacing_error_deg / 180.0

    def compare(self):
        if not self.outputs["mon_en"]:
            return 0
        return int(self.reading(self.average) > self.outputs["mon_code"] / 256)

    def reading(self, average):
        """The comparator's side of the tap for an XOR average, as a share of the ladder's full scale."""
        return (MONITOR_ZERO + average * (MONITOR_FULL - MONITOR_ZERO)) * self.monitor_gain + self.monitor_offset

    def code(self, average):
        """The code that a binary search finds for a settled XOR average: the largest with the reading above the tap."""
        return min(255, max(0, math.ceil(self.reading(average) * 256) - 1))

    async def run(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.pe.value = 0
        dut.mon_cmp.value = 0
        next_reference = REFERENCE_PS // 2
        reference_level = 0
        self.read()
        while True:
            # next event
            feedback = self.feedback_hz()
            candidates = [next_reference, self.time + MAX_STEP_PS]
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            if feedback > 0:
                # the next half cycle of fb_clk, rescheduled at every step as the frequency moves
                boundary = self.boundary
                if self.fb_pending is None or self.fb_pending[0] != boundary:
                    self.fb_jitter = self.random.randint(-self.jitter_ps, self.jitter_ps) if self.jitter_ps else 0
                seconds = (boundary - self.phase) / feedback
                self.fb_pending = (boundary, max(self.time + 1, self.time + math.ceil(seconds * 1e12) + self.fb_jitter))
                candidates.append(self.fb_pending[1])
            else:
                self.fb_pending = None
            when = min(candidates)
            await Timer(when - self.time, unit="ps")
            self.read()
            dt = (when - self.time) * 1e-12

            # continuous state over the step
            if feedback > 0:
                self.phase += feedback * dt
            self.advance_filter(dt)
            self.average = self.monitor_target() + (self.average - self.monitor_target()) * math.exp(-dt / MONITOR_TAU)
            self.time = when

            if self.outputs["start"] and self.outputs["bias_en"]:
                self.running = True
            if self.start_level and not self.outputs["start"]:
                self.releases += 1
                if self.latches:
                    self.latches -= 1
                    self.stop_ring()
            self.start_level = self.outputs["start"]
            if self.outputs["hold"]:
                self.up = self.down = 0
                self.reset_at = None

            # events at this time
            if self.reset_at is not None and when >= self.reset_at:
                self.up = self.down = 0
                self.reset_at = None
            if when == next_reference:
                reference_level ^= 1
                dut.ref_clk.value = reference_level
                next_reference += REFERENCE_PS // 2
                if reference_level and not self.outputs["hold"]:
                    self.up = 1
                    if self.down and self.reset_at is None:
                        self.reset_at = when + PFD_RESET_PS
            if self.fb_pending is not None and when >= self.fb_pending[1]:
                self.boundary += 0.5
                self.fb_pending = None
                self.fb_level ^= 1
                dut.fb_clk.value = self.fb_level
                if self.fb_level:
                    self.edges.append(when)
                    if not self.outputs["hold"]:
                        self.down = 1
                        if self.up and self.reset_at is None:
                            self.reset_at = when + PFD_RESET_PS
            elif feedback <= 0:
                self.fb_pending = None
            dut.pe.value = self.up | self.down

            if self.outputs["mon_clk"] and not self.mon_clk:
                self.cmp = self.compare()
            if not self.outputs["mon_en"]:
                self.cmp = 0
            self.mon_clk = self.outputs["mon_clk"]
            dut.mon_cmp.value = self.cmp

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self.task

    def stop(self):
        self.task.cancel()

    def stop_ring(self):
        self.running = False
        self.fb_pending = None
