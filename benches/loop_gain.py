"""Loop gain bench: the pump and the filter at the lock point, and the model's crossover and margin at the gain extremes the logic can leave."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from asaro import bench, loop_blocks, measure, spice  # noqa: E402
from model import package, startup  # noqa: E402
from model.oscillator import OSCILLATOR, oscillator  # noqa: E402
from model.loop import N, build, nearest_limit  # noqa: E402
from model.package import PackageError  # noqa: E402

def main():
    corner = spice.corner()
    counts = package.read()
    found = oscillator(corner["name"])
    icp, filtered = loop_blocks.pump_and_filter("loop_gain_pump", corner["vdd"], found["vctrl_lock_v"])

    choices = startup.trim_choices(found["count_low"], found["count_high"], N, counts)
    extremes = dict(zip(("lowest", "highest"), startup.gain_extremes(choices, icp)))
    loops = {name: build(icp[code], filtered, found["kvco_mhz_per_v"] * 1e6, found["mirror_pole_mhz"] * 1e6,
                         found["ring_pole_mhz"] * 1e6) for name, code in extremes.items()}
    crossovers = {name: loop.crossover() / 1e6 for name, loop in loops.items()}
    margins = {name: loop.phase_margin() for name, loop in loops.items()}
    worst_crossover = nearest_limit(crossovers, *loop_blocks.limits("bandwidth"))
    worst_margin = nearest_limit(margins, *loop_blocks.limits("phase_margin"))

    figures = {"band": found["band"], "trim_lowest": extremes["lowest"], "trim_highest": extremes["highest"],
               "icp_lowest_ua": icp[extremes["lowest"]] * 1e6, "icp_highest_ua": icp[extremes["highest"]] * 1e6,
               "r_kohm": filtered[0] / 1e3, "c1_pf": filtered[1] * 1e12, "c2_pf": filtered[2] * 1e12}
    for name in loops:
        figures[f"{name}_crossover_mhz"] = crossovers[name]
        figures[f"{name}_margin_deg"] = margins[name]
    figures["crossover_mhz"] = crossovers[worst_crossover]
    figures["margin_deg"] = margins[worst_margin]
    print(f"oscillator from {OSCILLATOR.relative_to(ROOT)} at {corner['name']}: band {found['band']}, "
          f"counts {found['count_low']} and {found['count_high']}, trims the logic can leave {choices}")
    print(f"crossover at the {worst_crossover} gain, margin at the {worst_margin}")
    figures["cpu_bench_s"], figures["cpu_ngspice_s"] = loop_blocks.cpu_seconds()
    figures["cpu_s"] = figures["cpu_bench_s"] + figures["cpu_ngspice_s"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    bench.run("loop_gain", main, (PackageError, startup.CalibrationError, ValueError))
