"""The hold driver's taps: the control voltages at which calibration counts the ring."""

NAMES = ("low", "mid", "high")
# the driver's resistor ladder, 5/18, 9/18 and 13/18 of vdd (design notes, cp)
LADDER = {"low": 5 / 18, "mid": 9 / 18, "high": 13 / 18}


def volts(name, vdd):
    """The tap's voltage at a supply of vdd."""
    if name not in LADDER:
        raise ValueError(f"no hold tap {name!r}")
    return LADDER[name] * vdd


def all_volts(vdd):
    """The three taps, low to high."""
    return tuple(volts(name, vdd) for name in NAMES)
