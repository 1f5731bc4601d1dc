"""Flow bench: asaro_ctrl through the stock ORFS flow, figures read from the flow's own reports."""

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class BenchError(RuntimeError):
    pass


def sections(text):
    """The final report's sections, keyed by the title after the stage name."""
    found, title, skip = {}, None, 0
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if skip:
            skip -= 1
            continue
        if line.startswith("=" * 20) and index + 2 < len(lines) and lines[index + 2].startswith("-" * 20):
            title = lines[index + 1].split(" ", 1)[-1]
            found[title] = []
            skip = 2
        elif title is not None:
            found[title].append(line)
    return found


def finite(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{what} is not a finite number: {text}")
    return value


def setup_slack(found):
    """Worst setup slack, as the timer gives it over every loaded corner."""
    body = found.get("report_worst_slack")
    if body is None:
        raise BenchError("the final report has no worst-slack section")
    values = []
    for line in body:
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack max {NUMBER}", line.strip())
        if not match:
            raise BenchError(f"unparsed line in the worst-slack section: {line!r}")
        values.append(finite(match.group(1), "setup slack"))
    if len(values) != 1:
        raise BenchError(f"the worst-slack section holds {len(values)} setup figures")
    return values[0]


def path_slacks(found, kind):
    """Slack and corner of each path in a report_checks section (the worst path of each group)."""
    title = f"report_checks -path_delay {kind}"
    body = found.get(title)
    if body is None:
        raise BenchError(f"the final report has no section {title!r}")
    paths, corner = [], None
    for line in body:
        match = re.fullmatch(r"Corner: (\S+)", line.strip())
        if match:
            corner = match.group(1)
            continue
        if "slack" in line:
            match = re.fullmatch(rf"{NUMBER}\s+slack \((MET|VIOLATED)\)", line.strip())
            if not match:
                raise BenchError(f"unparsed slack line in {title!r}: {line!r}")
            value = finite(match.group(1), "path slack")
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise BenchError(f"slack and verdict disagree in {title!r}: {line!r}")
            if corner is None:
                raise BenchError(f"a path in {title!r} names no corner")
            paths.append((value, corner))
            corner = None
    if not paths:
        raise BenchError(f"no path in {title!r}")
    return paths


def loaded_corners(found):
    body = found.get("report_power")
    if body is None:
        raise BenchError("the final report has no power section")
    return {match.group(1) for line in body for match in [re.fullmatch(r"Corner: (\S+)", line.strip())] if match}


def metric(metrics, name):
    value = metrics.get(name) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"the final metrics hold no figure {name}")
    return float(value)


def timing(text, metrics):
    """Worst setup and hold slack over the slow and fast corners, with the corner where each binds.

    The report prints slack to 10 ps, so a miss of a few ps would read -0.00 there. The figures are
    therefore taken from the flow's metrics, which must agree with the report to within its rounding.
    """
    found = sections(text)
    corners = loaded_corners(found)
    if corners != set(CORNERS):
        raise BenchError(f"the final report covers corners {sorted(corners)}, not {list(CORNERS)}")
    worst_setup = min(path_slacks(found, "max"))
    worst_hold = min(path_slacks(found, "min"))
    printed = {"setup_slack_ns": setup_slack(found), "hold_slack_ns": worst_hold[0]}
    figures = {"setup_slack_ns": metric(metrics, "finish__timing__setup__ws"),
               "hold_slack_ns": metric(metrics, "finish__timing__hold__ws")}
    if abs(worst_setup[0] - printed["setup_slack_ns"]) > 0.011:
        raise BenchError(f"worst setup slack {printed['setup_slack_ns']} and worst setup path {worst_setup[0]} disagree")
    for name, value in figures.items():
        if abs(value - printed[name]) > 0.0051:
            raise BenchError(f"{name} is {value} in the metrics and {printed[name]} in the report")
    return dict(figures, setup_corner=worst_setup[1], hold_corner=worst_hold[1])


def route_violations(drc_report, route_metrics):
    """Violations left after detailed routing, from the router's report and its metrics, which must agree."""
    if not Path(drc_report).is_file():
        raise BenchError(f"no routing report {drc_report}")
    if not Path(route_metrics).is_file():
        raise BenchError(f"no routing metrics {route_metrics}")
    listed = sum(1 for line in Path(drc_report).read_text().splitlines() if line.strip().startswith("violation type:"))
    try:
        metrics = json.loads(Path(route_metrics).read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable routing metrics: {error}") from None
    counted = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(counted, int):
        raise BenchError("the routing metrics hold no violation count")
    if counted != listed:
        raise BenchError(f"the router counted {counted} violations and its report lists {listed}")
    return counted


def derates(sdc_text):
    """The final constraints must still carry the 5% derate, early and late."""
    found = {}
    for kind, value in re.findall(r"^set_timing_derate\s+-(early|late)\s+(\S+)\s*$", sdc_text, re.M):
        found[kind] = float(value)
    if found != {"early": 0.95, "late": 1.05}:
        raise BenchError(f"the final constraints carry derates {found}, not 0.95 early and 1.05 late")


def figures(paths):
    report = paths["reports"] / "6_finish.rpt"
    metrics = paths["logs"] / "6_report.json"
    for path in (report, metrics):
        if not path.is_file():
            raise BenchError(f"no final report {path}")
    try:
        final = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable final metrics: {error}") from None
    sdc = paths["results"] / "6_final.sdc"
    if not sdc.is_file():
        raise BenchError(f"no final constraints {sdc}")
    derates(sdc.read_text())
    result = timing(report.read_text(), final)
    result["route_violations"] = route_violations(paths["reports"] / "5_route_drc.rpt",
                                                  paths["logs"] / "5_2_route.json")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=run_flow.WORK)
    arguments = parser.parse_args()
    try:
        paths = run_flow.run(arguments.work)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    result = figures(paths)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup binds at the {result['setup_corner']} corner, hold at the {result['hold_corner']} corner")
    for name in ("route_violations", "setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {result[name]:.4g}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
