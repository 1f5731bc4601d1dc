"""Divider counts at every ratio, from the ring's lowest frequency to 1.2 times its highest."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from asaro import bench, spice, waves
from asaro.division import clock_to_output, division_errors

FREQUENCIES_MHZ = (200, 1200)
RATIOS = (0, 1, 2, 3)

# Every power-up state of the counter reaches its count within 19 clocks
START_CLOCKS = 24
PERIODS = 4
STEPS_PER_CLOCK = 30


def run_case(corner, frequency_mhz, ratio):
    modulus = 9 + ratio
    period = 1e-6 / frequency_mhz
    clocks = START_CLOCKS + (PERIODS + 1) * modulus
    name = f"divider_{frequency_mhz}mhz_n{modulus}"
    data = f"{name}.txt"
    control = [
        f"tran {period / STEPS_PER_CLOCK:.4g} {clocks * period:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} v(clk) v(out)",
    ]
    params = {"period": f"{period:.6g}", "ratio0": ratio & 1, "ratio1": ratio >> 1}
    includes = ["spice/wires/divider_wires.spice", "spice/wires/pfd_wires.spice"]
    spice.run(name, spice.deck(name, "benches/divider.sp", params, includes, control))

    table = waves.read(spice.folder() / data)
    level = corner["vdd"] / 2
    start = START_CLOCKS * period
    counts, wrong = division_errors(table["time"], table["v(clk)"], table["v(out)"], level, modulus, start)
    delay = clock_to_output(table["time"], table["v(clk)"], table["v(out)"], level, start)
    return counts, wrong, delay


def main():
    corner = spice.corner()
    errors = 0
    delays = {}
    for frequency_mhz in FREQUENCIES_MHZ:
        for ratio in RATIOS:
            counts, wrong, delay = run_case(corner, frequency_mhz, ratio)
            errors += wrong
            delays[frequency_mhz, ratio] = delay
            verdict = "wrong" if wrong else "right"
            print(f"N {9 + ratio} at {frequency_mhz} MHz: counts {' '.join(map(str, counts))} ({verdict})")

    print(f"count_errors = {errors}")
    print(f"f_max_tested_mhz = {max(FREQUENCIES_MHZ)}")
    print(f"delay_ps = {delays[max(FREQUENCIES_MHZ), 3] * 1e12:.1f}")


if __name__ == "__main__":
    bench.run("divider", main)
