import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


@pytest.fixture
def work(tmp_path):
    paths = {"reports": tmp_path / "reports", "logs": tmp_path / "logs", "results": tmp_path / "results"}
    for path in paths.values():
        path.mkdir()
    for name in ("6_finish.rpt", "5_route_drc.rpt"):
        shutil.copy(CASE / name, paths["reports"] / name)
    for name in ("6_report.json", "5_2_route.json"):
        shutil.copy(CASE / name, paths["logs"] / name)
    shutil.copy(CASE / "6_final.sdc", paths["results"] / "6_final.sdc")
    return paths


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_metric(path, name, value):
    metrics = json.loads(path.read_text())
    metrics[name] = value
    path.write_text(json.dumps(metrics))


# known report

def test_known_report(work):
    result = flow.figures(work)
    assert result["setup_slack_ns"] == pytest.approx(-0.0931468)
    assert result["hold_slack_ns"] == pytest.approx(0.142659)
    assert result["route_violations"] == 0
    assert (result["setup_corner"], result["hold_corner"]) == ("slow", "fast")


def test_route_violations_counted(work):
    (work["reports"] / "5_route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
        "violation type: Metal Spacing\n\tsrcs: net3\n\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2\n")
    set_metric(work["logs"] / "5_2_route.json", "detailedroute__route__drc_errors", 2)
    assert flow.figures(work)["route_violations"] == 2


# worst of unequal values, both orders

def test_hold_worst_first_or_last(work):
    report = work["reports"] / "6_finish.rpt"
    set_metric(work["logs"] / "6_report.json", "finish__timing__hold__ws", 0.05)
    edit(report, "0.70   slack (MET)", "0.05   slack (MET)")
    assert flow.figures(work)["hold_slack_ns"] == pytest.approx(0.05)
    edit(report, "0.05   slack (MET)", "0.70   slack (MET)")
    edit(report, "0.14   slack (MET)", "0.05   slack (MET)")
    result = flow.figures(work)
    assert (result["hold_slack_ns"], result["hold_corner"]) == (pytest.approx(0.05), "fast")


def test_setup_corner_follows_the_worst_path(work):
    report = work["reports"] / "6_finish.rpt"
    edit(report, "3.95   slack (MET)", "-0.50   slack (VIOLATED)")
    edit(report, "worst slack max -0.09", "worst slack max -0.50")
    set_metric(work["logs"] / "6_report.json", "finish__timing__setup__ws", -0.5012)
    result = flow.figures(work)
    assert (result["setup_slack_ns"], result["setup_corner"]) == (pytest.approx(-0.5012), "fast")


# garbled or missing input fails

def test_missing_final_report_fails(work):
    (work["reports"] / "6_finish.rpt").unlink()
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_missing_routing_report_fails(work):
    (work["reports"] / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_garbled_slack_line_fails(work):
    edit(work["reports"] / "6_finish.rpt", "0.14   slack (MET)", "0.1x4   slack (MET)")
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_garbled_worst_slack_fails(work):
    edit(work["reports"] / "6_finish.rpt", "worst slack max -0.09", "worst slack max INF")
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_verdict_against_sign_fails(work):
    edit(work["reports"] / "6_finish.rpt", "0.20   slack (MET)", "0.20   slack (VIOLATED)")
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_one_corner_fails(work):
    edit(work["reports"] / "6_finish.rpt", "Corner: fast\nGroup", "Corner: typical\nGroup")
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_metrics_against_report_fails(work):
    set_metric(work["logs"] / "6_report.json", "finish__timing__setup__ws", 0.0931468)
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_missing_metric_fails(work):
    metrics = json.loads((work["logs"] / "6_report.json").read_text())
    del metrics["finish__timing__hold__ws"]
    (work["logs"] / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_router_against_its_report_fails(work):
    set_metric(work["logs"] / "5_2_route.json", "detailedroute__route__drc_errors", 3)
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_missing_derate_fails(work):
    edit(work["results"] / "6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(flow.BenchError):
        flow.figures(work)


def test_smaller_derate_fails(work):
    edit(work["results"] / "6_final.sdc", "-early 0.9500", "-early 0.9700")
    with pytest.raises(flow.BenchError):
        flow.figures(work)
