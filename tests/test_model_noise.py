import numpy as np
import pytest

from model import noise
from model.loop import Loop
from model.noise import NoiseError

F = np.geomspace(1e3, 1e9, 61)


def test_flat_spectrum_jitter():
    # -120 dBc/Hz from 10 kHz to 25 MHz: sqrt(2 * 1e-12 * (25e6 - 1e4)) rad over 2 pi 600 MHz = 1.8751 ps
    level = np.full(F.size, 1e-12)
    expected = np.sqrt(2 * 1e-12 * (25e6 - 1e4)) / (2 * np.pi * 600e6)
    assert noise.jitter(F, level) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.8751e-12, rel=1e-4)


def test_twenty_db_per_decade_jitter():
    # L = a / f^2 integrates to a (1/f1 - 1/f2)
    a = 1e-2
    expected = np.sqrt(2 * a * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * 600e6)
    assert noise.jitter(F, a / F ** 2) == pytest.approx(expected, rel=1e-9)


def test_jitter_scales_with_the_carrier():
    level = np.full(F.size, 1e-12)
    assert noise.jitter(F, level, carrier=300e6) == pytest.approx(2 * noise.jitter(F, level))


def test_jitter_needs_the_whole_band():
    with pytest.raises(NoiseError):
        noise.jitter(np.geomspace(1e5, 1e9, 20), np.ones(20) * 1e-12)


@pytest.mark.parametrize("bad", [np.nan, -1e-12])
def test_jitter_refuses_garbled_spectra(bad):
    level = np.full(F.size, 1e-12)
    level[10] = bad
    with pytest.raises(NoiseError):
        noise.jitter(F, level)


def test_isf_moments_of_a_sine():
    phases = np.arange(32) / 32
    h = 1 + 2 * np.sin(2 * np.pi * phases)
    mean, square = noise.isf_moments(phases[::-1], h[::-1])
    assert mean == pytest.approx(1, abs=1e-12)
    assert square == pytest.approx(1 + 2, rel=1e-2)


def test_isf_moments_need_the_whole_cycle():
    with pytest.raises(NoiseError):
        noise.isf_moments([0, 0.1, 0.2, 0.3], [1, 1, 1, 1])


def test_ring_white_noise_by_hand():
    # h = 1 ps/fC everywhere and a white 1e-24 A^2/Hz on each of 8 nodes: S_phi = 8 w0^2 h^2 S / w^2
    phases = np.arange(16) / 16
    h = np.full(16, 1e-12 / 1e-15)
    spectra = np.full((16, F.size), 1e-24)
    w0 = 2 * np.pi * 600e6
    offsets = np.array([1e5, 1e6])
    ssb = noise.ring_phase_noise(offsets, 600e6, phases, h, phases, F, spectra)
    expected = 8 * w0 ** 2 * 1e3 ** 2 * 1e-24 / (2 * np.pi * offsets) ** 2 / 2
    assert ssb == pytest.approx(expected, rel=1e-9)


def test_ring_flicker_follows_the_mean_sensitivity():
    # flicker on a sensitivity with zero mean is not up-converted; with a mean it is
    phases = np.arange(16) / 16
    flicker = np.tile(1e-20 * 1e3 / F + 1e-26, (16, 1))
    odd = noise.ring_phase_noise([1e4], 600e6, phases, 1e3 * np.sin(2 * np.pi * phases), phases, F, flicker)
    biased = noise.ring_phase_noise([1e4], 600e6, phases, 1e3 * (0.5 + np.sin(2 * np.pi * phases)), phases, F, flicker)
    assert biased[0] > 1e3 * odd[0]


def test_current_fm_noise_by_hand():
    # 1 nA/sqrt(Hz) at 1e11 Hz/A is 100 Hz/sqrt(Hz), so L(1 MHz) = 100^2 / 1e12 / 2
    ssb = noise.current_fm_noise([1e6], F, np.full(F.size, 1e-18), 1e11)
    assert ssb[0] == pytest.approx(5e-9)


def test_pump_noise_is_low_passed():
    loop = Loop(40e-6, 9e3, 60e-12, 1.5e-12, 12, 300e6)
    level = np.full(F.size, 1e-24)
    ssb = noise.pump_noise(np.array([1e3, 100e6]), F, level, loop)
    # in band the output sees the current as if it were the reference's: (2 pi N / Icp)^2 S / 2
    assert ssb[0] == pytest.approx((2 * np.pi * 12 / 40e-6) ** 2 * 1e-24 / 2, rel=1e-3)
    assert ssb[1] < 1e-4 * ssb[0]


def test_figure_of_merit():
    # -97 dBc/Hz at 1 MHz from 600 MHz on 3.6 mW: -97 - 55.56 + 5.56
    assert noise.figure_of_merit(10 ** -9.7, 1e6, 600e6, 3.6e-3) == pytest.approx(-97 - 20 * np.log10(600) + 10 * np.log10(3.6))
    with pytest.raises(NoiseError):
        noise.figure_of_merit(0, 1e6, 600e6, 1e-3)
