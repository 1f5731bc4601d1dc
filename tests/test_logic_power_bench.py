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
 wire [1:0] \count ;
 sky130_fd_sc_hd__dfrtp_1 \band_q[0]$_DFF_PN0_  (.D(\count [1]),
    .Q(\band_q[0] ),
    .RESET_B(net2),
    .CLK(ref_clk));
 sky130_fd_sc_hd__inv_1 _12_ (.A(\band_q[0] ),
    .Y(net2));
 sky130_fd_sc_hd__conb_1 _13_ (.LO(band[0]));
 assign band[1] = net2;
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

LIBERTY = r"""library ("kit") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
            }
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            capacitance : 0.0018;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0035;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
"""

CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__dfrtp_1"]


# netlist, Liberty and loads

def test_netlist_ports_cells_and_aliases():
    ports, instances, aliases = power.read_netlist(NETLIST)
    assert ports == {"ref_clk": "input", "band[0]": "output", "band[1]": "output"}
    assert instances[0] == ("sky130_fd_sc_hd__dfrtp_1", "band_q[0]$_DFF_PN0_",
                            {"D": "count[1]", "Q": "band_q[0]", "RESET_B": "net2", "CLK": "ref_clk"})
    assert aliases == {"band[1]": "net2"}


def test_netlist_without_cells_fails():
    with pytest.raises(power.BenchError):
        power.read_netlist("module asaro_ctrl (a);\n input a;\nendmodule\n")


def test_wire_caps_in_femtofarads():
    assert power.wire_caps(SPEF) == {"band_q[0]": pytest.approx(2.5), "ref_clk": pytest.approx(10.0)}
    assert power.wire_caps(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))["ref_clk"] == pytest.approx(0.01)


