import importlib.util
import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

XML = """<testsuites><testsuite name="all">
<testcase name="first" classname="test_ctrl"/>
<testcase name="second" classname="test_ctrl">{second}</testcase>
</testsuite></testsuites>"""


def records(tmp_path, lines, second=""):
    results = tmp_path / "checks.jsonl"
    results.write_text("\n".join(lines) + "\n")
    xml = tmp_path / "results.xml"
    xml.write_text(XML.format(second=second))
    return results, xml


def record(case, checks, misses=(), unknown=0):
    return json.dumps({"case": case, "checks": checks, "misses": list(misses), "reset_unknown": unknown})


def test_figures_add_up_over_cases(tmp_path):
    figures = logic.summarise(*records(tmp_path, [record("first", 7, ["a"], 2), record("second", 5, ["b", "c"])]))
    assert (figures["failures"], figures["checks"], figures["reset_unknown"]) == (3, 12, 2)
    assert figures["crashed"] == []
    assert figures["misses"] == {"first": ["a"], "second": ["b", "c"]}


def test_case_figures_are_passed_on(tmp_path):
    lines = [record("first", 1), json.dumps({"case": "second", "checks": 2, "misses": [], "reset_unknown": 0,
                                             "figures": {"lock_us_tt": 17.9}})]
    assert logic.summarise(*records(tmp_path, lines))["figures"] == {"lock_us_tt": 17.9}


def test_case_without_record_crashed(tmp_path):
    figures = logic.summarise(*records(tmp_path, [record("first", 7)]))
    assert figures["crashed"] == ["second"]


def test_case_with_failure_crashed(tmp_path):
    figures = logic.summarise(*records(tmp_path, [record("first", 1), record("second", 1)],
                                       second='<failure message="boom"/>'))
    assert figures["crashed"] == ["second"]


@pytest.mark.parametrize("line", ["{not json", json.dumps({"case": "first", "checks": 3}), "[1, 2]"])
def test_garbled_record_fails(tmp_path, line):
    with pytest.raises(logic.BenchError):
        logic.summarise(*records(tmp_path, [line]))


def test_garbled_results_fail(tmp_path):
    results, xml = records(tmp_path, [record("first", 1)])
    xml.write_text("<testsuites><testcase")
    with pytest.raises(logic.BenchError):
        logic.summarise(results, xml)


def test_no_case_fails(tmp_path):
    results, xml = records(tmp_path, [record("first", 1)])
    xml.write_text("<testsuites/>")
    with pytest.raises(logic.BenchError):
        logic.summarise(results, xml)


# the plant's pump, filter and monitor


def load_plant():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import plant
    return plant


def outputs(**values):
    base = {"bias_en": 1, "start": 0, "hold": 0, "sel_lo": 0, "sel_hi": 0, "mon_en": 1, "mon_clk": 0,
            "trim": 1, "band": 0, "ratio": 3, "mon_sel": 0, "mon_code": 0}
    base.update(values)
    return base


def test_pump_charge_lands_on_both_capacitors():
    plant = load_plant()
    model = plant.Plant(None, None)
    model.outputs = outputs(trim=3)
    model.v1 = model.v2 = 0.9
    model.up = 1
    # 1 ns of 60 uA (trim 1.5): 60 fC, then 1 us idle to share it
    model.advance_filter(1e-9)
    assert model.v2 > model.v1
    model.up = 0
    model.advance_filter(1e-6)
    assert model.v2 == pytest.approx(0.9 + 60e-15 / (plant.C1 + plant.C2), rel=1e-6)
    assert model.v1 == pytest.approx(model.v2, abs=1e-9)


def test_pump_down_lowers_vctrl():
    plant = load_plant()
    model = plant.Plant(None, None)
    model.outputs = outputs(trim=1)
    model.v1 = model.v2 = 0.9
    model.down = 1
    model.advance_filter(2e-9)
    model.down = 0
    model.advance_filter(1e-6)
    assert model.v2 == pytest.approx(0.9 - 80e-15 / (plant.C1 + plant.C2), rel=1e-6)


def test_hold_pulls_to_the_selected_tap():
    plant = load_plant()
    model = plant.Plant(None, None, vdd=1.71)
    model.outputs = outputs(hold=1, sel_hi=1)
    model.v1 = model.v2 = 0.2
    model.advance_filter(1e-6)
    assert model.v2 == pytest.approx(1.3, abs=1e-6)


