"""Phase-domain model of the charge-pump loop: open-loop gain, margins and the response to a phase step."""

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

# frequency search range for the crossover and the closed loop's corner
LOWEST = 1e3
FREF = 50e6
N = 12


class Loop:
    """Integer-N loop with a tri-state detector, a charge pump and the passive second-order filter.

    icp is the pump current in amperes, r, c1 and c2 the filter (R in series with C1, C2 in shunt),
    n the divide ratio and kvco the oscillator gain in Hz/V. delay stands for the detector's sampling
    in the continuous-time open loop (half a reference period is the usual figure), and mirror_pole and
    ring_pole, in Hz, are the V-to-I mirror's gate filter and the ring's supply node.
    """

    def __init__(self, icp, r, c1, c2, n, kvco, delay=0.0, mirror_pole=np.inf, ring_pole=np.inf, fref=50e6):
        for name, value in (("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("n", n), ("kvco", kvco), ("fref", fref)):
            if not (np.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name, value in (("mirror_pole", mirror_pole), ("ring_pole", ring_pole)):
            if not value > 0:
                raise ValueError(f"{name} must be positive")
        if not (np.isfinite(delay) and delay >= 0):
            raise ValueError("delay must be zero or positive")
        self.icp, self.r, self.c1, self.c2 = icp, r, c1, c2
        self.n, self.kvco, self.delay, self.fref = n, kvco, delay, fref
        self.mirror_pole, self.ring_pole = mirror_pole, ring_pole

    # Filter zero and pole
    @property
    def zero(self):
        return 1 / (2 * np.pi * self.r * self.c1)

    @property
    def pole(self):
        return 1 / (2 * np.pi * self.r * self.c1 * self.c2 / (self.c1 + self.c2))

    def impedance(self, f):
        """Filter impedance seen by the pump, in ohms."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s / (2 * np.pi * self.pole)))

    def open_loop(self, f):
        """Loop gain Icp/(2 pi) * Z * 2 pi Kvco / s / N, with the sampling delay and the two poles."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        gain = self.icp * self.impedance(f) * self.kvco / (s * self.n)
        gain = gain * np.exp(-s * self.delay)
        for pole in (self.mirror_pole, self.ring_pole):
            if np.isfinite(pole):
                gain = gain / (1 + s / (2 * np.pi * pole))
        return gain

    def phase(self, f):
        """Phase of the open loop in degrees, summed term by term so that it never wraps."""
        f = np.asarray(f, dtype=float)
        degrees = -180 + np.degrees(np.arctan(f / self.zero) - np.arctan(f / self.pole))
        degrees = degrees - 360 * f * self.delay
        for pole in (self.mirror_pole, self.ring_pole):
            if np.isfinite(pole):
                degrees = degrees - np.degrees(np.arctan(f / pole))
        return degrees

    def crossover(self):
        """Unity-gain frequency of the open loop, in Hz."""
        highest = self.fref / 2
        magnitude = lambda f: np.log(abs(self.open_loop(f)))
        if magnitude(LOWEST) < 0 or magnitude(highest) > 0:
            raise ValueError("the loop gain does not cross unity below half the reference")
        return float(np.exp(brentq(lambda x: magnitude(np.exp(x)), np.log(LOWEST), np.log(highest), xtol=1e-9)))

    def phase_margin(self):
        return float(180 + self.phase(self.crossover()))

    def closed(self, f):
        """Closed-loop transfer from the reference's phase to the feedback's, one at DC."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error(self, f):
        """Closed-loop transfer that the oscillator's own phase noise sees, 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(f))

    def closed_loop_3db(self):
        """Highest frequency at which the closed loop is still within 3 dB of its DC gain."""
        grid = np.geomspace(LOWEST, self.fref / 2, 2000)
        above = np.flatnonzero(np.abs(self.closed(grid)) >= 1 / np.sqrt(2))
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("the closed loop has no -3 dB corner below half the reference")
        level = lambda f: abs(self.closed(f)) - 1 / np.sqrt(2)
        return float(brentq(level, grid[above[-1]], grid[above[-1] + 1], xtol=1e-3))

    def state_space(self):
        """A and B of the filter and the two poles: states vctrl, C1's node, mirror output, ring node.

        The input is the pump current. A pole at infinity is left out, so its output is its input.
        """
        r, c1, c2 = self.r, self.c1, self.c2
        rows = [[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]]
        a = np.zeros((4, 4))
        a[:2, :2] = rows
        b = np.array([1 / c2, 0, 0, 0])
        source = 0
        for index, pole in ((2, self.mirror_pole), (3, self.ring_pole)):
            if np.isfinite(pole):
                w = 2 * np.pi * pole
                a[index, source] += w
                a[index, index] -= w
                source = index
            else:
                a[index, index] = -1.0
        return a, b, source

    def discrete(self, step):
        """State transition over one time step with a constant pump current, by the matrix exponential."""
        a, b, output = self.state_space()
        big = np.zeros((5, 5))
        big[:4, :4] = a
        big[:4, 4] = b
        exponent = expm(big * step)
        return exponent[:4, :4], exponent[:4, 4], output

    def phase_step(self, t, step, steps_per_cycle=100):
        """Feedback-minus-reference time error, in seconds, at times t after a reference step of `step` seconds.

        The step moves every reference edge from t = 0 on earlier by `step`, so the error starts at
        +step (feedback late, as in the loop bench's 1 ns lead) and the loop pulls it to zero.

        The model is time-stepped at `steps_per_cycle` steps a reference period with an event-driven
        tri-state detector: each reference and feedback edge sets or clears the up and down states at
        its interpolated time, the pump current flows for exactly the time between them, and the
        filter, the mirror and ring-node poles and the oscillator's phase advance between steps by
        their exact linear solution. The detector therefore samples once a reference period, as the
        circuit does, and `delay` (its continuous-time stand-in) is not applied again here.
        """
        t = np.asarray(t, dtype=float)
        if np.any(t < 0):
            raise ValueError("times must be zero or later")
        if not np.isfinite(step) or abs(step) >= 0.5 / self.fref:
            raise ValueError("the step must be less than half a reference period")
        period = 1 / self.fref
        run = self.simulate(float(np.max(t, initial=0.0)) + period, step, steps_per_cycle)
        return np.interp(t, run["times"], run["errors"])

    def simulate(self, duration, step, steps_per_cycle=100, tuning=None, voltage=0.0):
        """Time error from t = 0 to duration on the step grid, with the detector's activity.

        Returns a dict of `times`, `errors` (feedback minus reference, seconds, with slipped cycles
        counted), `feedback` (feedback edge times) and `active` (whether up or down is on at each
        falling edge of the reference). tuning, when given, maps the ring node's control voltage
        (volts, absolute) to the oscillator's frequency in Hz, and voltage is the control voltage at
        t = 0, where the filter starts; without it the oscillator is linear about lock with gain kvco.
        """
        if steps_per_cycle < 4 or steps_per_cycle % 2:
            raise ValueError("steps_per_cycle must be even and at least 4")
        period = 1 / self.fref
        dt = period / steps_per_cycle
        count = int(np.ceil(duration / dt)) + 1
        transition, kick, output = self.discrete(dt)
        matrix = transition.tolist()
        kick = (kick * self.icp / dt).tolist()
        target = self.n * self.fref
        state = [voltage if tuning is not None else 0.0] * 4

        def deviation(x):
            if tuning is None:
                return self.kvco * x[output]
            return tuning(x[output]) - target

        # The reference edge at t = 0 comes first; a feedback edge before it leaves the charge of its
        # down pulse on C2 at once
        detector = 1 if step > 0 else 0
        if step < 0:
            state[0] += self.icp * step / self.c2
        phase = -step / period

        times = np.arange(count) * dt
        errors = np.empty(count)
        errors[0] = step
        feedback, active = ([step], []) if step <= 0 else ([], [])
        # the whole feedback cycle whose edge comes next, counted rather than found by rounding, so that
        # an edge that lands on a step boundary is neither lost nor counted twice
        following = 1 if step <= 0 else 0
        before = deviation(state)
        for index in range(1, count):
            start = times[index - 1]
            stepped = [sum(row[k] * state[k] for k in range(4)) for row in matrix]
            after = deviation(stepped)
            advance = dt * (before + after) / 2 / self.n
            travel = dt / period + advance

            # feedback edges where its phase crosses a whole cycle, then the reference edge at the step's end
            events = []
            now = start / period + phase
            while now + travel >= following:
                when = min(max((following - now) / travel, 0.0), 1.0) * dt
                events.append((when, -1))
                feedback.append(start + when)
                following += 1
            if index % steps_per_cycle == 0:
                events.append((dt, +1))

            if events:
                events.sort(key=lambda event: (event[0], -event[1]))
                charge, last = 0.0, 0.0
                for when, direction in events:
                    charge += detector * (when - last)
                    last = when
                    detector = min(detector + 1, 1) if direction > 0 else max(detector - 1, -1)
                charge += detector * (dt - last)
            else:
                charge = detector * dt

            if charge:
                state = [value + gain * charge for value, gain in zip(stepped, kick)]
                after = deviation(state)
            else:
                state = stepped
            before = after
            phase += advance
            errors[index] = -phase * period
            if index % steps_per_cycle == steps_per_cycle // 2:
                active.append(detector != 0)
        return {"times": times, "errors": errors, "feedback": np.array(feedback), "active": np.array(active)}


def build(icp, filter_values, kvco, mirror_pole, ring_pole, n=N, fref=FREF):
    """The loop as every model row and the transistors' comparison take it.

    icp is the pump current at the trim in use, filter_values R, C1 and C2, kvco the oscillator gain
    at lock, and the two poles those of the mirror's gate filter and the ring's supply node. The
    detector's sampling counts as half a reference period of delay.
    """
    r, c1, c2 = filter_values
    return Loop(icp, r, c1, c2, n, kvco, 0.5 / fref, mirror_pole, ring_pole, fref)


def nearest_limit(figures, low=None, high=None):
    """Name of the figure nearest its limit, for a row that takes the worst of several.

    Each figure's margin is its distance inside the nearer of low and high (negative outside), and
    the least margin wins; on a tie the first named. A row with only one limit passes None for the other.
    """
    if low is None and high is None:
        raise ValueError("a row needs a lower or an upper limit")
    if not figures:
        raise ValueError("no figures to choose from")
    margins = {}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
        margins[name] = min(value - low if low is not None else np.inf, high - value if high is not None else np.inf)
    return min(margins, key=margins.get)