def test_wire_caps_without_unit_fail():
    with pytest.raises(power.BenchError):
        power.wire_caps(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_liberty_pins_in_femtofarads():
    library = power.liberty_cells(LIBERTY, CELLS)
    assert library["sky130_fd_sc_hd__inv_1"]["inputs"] == {"A": pytest.approx(2.4)}
    assert library["sky130_fd_sc_hd__inv_1"]["outputs"] == {"Y": "(!A)"}
    assert library["sky130_fd_sc_hd__dfrtp_1"]["flop"]["clocked_on"] == "CLK"
    assert library["sky130_fd_sc_hd__conb_1"]["inputs"] == {}


@pytest.mark.parametrize("text", [LIBERTY.replace('capacitive_load_unit(1.0000000000, "pf");', ""),
                                  LIBERTY.replace('ff ("IQ","IQ_N")', 'latch ("IQ","IQ_N")'),
                                  LIBERTY.replace('            function : "(!A)";\n', "")])
def test_bad_liberty_fails(text):
    with pytest.raises(power.BenchError):
        power.liberty_cells(text, CELLS)


def test_cell_missing_from_liberty_fails():
    with pytest.raises(power.BenchError):
        power.liberty_cells(LIBERTY, CELLS + ["sky130_fd_sc_hd__nand2_1"])


def test_loads_from_pins_wire_estimate_and_ports():
    ports, instances, aliases = power.read_netlist(NETLIST)
    library = power.liberty_cells(LIBERTY, CELLS)
    loads = power.net_loads(ports, instances, aliases, library)
    # the inverter's input and an estimated wire of one pin
    assert loads["band_q[0]"] == pytest.approx(2.4 + power.WIRE_BASE_FF + power.WIRE_PER_PIN_FF)
    # the reset pin and the output port band[1] behind its assignment
    assert loads["net2"] == pytest.approx(3.5 + power.OUTPUT_LOAD_FF + power.WIRE_BASE_FF + 2 * power.WIRE_PER_PIN_FF)
    routed = power.net_loads(ports, instances, aliases, library, {"band_q[0]": 2.5, "ref_clk": 10.0})
    assert routed["band_q[0]"] == pytest.approx(4.9)
    assert routed["ref_clk"] == pytest.approx(11.8)
    assert routed["net2"] == pytest.approx(3.5 + power.OUTPUT_LOAD_FF)


def test_wire_on_unknown_net_fails():
    ports, instances, aliases = power.read_netlist(NETLIST)
    library = power.liberty_cells(LIBERTY, CELLS)
    with pytest.raises(power.BenchError):
        power.net_loads(ports, instances, aliases, library, {"elsewhere": 1.0})


# functions and arcs

@pytest.mark.parametrize("text, values, expected", [
    ("(A&B) | (A&CIN) | (B&CIN)", {"A": 1, "B": 0, "CIN": 1}, 1),
    ("(A&B) | (A&CIN) | (B&CIN)", {"A": 1, "B": 0, "CIN": 0}, 0),
    ("(!A1&!B1) | (!A2&!B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("(!A1&!B1) | (!A2&!B1)", {"A1": 0, "A2": 0, "B1": 1}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A B + C'", {"A": 1, "B": 0, "C": 1}, 0),
    ("!(A|B)", {"A": 0, "B": 0}, 1),
])
def test_functions(text, values, expected):
    assert power.logic_function(text)(values) == expected


@pytest.mark.parametrize("text", ["(A&B", "A&", "A $ B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(power.BenchError):
        power.logic_function(text)


def test_half_adder_arcs_separate_its_outputs():
    cell = {"inputs": {"A": 1, "B": 1}, "outputs": {"COUT": "(A&B)", "SUM": "(A&!B) | (!A&B)"}, "flop": None}
    arcs = power.combinational_arcs(cell)
    assert ("A", {"B": 0}, ("SUM",)) in arcs
    assert ("A", {"B": 1}, ("COUT", "SUM")) in arcs
    assert len(arcs) == 4


def test_nand_arc_holds_the_other_input_high():
    cell = {"inputs": {"A": 1, "B": 1}, "outputs": {"Y": "!(A&B)"}, "flop": None}
    assert power.combinational_arcs(cell) == [("A", {"B": 1}, ("Y",)), ("B", {"A": 1}, ("Y",))]


def test_flop_setup_finds_clock_edge_and_enable():
    enable = {"inputs": {"CLK": 1, "D": 1, "DE": 1}, "outputs": {"Q": "IQ"},
              "flop": {"state": "IQ", "inverse": "IQ_N", "clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)",
                       "clear": None, "preset": None}}
    assert power.flop_setup("edfxtp", enable) == ("CLK", True, {"DE": 1})
    falling = {"inputs": {"CLK_N": 1, "D": 1, "RESET_B": 1}, "outputs": {"Q": "IQ"},
               "flop": {"state": "IQ", "inverse": "IQ_N", "clocked_on": "(!CLK_N)", "next_state": "D",
                        "clear": "(!RESET_B)", "preset": None}}
    assert power.flop_setup("dfrtn", falling) == ("CLK_N", False, {"RESET_B": 1})


def test_flop_that_never_loads_fails():
    stuck = {"inputs": {"CLK": 1, "D": 1}, "outputs": {"Q": "IQ"},
             "flop": {"state": "IQ", "inverse": "IQ_N", "clocked_on": "CLK", "next_state": "IQ",
                      "clear": None, "preset": None}}
    with pytest.raises(power.BenchError):
        power.flop_setup("stuck", stuck)


# energies from the characterisation run

def plan_and_log(vdd=1.8):
    """An inverter copy that draws 24 fJ over its four edges and a flip-flop that draws 30 and 50 fJ."""
    plan = [{"cell": "inv", "kind": "arc", "pin": "A", "static": {}, "toggled": ("Y",), "load": {"Y": 2.0}},
            {"cell": "dff", "kind": "clock", "pin": "CLK", "rising": True, "static": {}, "toggled": (), "load": {"Q": 3.0}},
            {"cell": "dff", "kind": "data", "pin": "CLK", "rising": True, "static": {}, "toggled": ("Q",), "load": {"Q": 3.0}},
            {"cell": "fill", "kind": "static", "pin": None, "static": {}, "toggled": (), "load": {}}]
    leak = -1e-9

    def charge(joules, window):
        return -(joules / vdd + 1e-9 * window * 1e-9)

    log = "\n".join([f"charge0 = {charge(24e-15, 20):.9e} from= 4.0e-09 to= 2.4e-08", f"leak0_0 = {leak:e}",
                     f"charge1 = {charge(30e-15, 20):.9e}", f"leak1_0 = {leak:e}",
                     f"charge2 = {charge(50e-15, 20):.9e}", f"leak2_0 = {leak:e}", "leak3_0 = 0"])
    return plan, log


def test_energies_from_measures():
    plan, log = plan_and_log()
    energies = power.cell_energies(plan, power.measures(log), 1.8)
    # 6 fJ a transition, less half of C V^2 on its 2 fF
    assert energies["inv"]["internal_fj"]["Y"] == pytest.approx(6.0 - 0.5 * 2.0 * 1.8 ** 2)
    assert energies["inv"]["leak_nw"] == pytest.approx(1.8)
    assert energies["dff"]["clock_fj"] == pytest.approx(15.0)
    assert energies["dff"]["data_fj"] == pytest.approx(10.0 - 0.5 * 3.0 * 1.8 ** 2)
    assert energies["fill"]["leak_nw"] == 0


def test_missing_measure_fails():
    plan, log = plan_and_log()
    with pytest.raises(power.BenchError):
        power.cell_energies(plan, power.measures(log.replace("charge2", "other")), 1.8)


def test_flop_whose_data_costs_nothing_fails():
    plan, log = plan_and_log()
    with pytest.raises(power.BenchError):
        power.cell_energies(plan, power.measures(log.replace("charge2 = -2.77", "charge2 = -1.67")), 1.8)


def test_deck_drives_one_input_and_loads_every_output():
    plan = [{"cell": "sky130_fd_sc_hd__nand2_1", "kind": "arc", "pin": "A", "static": {"B": 1}, "toggled": ("Y",),
             "load": {"Y": 4.0}}]
    pins = {"sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
            power.DRIVER: ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}
    deck = power.characterisation_deck(plan, pins, "cells.spice", 1.8)
    assert "xcell0 toggle0 high 0 0 supply0 supply0 out0_Y sky130_fd_sc_hd__nand2_1" in deck
    assert "xdrive0 source0 0 0 drive drive toggle0 sky130_fd_sc_hd__buf_2" in deck
    assert "cload0_Y out0_Y 0 4.0000f" in deck
    assert ".meas tran charge0 integ i(vsupply0) from=4n to=24n" in deck
    assert "5050p 1.8" in deck


# toggle counts

VCD = """$date today $end
$timescale 1ps $end
$scope module power_toggles $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$var wire 2 " count [1:0] $end
$var wire 1 # \\band_q[0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#1000
$dumpvars
0!
b01 "
1#
$end
#11000
1!
b10 "
#21000
0!
b11 "
0#
"""


def test_toggles_from_dump():
    counts, first = power.read_vcd(VCD)
    assert counts == {"ref_clk": 2, "count[1]": 1, "count[0]": 2, "band_q[0]": 1}
    assert first["count[0]"] == "1" and first["band_q[0]"] == "1"


@pytest.mark.parametrize("text", [VCD + "#31000\nx#\n", VCD.replace("$enddefinitions $end", ""),
                                  VCD + "#31000\n1%\n", VCD + "#31000\nq!\n", ""])
def test_bad_dump_fails(text):
    with pytest.raises(power.BenchError):
        power.read_vcd(text)


def test_run_report():
    stop = 1000 + power.CYCLES * power.PERIOD_PS
    power.check_run(f"start 1000\nstop {stop} lock 1 mon_en 0\n")
    for text in ["timeout\n", f"start 1000\nstop {stop} lock 0 mon_en 0\n", f"start 1000\nstop {stop} lock 1 mon_en 1\n",
                 f"start 1000\nstop {stop + 20000} lock 1 mon_en 0\n", "start 1000\n", ""]:
        with pytest.raises(power.BenchError):
            power.check_run(text)


# power

def small_design():
    ports, instances, aliases = power.read_netlist(NETLIST)
    library = power.liberty_cells(LIBERTY, CELLS)
    loads = power.net_loads(ports, instances, aliases, library, {"band_q[0]": 2.5, "ref_clk": 10.0})
    energies = {"sky130_fd_sc_hd__inv_1": {"internal_fj": {"Y": 1.0}, "leak_nw": 1.0},
                "sky130_fd_sc_hd__conb_1": {"internal_fj": {}, "leak_nw": 2.0},
                "sky130_fd_sc_hd__dfrtp_1": {"internal_fj": {}, "clock_fj": 10.0, "data_fj": 4.0, "leak_nw": 3.0}}
    return ports, instances, aliases, library, loads, energies


def test_power_known_answer():
    ports, instances, aliases, library, loads, energies = small_design()
    toggles = {"ref_clk": 200, "band_q[0]": 10, "net2": 10, "count[1]": 0, "band[0]": 0, "band[1]": 10}
    seconds = 100 * 20e-9
    result = power.logic_power(ports, instances, aliases, library, energies, loads, toggles, 1.8, seconds)
    clock = 100 * 10.0e-15 + 200 * 0.5 * 11.8e-15 * 1.8 ** 2
    switching = 10 * (4.0e-15 + 0.5 * 4.9e-15 * 1.8 ** 2) + 10 * (1.0e-15 + 0.5 * 23.5e-15 * 1.8 ** 2)
    assert result["clock_mw"] == pytest.approx(clock / seconds * 1e3)
    assert result["switching_mw"] == pytest.approx(switching / seconds * 1e3)
    assert result["leakage_mw"] == pytest.approx(6e-9 * 1e3)
    assert result["logic_mw"] == pytest.approx(result["clock_mw"] + result["switching_mw"] + result["leakage_mw"])


def test_net_missing_from_dump_fails():
    ports, instances, aliases, library, loads, energies = small_design()
    with pytest.raises(power.BenchError):
        power.logic_power(ports, instances, aliases, library, energies, loads, {"ref_clk": 200}, 1.8, 2e-6)


def test_clock_tree_follows_buffers():
    library = {"buf": {"inputs": {"A": 1}, "outputs": {"X": "A"}, "flop": None},
               "nand": {"inputs": {"A": 1, "B": 1}, "outputs": {"Y": "!(A&B)"}, "flop": None}}
    instances = [("buf", "b1", {"A": "ref_clk", "X": "clk_a"}), ("buf", "b2", {"A": "clk_a", "X": "clk_b"}),
                 ("nand", "n1", {"A": "clk_b", "B": "x", "Y": "gated"})]
    assert power.clock_nets(instances, {}, library) == {"ref_clk", "fb_clk", "clk_a", "clk_b"}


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



def test_dummy_load_follows_its_input():
    library = {"buf": {"inputs": {"A": 1.0}, "outputs": {"X": "A"}, "flop": None}}
    energies = {"buf": {"internal_fj": {"X": 5.0}, "leak_nw": 0.0}}
    instances = [("buf", "clkload0", {"A": "ref_clk"})]
    result = power.logic_power({"ref_clk": "input"}, instances, {}, library, energies, {"ref_clk": 0.0},
                               {"ref_clk": 100}, 1.8, 1e-6)
    assert result["clock_mw"] == pytest.approx(100 * 5e-15 / 1e-6 * 1e3)


def test_open_output_of_a_gate_fails():
    library = {"nand": {"inputs": {"A": 1.0, "B": 1.0}, "outputs": {"Y": "!(A&B)"}, "flop": None}}
    energies = {"nand": {"internal_fj": {"Y": 5.0}, "leak_nw": 0.0}}
    with pytest.raises(power.BenchError):
        power.logic_power({"a": "input"}, [("nand", "n0", {"A": "a", "B": "a"})], {}, library, energies, {"a": 0.0},
                          {"a": 10}, 1.8, 1e-6)
