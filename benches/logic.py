"""Logic bench: the control RTL in Icarus under cocotb, closed around the plant of benches/logic."""

import json
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/asaro_pkg.sv", "rtl/asaro_fb_counter.sv", "rtl/asaro_monitor.sv", "rtl/asaro_ctrl.sv"]
TOP = "asaro_ctrl"


class BenchError(RuntimeError):
    pass


def summarise(results, xml):
    """Figures from the cases' check records and the runner's XML; a case with no record crashed."""
    records = {}
    for line in Path(results).read_text().splitlines():
        if line.strip():
            try:
                record = json.loads(line)
            except json.JSONDecodeError:
                raise BenchError(f"unreadable check record: {line}") from None
            if not isinstance(record, dict) or not {"case", "checks", "misses", "reset_unknown"} <= set(record):
                raise BenchError(f"check record lacks fields: {line}")
            records[record["case"]] = record
    try:
        cases = list(ElementTree.parse(xml).getroot().iter("testcase"))
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results: {error}") from None
    crashed, names = [], []
    for case in cases:
        names.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None or case.get("name") not in records:
            crashed.append(case.get("name"))
    if not names:
        raise BenchError("the runner reported no case")
    extra = {}
    for record in records.values():
        extra.update(record.get("figures", {}))
    return {
        "figures": extra,
        "failures": sum(len(record["misses"]) for record in records.values()),
        "checks": sum(record["checks"] for record in records.values()),
        "reset_unknown": sum(record["reset_unknown"] for record in records.values()),
        "cases": len(names),
        "crashed": crashed,
        "misses": {name: record["misses"] for name, record in records.items() if record["misses"]},
    }


def run(build, cases=None, rtl=ROOT):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed") from None

    results = Path(build) / "checks.jsonl"
    results.write_text("")
    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT)]
    runner = get_runner("icarus")
    runner.build(sources=[Path(rtl) / source for source in SOURCES], hdl_toplevel=TOP, build_dir=build,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
    xml = runner.test(hdl_toplevel=TOP, test_module="test_ctrl", build_dir=build, test_dir=build, seed=1, testcase=cases or None,
                      extra_env={"LOGIC_RESULTS": str(results)})
    if not Path(xml).is_file():
        raise BenchError("the simulation wrote no results")
    return summarise(results, xml)


def main():
    with tempfile.TemporaryDirectory(prefix="logic_bench_") as build:
        figures = run(build, sys.argv[1:])
    for name, misses in figures["misses"].items():
        for miss in misses:
            print(f"miss in {name}: {miss}")
    for name in ("failures", "checks", "reset_unknown", "cases"):
        print(f"{name} = {figures[name]}")
    # time from reset to lock in the cold-start cases, in microseconds on the plant
    for name, number in sorted(figures["figures"].items()):
        print(f"{name} = {number:.4g}")
    if figures["crashed"]:
        raise BenchError(f"cases crashed: {', '.join(figures['crashed'])}")


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    from asaro import bench

    bench.run("logic", main, (BenchError,))
