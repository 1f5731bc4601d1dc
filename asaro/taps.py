"""The hold driver's taps: the control voltages at which calibration counts the ring."""

NAMES = ("low", "mid", "high")
# the driver's bandgap string (design notes, cp), the same at every supply
FIXED = {"low": 0.5, "mid": 0.9, "high": 1.3}


def volts(name, vdd):
    """The tap's voltage. vdd is kept so that callers need not know that the taps no longer follow it."""
    if name not in FIXED:
        raise ValueError(f"no hold tap {name!r}")
    return FIXED[name]


def all_volts(vdd):
    """The three taps, low to high."""
    return tuple(volts(name, vdd) for name in NAMES)
