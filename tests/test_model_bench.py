import importlib.util
from pathlib import Path

import numpy as np
import pytest

from asaro.measure import MeasureError

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parents[1] / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_mirror_pole_of_a_single_pole():
    f = np.geomspace(1e4, 1e9, 200)
    response = 2.8e-3 / (1 + 1j * f / 70e6)
    # the phase at 10 kHz is taken as zero, which reads the pole 0.2% high
    assert bench.mirror_pole(f, response) == pytest.approx(70e6, rel=3e-3)


def test_mirror_pole_against_the_low_frequency_phase():
    # an inverting V-to-I reads the same pole
    f = np.geomspace(1e4, 1e9, 200)
    assert bench.mirror_pole(f, -2.8e-3 / (1 + 1j * f / 40e6)) == pytest.approx(40e6, rel=3e-3)


def test_mirror_pole_refuses_a_lead():
    f = np.geomspace(1e4, 1e9, 200)
    with pytest.raises(MeasureError):
        bench.mirror_pole(f, 2.8e-3 * (1 + 1j * f / 70e6))


def test_kicks_step_through_the_cycle(tmp_path):
    period = 1 / 600e6
    centres, signs = bench.kick_source(period, tmp_path / "kicks.sp")
    assert centres.size == bench.KICKS
    phases = ((centres - centres[0]) / period) % 1
    assert np.sort(phases) == pytest.approx(np.arange(bench.KICKS) / bench.KICKS, abs=1e-9)
    assert set(signs[::2]) == {1.0} and set(signs[1::2]) == {-1.0}
    text = (tmp_path / "kicks.sp").read_text()
    assert text.splitlines()[1].startswith("ikick vss ph0 pwl(")


def test_spectrum_reads_and_squares(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1.0e3 2.0e-12\n 1.0e4 1.0e-12\n")
    f, level = bench.spectrum(path)
    assert f == pytest.approx([1e3, 1e4])
    assert level == pytest.approx([4e-24, 1e-24])
    path.write_text(" frequency inoise_spectrum\n 1.0e3 2.0e-12\n 1.0e4 1.0e-12\n")
    with pytest.raises(Exception):
        bench.spectrum(path)
