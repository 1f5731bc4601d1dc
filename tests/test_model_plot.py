import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("phase_noise_plot", Path(__file__).resolve().parents[1] / "doc" / "plots" / "phase_noise.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def model_run(root, corner, jitter):
    folder = root / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"band = 4\njitter_ps = {jitter}\n")
    np.savez(folder / "model_phase_noise.npz", offsets=np.array([1e3, 1e6]))


@pytest.mark.parametrize("jitters, expected", [((8.8, 9.5), "ff"), ((9.5, 8.8), "tt")])
def test_worst_corner_in_either_order(tmp_path, jitters, expected):
    model_run(tmp_path, "tt", jitters[0])
    model_run(tmp_path, "ff", jitters[1])
    jitter, corner, _ = plot.worst([tmp_path])
    assert corner == expected
    assert jitter == max(jitters)


def test_run_without_jitter_fails(tmp_path):
    model_run(tmp_path, "tt", 8.8)
    (tmp_path / "model" / "tt" / "command.log").write_text("band = 4\n")
    with pytest.raises(SystemExit):
        plot.worst([tmp_path])


def test_no_runs_fail(tmp_path):
    with pytest.raises(SystemExit):
        plot.worst([tmp_path])
