import pytest

from model.tuning import TuningCurve, TuningError

HEADER = "band,vctrl_v,f_mhz\n"


def write(tmp_path, text, corner="nokit_corner"):
    (tmp_path / f"tuning_{corner}.csv").write_text(text)
    return corner


def test_straight_line_between_two_points():
    # 400 MHz at 0.5 V rising 300 MHz/V
    curve = TuningCurve([(0, 0.5, 400e6), (0, 1.3, 640e6)])
    assert curve.frequency(0, 0.9) == pytest.approx(520e6)
    assert curve.gain(0, 0.9) == pytest.approx(300e6)
    assert curve.frequency(0, 0.3) == pytest.approx(340e6)
    assert curve.frequency(0, 1.5) == pytest.approx(700e6)
    assert curve.frequency(0, -5.0) == 0.0


def test_parabola_through_three_points():
    # f = 400 + 250 x + 100 x^2 MHz with x = v - 0.5, slope 250 + 200 x MHz/V
    shape = lambda v: (400 + 250 * (v - 0.5) + 100 * (v - 0.5) ** 2) * 1e6
    curve = TuningCurve([(3, v, shape(v)) for v in (1.3, 0.5, 0.9)])
    assert curve.frequency(3, 0.7) == pytest.approx(shape(0.7))
    assert curve.frequency(3, 1.1) == pytest.approx(shape(1.1))
    assert curve.gain(3, 1.1) == pytest.approx((250 + 200 * 0.6) * 1e6)
    # past the high end the curve goes on along its end slope, 410 MHz/V
    assert curve.frequency(3, 1.4) == pytest.approx(shape(1.3) + 0.1 * 410e6)


def test_bands_are_kept_apart():
    curve = TuningCurve([(0, 0.5, 400e6), (0, 1.3, 600e6), (1, 0.5, 500e6), (1, 1.3, 700e6)])
    assert curve.frequency(1, 0.5) - curve.frequency(0, 0.5) == pytest.approx(100e6)
    with pytest.raises(TuningError):
        curve.frequency(2, 0.9)


def test_load_reads_mhz(tmp_path):
    corner = write(tmp_path, "# comment\n" + HEADER + "0,0.5,400\n0,1.3,640\n")
    curve = TuningCurve.load(corner, tmp_path)
    assert curve.frequency(0, 0.9) == pytest.approx(520e6)


@pytest.mark.parametrize("text", [
    "band,volts,f\n0,0.5,400\n0,1.3,640\n",
    HEADER + "0,0.5,400\n0,1.3,six hundred\n",
    HEADER + "0,0.5,400\n0,1.3\n",
    HEADER + "0,0.5,400\n",
    HEADER + "0,0.5,400\n0,0.5,640\n",
    HEADER + "0,0.5,400\n0,1.3,-640\n",
    HEADER,
    "",
])
def test_garbled_files_fail(tmp_path, text):
    corner = write(tmp_path, text)
    with pytest.raises(TuningError):
        TuningCurve.load(corner, tmp_path)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(TuningError):
        TuningCurve.load("nokit", tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_curves_rise_with_band_and_vctrl(corner):
    curve = TuningCurve.load(corner)
    assert curve.bands == list(range(8))
    middle = [curve.frequency(band, 0.9) for band in curve.bands]
    assert middle == sorted(middle)
    assert all(curve.gain(band, 0.9) > 0 for band in curve.bands)
