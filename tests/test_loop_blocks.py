import numpy as np
import pytest

from asaro import loop_blocks
from asaro.measure import MeasureError
from model.loop import Loop, build, nearest_limit

VOLTS = [0.5, 0.9, 1.3]


def test_ring_pole_known_answer():
    # the ring's node rises 0.1 V a mA, 100 Ohm, against 1.5 nF: 1.061 MHz
    currents = [2e-3, 3e-3, 4e-3]
    rings = [1.0 + 100 * current for current in currents]
    assert loop_blocks.ring_pole(VOLTS, currents, rings, 0.9, 1.5e-9) == pytest.approx(1 / (2 * np.pi * 100 * 1.5e-9))


def test_ring_pole_takes_the_slope_at_lock():
    # vring = 1 + 50 I + 2e4 I^2, so dV/dI is 50 + 4e4 I: 130 Ohm at 2 mA, 170 Ohm at 3 mA
    currents = [1e-3, 2e-3, 3e-3]
    rings = [1 + 50 * i + 2e4 * i * i for i in currents]
    assert loop_blocks.ring_pole(VOLTS, currents, rings, 0.9, 1e-9) == pytest.approx(1 / (2 * np.pi * 130e-9), rel=1e-6)
    assert loop_blocks.ring_pole(VOLTS, currents, rings, 1.3, 1e-9) == pytest.approx(1 / (2 * np.pi * 170e-9), rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "short", "falling", "no capacitance"])
def test_ring_pole_fails_on_garbled_input(garble):
    volts, currents, rings, capacitance = list(VOLTS), [2e-3, 3e-3, 4e-3], [1.2, 1.3, 1.4], 1e-12
    if garble == "nan":
        rings[1] = float("nan")
    elif garble == "short":
        currents = currents[:2]
    elif garble == "falling":
        rings = rings[::-1]
    else:
        capacitance = 0.0
    with pytest.raises(MeasureError):
        loop_blocks.ring_pole(volts, currents, rings, 0.9, capacitance)


def test_limits_of_the_specification():
    assert loop_blocks.limits("bandwidth") == (0.8, 2.4)
    assert loop_blocks.limits("phase_margin") == (55, None)


def test_limits_fail_on_a_missing_row_or_file(tmp_path):
    with pytest.raises(MeasureError):
        loop_blocks.limits("no_such_row")
    with pytest.raises(MeasureError):
        loop_blocks.limits("bandwidth", tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(MeasureError):
        loop_blocks.limits("bandwidth", tmp_path / "bad.toml")


def test_build_is_the_loop_the_rows_take():
    loop = build(40e-6, (9e3, 60e-12, 1.5e-12), 300e6, 70e6, 500e6)
    same = Loop(40e-6, 9e3, 60e-12, 1.5e-12, 12, 300e6, 10e-9, 70e6, 500e6, 50e6)
    assert loop.crossover() == pytest.approx(same.crossover(), rel=1e-12)
    assert loop.phase_margin() == pytest.approx(same.phase_margin(), rel=1e-12)
    # each pole costs its own lag at the crossover
    bare = build(40e-6, (9e3, 60e-12, 1.5e-12), 300e6, np.inf, np.inf)
    lag = np.degrees(np.arctan(loop.crossover() / 70e6) + np.arctan(loop.crossover() / 500e6))
    assert bare.phase(loop.crossover()) - loop.phase(loop.crossover()) == pytest.approx(lag, rel=1e-9)


@pytest.mark.parametrize("order", [("lowest", "highest"), ("highest", "lowest")])
def test_nearest_limit_in_both_orders(order):
    # 0.9 MHz is 0.1 above the minimum; 2.2 MHz is 0.2 below the maximum
    figures = dict(zip(order, (0.9, 2.2) if order[0] == "lowest" else (2.2, 0.9)))
    assert nearest_limit(figures, 0.8, 2.4) == "lowest"
    # 1.3 MHz is 0.5 above the minimum, 2.3 MHz 0.1 below the maximum
    figures = dict(zip(order, (1.3, 2.3) if order[0] == "lowest" else (2.3, 1.3)))
    assert nearest_limit(figures, 0.8, 2.4) == "highest"


@pytest.mark.parametrize("order", [("lowest", "highest"), ("highest", "lowest")])
def test_nearest_limit_with_one_limit_takes_the_worst(order):
    margins = dict(zip(order, (58.0, 63.0) if order[0] == "lowest" else (63.0, 58.0)))
    assert nearest_limit(margins, 55, None) == "lowest"
    jitters = dict(zip(order, (9.0, 7.0) if order[0] == "lowest" else (7.0, 9.0)))
    assert nearest_limit(jitters, None, 12) == "lowest"


def test_nearest_limit_takes_a_figure_outside():
    assert nearest_limit({"lowest": 0.7, "highest": 2.39}, 0.8, 2.4) == "lowest"
    assert nearest_limit({"lowest": 1.0, "highest": 2.5}, 0.8, 2.4) == "highest"


def test_nearest_limit_fails_on_garbled_input():
    with pytest.raises(ValueError):
        nearest_limit({"lowest": float("nan"), "highest": 1.0}, 0.8, 2.4)
    with pytest.raises(ValueError):
        nearest_limit({}, 0.8, 2.4)
    with pytest.raises(ValueError):
        nearest_limit({"lowest": 1.0}, None, None)
