"""Behavioural loop around the project's filter: a stepping stone, printed for reference and judged by no row."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from asaro import measure, spice, waves  # noqa: E402

INCLUDES = ["benches/behavioural/detector.sp", "benches/behavioural/oscillator.sp"]


def main():
    vdd = spice.corner()["vdd"]
    control = ["set wr_singlescale", "set wr_vecnames", "tran 20p 3u 0 20p", "wrdata behavioural.txt v(ref) v(fb) v(vctrl)"]
    spice.run("behavioural", spice.deck("behavioural", "benches/behavioural/loop.sp", {}, INCLUDES, control))
    data = waves.read(spice.folder() / "behavioural.txt")
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    print(f"behavioural_initial_error_ns = {(fb[0] - ref[0]) * 1e9:.4g}")
    print(f"behavioural_held_cycles = {measure.lock_cycles(t, data['v(ref)'], data['v(fb)'], vdd / 2, 100e-12)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, waves.WaveError) as error:
        print(f"behavioural loop: {error}", file=sys.stderr)
        sys.exit(1)
