"""Ring tuning curves: frequency against band and control voltage at one corner."""

import csv
from pathlib import Path

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


class TuningError(ValueError):
    pass


class TuningCurve:
    """Frequency of each band through two or three measured points.

    Between the points the curve is the line or parabola through them; outside it goes on along the
    end's slope, and it never falls below zero.
    """

    def __init__(self, points, name=""):
        self.name = name
        self.points = {}
        for band, volts, hertz in points:
            self.points.setdefault(int(band), []).append((float(volts), float(hertz)))
        if not self.points:
            raise TuningError(f"{name}: no tuning points")
        for band, pairs in self.points.items():
            pairs.sort()
            volts = [v for v, _ in pairs]
            if not 2 <= len(pairs) <= 3 or len(set(volts)) != len(volts):
                raise TuningError(f"{name}: band {band} needs two or three points at distinct voltages")
            if any(hertz <= 0 for _, hertz in pairs):
                raise TuningError(f"{name}: band {band} has a frequency that is not positive")
        self.bands = sorted(self.points)

    @classmethod
    def load(cls, corner, folder=CASES):
        """Curves of a corner from tuning_<corner>.csv, in MHz and V."""
        path = Path(folder) / f"tuning_{corner}.csv"
        if not path.is_file():
            raise TuningError(f"no tuning curve for corner {corner!r} ({path.name})")
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
        rows = list(csv.reader(lines))
        if not rows or [cell.strip() for cell in rows[0]] != ["band", "vctrl_v", "f_mhz"]:
            raise TuningError(f"{path.name}: header must be band,vctrl_v,f_mhz")
        points = []
        for number, row in enumerate(rows[1:], start=2):
            if len(row) != 3:
                raise TuningError(f"{path.name}: row {number} has {len(row)} fields")
            try:
                points.append((int(row[0]), float(row[1]), float(row[2]) * 1e6))
            except ValueError:
                raise TuningError(f"{path.name}: row {number} is not numbers: {row}") from None
        return cls(points, name=path.name)

    def _pairs(self, band):
        if band not in self.points:
            raise TuningError(f"{self.name}: no band {band}")
        return self.points[band]

    def _inside(self, pairs, vctrl):
        total = 0.0
        for i, (vi, fi) in enumerate(pairs):
            weight = 1.0
            for j, (vj, _) in enumerate(pairs):
                if j != i:
                    weight *= (vctrl - vj) / (vi - vj)
            total += weight * fi
        return total

    def _slope(self, pairs, vctrl):
        total = 0.0
        for i, (vi, fi) in enumerate(pairs):
            others = [vj for j, (vj, _) in enumerate(pairs) if j != i]
            denominator = 1.0
            for vj in others:
                denominator *= vi - vj
            numerator = sum(vctrl - vk for vk in others) if len(others) == 2 else 1.0
            total += fi * numerator / denominator
        return total

    def frequency(self, band, vctrl):
        """Ring frequency in Hz at a band and a control voltage in V."""
        pairs = self._pairs(band)
        low, high = pairs[0][0], pairs[-1][0]
        if vctrl < low:
            hertz = pairs[0][1] + self._slope(pairs, low) * (vctrl - low)
        elif vctrl > high:
            hertz = pairs[-1][1] + self._slope(pairs, high) * (vctrl - high)
        else:
            hertz = self._inside(pairs, vctrl)
        return max(hertz, 0.0)

    def gain(self, band, vctrl):
        """Oscillator gain in Hz/V, the slope of the curve (held at the ends outside them)."""
        pairs = self._pairs(band)
        clamped = min(max(vctrl, pairs[0][0]), pairs[-1][0])
        return self._slope(pairs, clamped)
