import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import power  # noqa: E402
from asaro import measure  # noqa: E402

PERIOD = 20e-9

TOP = """* small top
.subckt asaro_clock vdd vss ref fb
xbias vdd vss i bias
xcp vdd vss ref fb vctrl cp
xlpf vctrl vss lpf
xbuf0 vdd vss ph0 ph4
+ clk_ph0 phase_buffer
xdiv vdd vss clk_ph0 fb divider
.ends
.subckt clock_dummy vdd vss clk
xn out clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
.subckt asaro_phase vdd vss ref fb mon
xclock vdd vss ref fb asaro_clock
xmon vdd vss fb mon monitor_det
.ends
"""


# mean current over whole cycles

def pulses(high, low, duty, cycles=10, step=0.01e-9):
    t = np.arange(0, cycles * PERIOD + step / 2, step)
    return t, np.where((t % PERIOD) < duty * PERIOD, high, low)


def test_mean_of_a_pulse_train_over_whole_cycles():
    t, current = pulses(3e-3, 1e-3, 0.25)
    assert power.mean_current(t, current, 2 * PERIOD, 8 * PERIOD) == pytest.approx(1.5e-3, rel=2e-3)


def test_mean_with_window_ends_between_samples():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    current = np.array([0.0, 2.0, 2.0, 0.0])
    # 0.5 to 3.5: a ramp from 1 to 2, flat at 2, a ramp from 2 to 1
    assert power.mean_current(t, current, 0.5, 3.5) == pytest.approx((0.75 + 4.0 + 0.75) / 3.0)


def test_mean_sign_is_kept():
    t, current = pulses(-3e-3, -1e-3, 0.5)
    assert power.mean_current(t, current, 0, 4 * PERIOD) == pytest.approx(-2e-3, rel=2e-3)


def test_mean_outside_the_data_fails():
    t, current = pulses(1e-3, 0, 0.5, cycles=4)
    with pytest.raises(measure.MeasureError):
        power.mean_current(t, current, 2 * PERIOD, 6 * PERIOD)


def test_mean_of_garbled_current_fails():
    t, current = pulses(1e-3, 0, 0.5, cycles=4)
    current[5] = np.nan
    with pytest.raises(measure.MeasureError):
        power.mean_current(t, current, 0, 2 * PERIOD)
    with pytest.raises(measure.MeasureError):
        power.mean_current(t, current[:-1], 0, 2 * PERIOD)


def test_whole_cycles_from_the_first_edge_after():
    edges = 5e-9 + PERIOD * np.arange(12)
    assert power.whole_cycles(edges, 40e-9, 6) == (pytest.approx(45e-9), pytest.approx(165e-9))


def test_too_few_cycles_fail():
    edges = 5e-9 + PERIOD * np.arange(8)
    with pytest.raises(measure.MeasureError):
        power.whole_cycles(edges, 40e-9, 6)
    with pytest.raises(measure.MeasureError):
        power.whole_cycles(edges[::-1], 0, 2)


# lock over the measured cycles

def test_phase_error_is_positive_when_feedback_lags():
    ref = PERIOD * np.arange(1, 8)
    errors = power.phase_errors(ref, ref + 30e-12, 2 * PERIOD, 6 * PERIOD)
    assert errors == pytest.approx(np.full(5, 30e-12))
    assert power.phase_errors(ref, ref - 30e-12, 2 * PERIOD, 6 * PERIOD) == pytest.approx(np.full(5, -30e-12))


def test_feedback_off_by_more_than_half_a_period_fails():
    ref = PERIOD * np.arange(1, 8)
    with pytest.raises(measure.MeasureError):
        power.phase_errors(ref, ref[:3], 2 * PERIOD, 6 * PERIOD)


# supply pins of the top

