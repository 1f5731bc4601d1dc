import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_power_bench", ROOT / "benches" / "logic_power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

NETLIST = r"""module asaro_ctrl (ref_clk, band);
 input ref_clk;
 output [1:0] band;
 wire \band_q[0] ;
 sky130_fd_sc_hd__dfrtp_1 \band_q[0]$_DFF_PN0_  (.D(net1),
    .Q(\band_q[0] ),
    .RESET_B(net2),
    .CLK(ref_clk));
 sky130_fd_sc_hd__inv_1 _12_ (.A(\band_q[0] ),
    .Y(band[1]));
 sky130_fd_sc_hd__conb_1 _13_ (.LO(band[0]));
endmodule
"""

SPEF = r"""*C_UNIT 1 PF
*NAME_MAP
*1 band_q\[0\]
*2 ref_clk
*PORTS
*D_NET *1 0.0025
*CONN
*END
*D_NET *2 0.0100
*END
"""

PINS = {"sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]}


# netlist and wire loads

def test_netlist_ports_and_cells():
    ports, instances = power.read_netlist(NETLIST)
    assert ports == {"ref_clk": "input", "band[0]": "output", "band[1]": "output"}
    assert instances[0] == ("sky130_fd_sc_hd__dfrtp_1", "band_q[0]$_DFF_PN0_",
                            {"D": "net1", "Q": "band_q[0]", "RESET_B": "net2", "CLK": "ref_clk"})
    assert power.flop_kind(instances[0][0]) == "dfrtp" and power.flop_kind(instances[1][0]) is None


def test_wire_caps_in_femtofarads():
    assert power.wire_caps(SPEF) == {"band_q[0]": pytest.approx(2.5), "ref_clk": pytest.approx(10.0)}
    assert power.wire_caps(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))["ref_clk"] == pytest.approx(0.01)


