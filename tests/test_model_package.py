import pytest

from model import package
from model.package import PackageError

GOOD = """package asaro_pkg;
  // start-up, in ref_clk cycles
  localparam int BIAS_CYCLES = 64;
  localparam int START_CYCLES = 32;  // start high
  localparam int BANDS = 8;
  localparam int SETTLE_CYCLES = 16;
  localparam int TRIAL_CYCLES = 64;
  localparam int WINDOW_CYCLES = 128;
  localparam int LOCK_WINDOW = 16;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOSS_COUNT_OFF = 2;
  localparam int LOSS_PE_EDGES = 4;
  localparam int RELEASE_SETTLE_CYCLES = 4;
  localparam int RELEASE_CYCLES = 16;
  localparam int RELEASE_MIN_EDGES = 2;
  localparam int START_TRIES = 4;
endpackage
"""


def test_parse():
    found = package.parse(GOOD)
    assert found["BIAS_CYCLES"] == 64
    assert found["START_CYCLES"] == 32
    assert found["WINDOW_CYCLES"] == 128
    assert len(found) == 14


def test_the_project_package_reads():
    found = package.read()
    assert set(package.NEEDED) <= set(found)


@pytest.mark.parametrize("line", [
    "  localparam int TRIAL_CYCLES = 6 4;",
    "  localparam int TRIAL_CYCLES = 64",
    "  localparam TRIAL_CYCLES = 64;",
    "  localparam int TRIAL_CYCLES = 'h40;",
    "  localparam int TRIAL_CYCLES = SETTLE_CYCLES * 4;",
])
def test_garbled_line_fails(line):
    text = GOOD.replace("  localparam int TRIAL_CYCLES = 64;", line)
    with pytest.raises(PackageError):
        package.parse(text)


def test_missing_name_fails():
    with pytest.raises(PackageError, match="LOCK_WINDOWS"):
        package.parse(GOOD.replace("  localparam int LOCK_WINDOWS = 4;\n", ""))


def test_repeated_name_fails():
    with pytest.raises(PackageError):
        package.parse(GOOD.replace("endpackage", "  localparam int BANDS = 4;\nendpackage"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(PackageError):
        package.read(tmp_path / "asaro_pkg.sv")
