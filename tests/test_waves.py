import numpy as np
import pytest

from asaro.waves import WaveError, read, window

# Layout as ngspice 'wrdata' writes it under wr_singlescale and wr_vecnames
TRANSIENT = """\
 time            V(ph0)          v(ph4)          i(vdd)          
 0.00000000e+00  0.00000000e+00  1.80000000e+00 -1.25000000e-04 
 1.00000000e-10  9.00000000e-01  9.00000000e-01 -2.50000000e-03 
 2.00000000e-10  1.80000000e+00  0.00000000e+00 -1.75000000e-03 
 3.00000000e-10  1.80000000e+00  0.00000000e+00 -1.25000000e-04 
"""

SWEEP = """\
 v-sweep         i(vd)          
 0.00000000e+00 -1.00000000e-12 
 1.00000000e-01 -3.00000000e-09 
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_transient(tmp_path):
    waves = read(write(tmp_path, TRANSIENT))
    assert list(waves) == ["time", "v(ph0)", "v(ph4)", "i(vdd)"]
    assert waves["time"] == pytest.approx([0, 1e-10, 2e-10, 3e-10], abs=0)
    assert waves["v(ph0)"] == pytest.approx([0, 0.9, 1.8, 1.8])
    assert waves["v(ph4)"] == pytest.approx([1.8, 0.9, 0, 0])
    assert waves["i(vdd)"][2] == pytest.approx(-1.75e-3)


def test_read_sweep_with_its_own_scale(tmp_path):
    path = write(tmp_path, SWEEP)
    waves = read(path, scale="v-sweep")
    assert waves["i(vd)"] == pytest.approx([-1e-12, -3e-9])
    with pytest.raises(WaveError, match="not 'time'"):
        read(path)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n\n", "empty file"),
        (" v(ph0) time\n 0 0\n 1 1\n", "not 'time'"),
        (" time v(ph0)\n", "no rows"),
        (" time v(ph0) v(ph0)\n 0 0 0\n", "repeated"),
        (" time v(ph0)\n 0 0\n 1e-10 0.9 0.2\n", "columns"),
        (" time v(ph0) v(ph4)\n 0 0\n 1e-10 0.9\n", "3 names"),
        (" time v(ph0)\n 0 0\n 1e-10 0.9x\n", "could not convert"),
        (" time v(ph0)\n 0 0\n # 1e-10\n", "could not convert"),
        (" time v(ph0)\n 0 0\n 1e-10 nan\n", "data row 2"),
        (" time v(ph0)\n 0 0\n 1e-10 inf\n", "data row 2"),
        (" time v(ph0)\n 0 0\n 2e-10 1\n 1e-10 1\n", "backwards"),
    ],
)
def test_garbled_file_raises(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        read(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read(tmp_path / "absent.txt")
    assert issubclass(WaveError, ValueError)


def test_window_keeps_samples_inside():
    time = np.arange(11) * 1e-9
    waves = {"time": time, "v(out)": time * 2}
    part = window(waves, 2e-9, 5e-9)
    assert part["time"] == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9])
    assert part["v(out)"] == pytest.approx([4e-9, 6e-9, 8e-9, 10e-9])
    assert window(waves, 8e-9)["time"][0] == pytest.approx(8e-9)


def test_window_allows_print_rounding_at_the_end():
    # wrdata writes tstop = 10 ns to nine digits
    time = np.array([0, 5e-9, 9.99999999e-9])
    assert window({"time": time}, 1e-9, 10e-9)["time"][-1] == pytest.approx(10e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 4e-9), (2.2e-9, 2.8e-9)])
def test_window_outside_data_raises(start, stop):
    time = np.arange(11) * 1e-9
    with pytest.raises(WaveError):
        window({"time": time, "v(out)": time}, start, stop)


def test_window_without_time_raises():
    with pytest.raises(WaveError, match="no 'time'"):
        window({"v(out)": np.zeros(4)}, 0, 1)