def test_monitor_reads_the_mean_of_rising_and_falling_spacing():
    plant = load_plant()
    model = plant.Plant(None, None)
    model.duty[1] = 0.5 - 5 / 360
    model.spacing[0] = 50.0
    model.outputs = outputs(mon_sel=8)
    # rising 50 degrees, falling 45: the XOR is high for 95 of 360
    assert model.monitor_target() == pytest.approx(95 / 360)
    model.outputs = outputs(mon_sel=1)
    assert model.monitor_target() == pytest.approx(0.5 - 5 / 360)
    model.outputs = outputs(mon_sel=16)
    assert model.monitor_target() == 0.0
    model.outputs = outputs(mon_sel=17)
    assert model.monitor_target() == 1.0


def test_filter_shares_follow_the_divide_and_the_pedestal():
    plant = load_plant()
    # 16 units from the XOR driver, 8 to ground and 140 from the pedestal, against a ladder of 0.4 vdd
    total = 1 / 16 + 1 / 8 + 1 / 140
    assert plant.MONITOR_ZERO == pytest.approx((1 / 140) / total / 0.4)
    assert plant.MONITOR_FULL == pytest.approx((1 / 16 + 1 / 140) / total / 0.4)
    assert 23 < 256 * plant.MONITOR_ZERO < 24
    assert 228 < 256 * plant.MONITOR_FULL < 229


def test_comparator_against_the_ladder():
    plant = load_plant()
    model = plant.Plant(None, None)
    # a quarter of the XOR's swing sits a quarter of the way from the pedestal to full scale, near code 74.9
    model.average = 0.25
    model.outputs = outputs(mon_code=74)
    assert model.compare() == 1
    model.outputs = outputs(mon_code=75)
    assert model.compare() == 0
    assert model.code(0.25) == 74
    assert (model.code(0.0), model.code(1.0)) == (23, 228)
    model.monitor_offset = 3 / 256
    assert (model.code(0.0), model.code(1.0)) == (26, 231)
    model.outputs = outputs(mon_code=0, mon_en=0)
    assert model.compare() == 0
    assert math.isclose(model.average, 0.25)


def test_spacing_error_moves_only_spacing_readings():
    plant = load_plant()
    model = plant.Plant(None, None)
    model.spacing_error_deg = 40.94 - 45.0
    model.outputs = outputs(mon_sel=10)
    # 40.94 degrees read for a true 45: the XOR high for 81.88 of 360
    assert model.monitor_target() == pytest.approx(81.88 / 360)
    model.outputs = outputs(mon_sel=2)
    assert model.monitor_target() == pytest.approx(0.5)
    model.outputs = outputs(mon_sel=16)
    assert model.monitor_target() == 0.0


def test_unknown_output_after_the_first_cycles_fails_the_case(tmp_path):
    # A copy of the RTL whose band output goes unknown once the ring is enabled, 65 cycles after reset.
    rtl = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", rtl / "rtl")
    ctrl = rtl / "rtl" / "asaro_ctrl.sv"
    text = ctrl.read_text()
    assert text.count(" band <= band_q;") == 1
    ctrl.write_text(text.replace(" band <= band_q;", " band <= ring_en ? 3'bxxx : band_q;"))
    build = tmp_path / "build"
    build.mkdir()
    figures = logic.run(build, ["registers"], rtl=rtl)
    assert figures["crashed"] == []
    assert figures["failures"] >= 1 and figures["reset_unknown"] >= 1
    assert any("every output known" in miss for miss in figures["misses"]["registers"])


def test_trim_at_a_boundary_admits_either_neighbour():
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import test_ctrl
    from model.tuning import TuningCurve
    # 300 MHz/V sets trim 1; 266.7 MHz/V lies midway between trims 1 and 1.25
    assert test_ctrl.expected_trims(TuningCurve([(0, 0.5, 400e6), (0, 1.3, 640e6)]), 0, 1.8, 12) == [1]
    assert test_ctrl.expected_trims(TuningCurve([(0, 0.5, 400e6), (0, 1.3, 400e6 + 0.8 * 266.67e6)]), 0, 1.8, 12) == [1, 2]
    # one count of the 128-cycle difference at N = 12 is 5.86 MHz/V, so 20 MHz/V from the boundary is one trim
    assert test_ctrl.expected_trims(TuningCurve([(0, 0.5, 400e6), (0, 1.3, 400e6 + 0.8 * 246.67e6)]), 0, 1.8, 12) == [2]
    # the slow-down scales the gain: 300 MHz/V at 0.75 is 225 MHz/V, trim 1.25 (1.5 below 218.2)
    assert test_ctrl.expected_trims(TuningCurve([(0, 0.5, 400e6), (0, 1.3, 640e6)]), 0, 1.8, 12, scale=0.75) == [2]