def test_wire_caps_without_unit_fail():
    with pytest.raises(power.BenchError):
        power.wire_caps(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_subcircuit_supplies_and_loads():
    ports, instances = power.read_netlist(NETLIST)
    text = power.subcircuit(ports, instances, PINS, power.wire_caps(SPEF))
    assert "xband_q_0___DFF_PN0_ ref_clk net1 net2 vss vss vdd vdd band_q_0_ sky130_fd_sc_hd__dfrtp_1" in text
    assert "cw_ref_clk ref_clk vss 10.0000f" in text
    assert "open_2_HI" in text


def test_wire_load_on_unknown_net_fails():
    ports, instances = power.read_netlist(NETLIST)
    with pytest.raises(power.BenchError):
        power.subcircuit(ports, instances, PINS, {"elsewhere": 1.0})


def test_cell_without_transistors_fails():
    ports, instances = power.read_netlist(NETLIST)
    with pytest.raises(power.BenchError):
        power.subcircuit(ports, instances, {"sky130_fd_sc_hd__inv_1": PINS["sky130_fd_sc_hd__inv_1"]}, {})


# model bins

WRAPPER = [".subckt sky130_fd_pr__nfet_01v8 d g s b mult=1",
           ".param l = 1 w = 1 nf = 1 swx_nrds = {89.1*nf/w+443.5}",
           "Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w} nf = {nf}",
           ".model nshort_model.1 nmos lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 6.5e-07 rsh = {swx_nrds}",
           ".model nshort_model.2 nmos lmin = 1.5e-07 lmax = 1.8e-07 wmin = 6.5e-07 wmax = 1e-06 rsh = {swx_nrds}",
           ".ends"]


@pytest.mark.parametrize("order", [1, -1])
def test_bin_that_covers_the_device(order):
    wrapper = WRAPPER[:3] + WRAPPER[3:5][::order] + WRAPPER[5:]
    lines, call = power.lift_device(wrapper, "lifted3", 0.65, 0.15)
    model = [line for line in lines if line.startswith(".model")]
    assert model == [".model lifted3_nshort_model nmos lmin = 1.5e-07 lmax = 1.8e-07 wmin = 6.5e-07 wmax = 1e-06 "
                     "rsh = {lifted3_swx_nrds}"]
    assert ".param lifted3_swx_nrds = {89.1*lifted3_nf/lifted3_w+443.5}" in lines
    assert ".param lifted3_w = 0.65" in lines
    assert call == "lifted3_nshort_model l={lifted3_l} w={lifted3_w} nf={lifted3_nf}"


def test_no_bin_fails():
    with pytest.raises(power.BenchError):
        power.lift_device(WRAPPER, "lifted0", 2.0, 0.15)


# state dump and figures

STATE = """flop a 1
flop b 0
start 1000
at 1000 mon_cmp 0 mon_clk 1 mon_code 01000000
at 6000 mon_cmp 1 mon_clk 0 mon_code 00100000
"""


def test_state_dump():
    flops, samples = power.parse_state(STATE)
    assert flops == {"a": True, "b": False}
    assert [sample["time_ps"] for sample in samples] == [0, 5000]
    assert samples[1]["mon_cmp"] == "1"


@pytest.mark.parametrize("text", [STATE + "timeout\n", STATE.replace("flop b 0", "flop b z"),
                                  STATE.replace("mon_clk 0", "mon_clk x"), STATE.replace("start 1000\n", ""), ""])
def test_bad_state_dump_fails(text):
    with pytest.raises(power.BenchError):
        power.parse_state(text)


def test_unknown_flop_without_reset_starts_low():
    instances = [("sky130_fd_sc_hd__edfxtp_1", "count", {"Q": "count_q"}),
                 ("sky130_fd_sc_hd__dfrtp_1", "state", {"Q": "state_q"})]
    lines = power.initial_conditions(instances, {"count": None, "state": True}, 1.8)
    assert ".ic v(xlogic.xcount.a_1591_413#)=1.8" in lines
    assert ".ic v(xlogic.xcount.a_791_264#)=0" in lines
    assert ".ic v(xlogic.count_q)=0" in lines
    assert ".ic v(xlogic.xstate.a_1108_47#)=1.8" in lines


def test_unknown_flop_with_reset_fails():
    instances = [("sky130_fd_sc_hd__dfrtp_1", "state", {"Q": "state_q"})]
    with pytest.raises(power.BenchError):
        power.initial_conditions(instances, {"state": None}, 1.8)


CHECKS = [{"time_ps": 40000, "mon_clk": "1"}, {"time_ps": 60000, "mon_clk": "0"}]


def test_power_from_current():
    log = "logic_current = -1.0e-04 from= 2.25e-08 to= 1.025e-07\nmon_clk_0 = 1.79e+00\nmon_clk_1 = 1.0e-03\n"
    result = power.figures(log, CHECKS, 1.8)
    assert result["logic_ma"] == pytest.approx(0.1)
    assert result["logic_mw"] == pytest.approx(0.18)


def test_outputs_off_the_gate_level_run_fail():
    log = "logic_current = -1.0e-04\nmon_clk_0 = 1.0e-03\nmon_clk_1 = 1.0e-03\n"
    with pytest.raises(power.BenchError):
        power.figures(log, CHECKS, 1.8)


@pytest.mark.parametrize("log", ["mon_clk_0 = 1.79\nmon_clk_1 = 0\n",
                                 "logic_current = 1.0e-04\nmon_clk_0 = 1.79\nmon_clk_1 = 0\n",
                                 "logic_current = -1.0e-04\nmon_clk_0 = 1.79\n"])
def test_missing_or_wrong_signed_measure_fails(log):
    with pytest.raises(power.BenchError):
        power.figures(log, CHECKS, 1.8)


def test_deck_keeps_two_vectors_and_solves_the_start():
    ports = {"ref_clk": "input", "rst_n": "input", "mon_clk": "output"}
    samples = [{"time_ps": 5000 * k, "mon_cmp": "0", "mon_clk": "0", "mon_code": "0"} for k in range(16)]
    deck, checks = power.bench_deck(ports, "cells.spice", "gates.spice", samples, [".ic v(xlogic.q)=1.8"], 1.8)
    assert ".save i(vlogic) v(mon_clk)" in deck
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    assert checks and all(22500 < check["time_ps"] < 62500 for check in checks)
