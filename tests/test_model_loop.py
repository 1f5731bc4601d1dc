import numpy as np
import pytest
from scipy import signal

from model.loop import Loop

# A loop worked by hand. With C1/C2 = 15 the filter's pole sits 16 times above its zero, so the
# phase peaks at the geometric mean, 4 times the zero: 250 kHz and 4 MHz put it at 1 MHz. There
# |1 + jf/fz| / |1 + jf/fp| = sqrt(17) / sqrt(17/16) = 4, so |G| = 4 Icp Kvco / (N (2 pi f)^2 (C1 + C2)),
# which is one at 1 MHz for the gain below, and the margin is atan(4) - atan(1/4) = 61.93 degrees.
ICP, N, C1, C2 = 100e-6, 10, 150e-12, 10e-12
R = 1 / (2 * np.pi * 250e3 * C1)
KVCO = N * (2 * np.pi * 1e6) ** 2 * (C1 + C2) / (4 * ICP)
MARGIN = np.degrees(np.arctan(4) - np.arctan(0.25))


def hand_loop(**extra):
    return Loop(ICP, R, C1, C2, N, KVCO, **extra)


def test_zero_and_pole():
    loop = hand_loop()
    assert loop.zero == pytest.approx(250e3)
    assert loop.pole == pytest.approx(4e6)


def test_crossover_and_margin_by_hand():
    loop = hand_loop()
    assert loop.crossover() == pytest.approx(1e6, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(MARGIN, abs=1e-4)
    assert MARGIN == pytest.approx(61.93, abs=0.01)


def test_gain_scales_the_crossover_not_the_margin_at_peak():
    # twice the pump current moves the crossover up, off the phase peak, so the margin falls
    loop = Loop(2 * ICP, R, C1, C2, N, KVCO)
    assert loop.crossover() > 1.5e6
    assert loop.phase_margin() < MARGIN


def test_delay_costs_phase_at_the_crossover():
    # 10 ns at 1 MHz is 3.6 degrees, and a delay leaves the magnitude alone
    loop = hand_loop(delay=10e-9)
    assert loop.crossover() == pytest.approx(1e6, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(MARGIN - 3.6, abs=1e-4)


def test_poles_cost_phase_and_gain():
    loop = hand_loop(mirror_pole=20e6)
    # a pole 20 times above the crossover takes about atan(1/20) = 2.86 degrees there
    assert loop.phase_margin() == pytest.approx(MARGIN - 2.86, abs=0.1)
    assert loop.crossover() < 1e6
    assert hand_loop(ring_pole=20e6).phase_margin() == pytest.approx(loop.phase_margin())


def test_open_loop_phase_matches_its_complex_value():
    loop = hand_loop(delay=3e-9, mirror_pole=40e6, ring_pole=100e6)
    f = np.geomspace(1e4, 20e6, 50)
    wrapped = np.angle(loop.open_loop(f), deg=True)
    assert np.allclose((loop.phase(f) - wrapped + 180) % 360 - 180, 0, atol=1e-6)


def test_closed_loop_corner_is_above_the_crossover():
    loop = hand_loop()
    corner = loop.closed_loop_3db()
    assert abs(loop.closed(corner)) == pytest.approx(1 / np.sqrt(2), rel=1e-4)
    assert 1.2e6 < corner < 3e6


def test_step_response_agrees_with_the_continuous_loop():
    # The sampled model against the Laplace error transfer 1 / (1 + G) of the same loop without
    # delay: the crossover is a thirtieth of the reference, so after the first few cycles they agree
    loop = Loop(39.6e-6, 9e3, 59.4e-12, 1.48e-12, 12, 300e6)
    wp = 2 * np.pi * loop.pole
    gain_num = [loop.icp * loop.kvco * loop.r * loop.c1, loop.icp * loop.kvco]
    gain_den = np.polymul([loop.n * (loop.c1 + loop.c2) / wp, loop.n * (loop.c1 + loop.c2)], [1, 0, 0])
    t = np.arange(0, 3e-6, 20e-9)
    _, expected = signal.step((gain_den, np.polyadd(gain_den, gain_num)), T=t)
    error = loop.phase_step(t, 1e-9)
    assert error[0] == pytest.approx(1e-9)
    late = t > 0.2e-6
    assert np.max(np.abs(error[late] - 1e-9 * expected[late])) < 0.03e-9
    assert np.min(error) == pytest.approx(1e-9 * np.min(expected), rel=0.1)


def test_step_sign_and_symmetry():
    loop = Loop(39.6e-6, 9e3, 59.4e-12, 1.48e-12, 12, 300e6, delay=10e-9, mirror_pole=74e6)
    t = np.linspace(0, 4e-6, 201)
    late = loop.phase_step(t, 1e-9)
    early = loop.phase_step(t, -1e-9)
    # feedback late by 1 ns pulls in, overshoots below zero, and settles
    assert late[0] == pytest.approx(1e-9)
    assert np.min(late) < 0
    assert abs(late[-1]) < 5e-12
    assert np.allclose(early, -late, atol=0.02e-9)


def test_bad_values_fail():
    with pytest.raises(ValueError):
        Loop(-1e-6, R, C1, C2, N, KVCO)
    with pytest.raises(ValueError):
        Loop(ICP, R, C1, float("nan"), N, KVCO)
    with pytest.raises(ValueError):
        hand_loop().phase_step([0, 1e-6], 15e-9)
    with pytest.raises(ValueError):
        hand_loop().phase_step([-1e-9], 1e-9)
