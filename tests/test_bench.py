import pytest

from asaro import bench, measure, spice, waves


def failing(error):
    def main():
        raise error
    return main


@pytest.mark.parametrize("error", [spice.SimulationError("ngspice stopped"), measure.MeasureError("no edges"), waves.WaveError("empty file")])
def test_bench_error_prints_one_line_and_exits_1(error, capsys):
    with pytest.raises(SystemExit) as stop:
        bench.run("ring", failing(error))
    assert stop.value.code == 1
    assert capsys.readouterr().err == f"ring bench: {error}\n"


def test_other_errors_keep_their_traceback():
    with pytest.raises(KeyError):
        bench.run("ring", failing(KeyError("v(ph0)")))


def test_extra_errors_are_bench_errors(capsys):
    with pytest.raises(SystemExit) as stop:
        bench.run("drift", failing(ValueError("no slots")), errors=(ValueError,))
    assert stop.value.code == 1
    assert "drift bench: no slots" in capsys.readouterr().err


def test_a_clean_main_returns():
    seen = []
    bench.run("ring", lambda: seen.append(1))
    assert seen == [1]
