import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location("check_netlists", Path(__file__).resolve().parents[1] / "tools" / "check_netlists.py")
check_netlists = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_netlists)

GOOD = """* lpf
.subckt lpf vctrl vss
xr vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=37.9
xc zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xm zero vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""


def problems(tmp_path, text, name="lpf"):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return check_netlists.check(path)


def test_good_block(tmp_path):
    assert problems(tmp_path, GOOD) == []


def test_plain_resistor_in_a_block(tmp_path):
    assert any("plain R" in line for line in problems(tmp_path, GOOD.replace(".ends", "r1 vctrl vss 1k\n.ends")))


def test_missing_junction_areas(tmp_path):
    assert any("junction" in line for line in problems(tmp_path, GOOD.replace("+ ad=0.29 as=0.29 pd=2.58 ps=2.58\n", "")))


def test_multiplier_on_own_subcircuit(tmp_path):
    text = GOOD.replace(".ends", "xhalf vctrl vss lpf_half m=2\n.ends\n.subckt lpf_half a b\n.ends")
    assert any("m=" in line for line in problems(tmp_path, text))


def test_wrong_ports(tmp_path):
    assert any("ports" in line for line in problems(tmp_path, GOOD.replace(".subckt lpf vctrl vss", ".subckt lpf vss vctrl")))


def test_missing_file_fails(tmp_path):
    assert check_netlists.main([str(tmp_path / "nothing.spice")]) == 1


def test_no_files_fails():
    assert check_netlists.main([]) == 2
