"""Plots for the README, from the run folders that signoff leaves (default: those of the last signoff run)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from asaro import measure, waves  # noqa: E402
from asaro.runs import describe, held_netlists  # noqa: E402

HERE = Path(__file__).resolve().parent
WINDOW = (0.5, 1.3)


def figures(log):
    return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE)}


def find(roots, *parts):
    """The first of the run folders that holds the file."""
    for root in roots:
        if (root.joinpath(*parts)).exists():
            return root.joinpath(*parts)
    raise SystemExit(f"make_plots: no {'/'.join(parts)} under {', '.join(map(str, roots))}")


def tuning(runs):
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss", "ff")):
        log = find(runs, "ring", corner, "command.log")
        values = figures(log)
        for band in range(8):
            axis.plot(WINDOW, [values[f"f_b{band}_lo_mhz"], values[f"f_b{band}_hi_mhz"]], marker="o", markersize=3, label=f"band {band}")
        axis.axhline(600, color="grey", linewidth=0.8, linestyle="--")
        axis.axhline(450, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(f"{corner}")
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    held = describe(held_netlists(find(runs, "ring", "tt", "cells.spice")))
    fig.suptitle(f"Ring tuning at both window ends, ring bench ({held})", fontsize=9)
    fig.tight_layout()
    fig.savefig(HERE / "ring_tuning.png", dpi=80)


def hold_drop(log):
    """The time at which the loop bench's closed run drops hold, as its ngspice log prints it."""
    found = re.findall(r"^hold_drop\s*=\s*(\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"make_plots: {len(found)} 'hold_drop = ' lines in {log}, not one")
    return float(found[0])


def lock(runs):
    data = waves.read(find(runs, "loop", "tt", "loop_closed.txt"))
    close = hold_drop(find(runs, "loop", "tt", "loop_closed.log"))
    step = waves.read(find(runs, "loop", "tt", "loop_step.txt"))
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], 0.9, "rise")
    fb = measure.crossings(t, data["v(fb_clk)"], 0.9, "rise")
    # before hold drops the ring runs at the mid tap and slips against the reference
    fb = fb[fb > close]
    error = [(edge - ref[np.argmin(np.abs(ref - edge))]) * 1e12 for edge in fb]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(t * 1e6, data["v(xclock.vctrl)"], linewidth=0.6)
    for when, label in ((close, "hold drops"), (step["time"][0], "reference 0.5 ns early")):
        top.axvline(when * 1e6, color="grey", linewidth=0.8, linestyle="--")
        top.text(when * 1e6 + 0.002, top.get_ylim()[0], f" {label}", fontsize=7, va="bottom")
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)
    bottom.plot(np.array(fb) * 1e6, error, marker=".", linewidth=0.8, label="transistors")
    bottom.plot(step["time"] * 1e6, step["model"] * 1e12, linestyle="--", linewidth=1.0, label="model")
    bottom.set_ylabel("fb_clk - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    held = describe(held_netlists(find(runs, "loop", "tt", "cells.spice")))
    fig.suptitle(f"Loop bench at tt, close then a 0.5 ns reference step\n({held})", fontsize=9)
    fig.tight_layout()
    fig.savefig(HERE / "lock_transient.png", dpi=80)


def main():
    runs = [Path(arg) for arg in sys.argv[1:]] or [ROOT / "build" / "signoff" / "asaro_phase" / "spec"]
    tuning(runs)
    lock(runs)


if __name__ == "__main__":
    main()