def test_every_block_gets_its_part_supply():
    text = power.probed_top(TOP)
    assert ".subckt asaro_clock_probed vdd_ring vdd_pump vdd_buffers vdd_divider vss ref fb" in text
    assert "xbias vdd_ring vss i bias" in text
    assert "xbuf0 vdd_buffers vss ph0 ph4 clk_ph0 phase_buffer" in text
    assert "xdiv vdd_divider vss clk_ph0 fb divider" in text
    assert ".subckt asaro_phase_probed vdd_ring vdd_pump vdd_buffers vdd_divider vdd_monitor vss ref fb mon" in text
    assert "xclock vdd_ring vdd_pump vdd_buffers vdd_divider vss ref fb asaro_clock_probed" in text
    assert "xmon vdd_monitor vss fb mon monitor_det" in text
    # the leaf below the top keeps its own pin
    assert "xn out clk vss vss sky130_fd_pr__nfet_01v8" in text


def test_the_project_top_splits():
    text = power.probed_top((ROOT / power.TOP).read_text())
    body = text[text.index(".subckt asaro_clock_probed"):]
    lines = [line for line in body.splitlines() if line.startswith("x") and " vdd " in f" {line} "]
    assert lines == [line for line in lines if line.startswith(("xn1 ", "xp1 ", "xn2 ", "xp2 "))]


def test_block_without_a_part_fails():
    with pytest.raises(power.PowerError):
        power.probed_top(TOP.replace("xdiv vdd", "xprescaler vdd"))


def test_device_outside_every_part_fails():
    with pytest.raises(power.PowerError):
        power.probed_top(TOP.replace("xlpf vctrl vss lpf", "xlpf vctrl vss lpf\ncdecouple vdd vss 1p"))


def test_part_left_without_supply_fails():
    with pytest.raises(power.PowerError):
        power.probed_top(TOP.replace("xdiv vdd vss", "xdiv vss vss"))


def test_missing_level_fails():
    with pytest.raises(power.PowerError):
        power.probed_top(TOP.replace("asaro_phase", "asaro_top"))


# monitor controls

def test_search_codes_toward_a_target():
    assert power.search_codes(64) == [128, 64, 96, 80, 72, 68, 66, 65]
    assert power.search_codes(200) == [128, 192, 224, 208, 200, 204, 202, 201]
    with pytest.raises(power.PowerError):
        power.search_codes(256)


def test_pwl_steps_after_each_time():
    assert power.pwl([0, 1, 1, 0], [0, 10e-9, 20e-9, 30e-9], 1.8) == "0 0 1e-08 0 1.01e-08 1.8 3e-08 1.8 3.01e-08 0"
    with pytest.raises(power.PowerError):
        power.pwl([0, 2], [0, 10e-9], 1.8)


def test_monitor_clock_high_one_cycle_in_three_after_the_code():
    lines = power.monitor_sources(1.8, 200e-9).splitlines()
    clock = next(line for line in lines if line.startswith("vmon_clk")).split("(")[1].rstrip(")").split()
    delay, width, period = (float(clock[index]) for index in (2, 5, 6))
    assert period == pytest.approx(3 * PERIOD) and width == pytest.approx(PERIOD, rel=0.01)
    assert delay == pytest.approx(PERIOD + power.LOGIC_DELAY)
    selects = [line.split()[-1] for line in lines if line.startswith("vsel")]
    assert selects == ["0", "0", "0", "1.8", "0"]
    top = next(line for line in lines if line.startswith("vcode7"))
    assert "pwl(0 1.8 6.1e-08 1.8 6.11e-08 0" in top


# the logic's figure

def test_logic_figure_is_read():
    assert power.logic_power("logic_ma = 0.2\nlogic_mw = 0.36\nmon_clk_checks = 4\n", 0) == pytest.approx(0.36)


@pytest.mark.parametrize("text, code", [
    ("logic_ma = 0.2\n", 0),
    ("logic_mw = 0.36\n", 1),
    ("logic_mw = n/a\n", 0),
    ("logic_mw = 0\n", 0),
    ("logic_mw = 0.36\nlogic_mw = 0.40\n", 0),
    ("", 0),
    ("logic_power bench: no 6_final.v: run the flow first (make flow)\n", 1),
])
def test_missing_or_garbled_logic_figure_fails(text, code):
    with pytest.raises(power.PowerError):
        power.logic_power(text, code)
