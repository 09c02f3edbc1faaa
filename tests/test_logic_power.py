import copy
import json
from pathlib import Path

import numpy as np
import pytest

from kanfold import logic_power as lp

CASES = Path(__file__).parent / "cases"
NETLIST = json.loads((CASES / "logic_netlist.json").read_text())
LIBERTY = (CASES / "small.lib").read_text()
ORDER = {
    "sky130_fd_sc_hd__dlclkp_1": ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
    "sky130_fd_sc_hd__clkinv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__dfrtn_1": ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__dfstp_1": ["CLK", "D", "SET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
}


def test_clock_path_splits_gates_drivers_registers_and_the_rest():
    path = lp.clock_path(NETLIST)
    assert [(name, kind) for name, kind, _ in path.gates] == [("gate", "dlclkp_1")]
    assert path.gates[0][2] == {"CLK": "clk", "GATE": "enable", "GCLK": "n6"}
    assert [(name, nets) for name, _, nets in path.drivers] == [("inverse", {"A": "clk", "Y": "n7"})]
    registers = {name: nets for name, _, nets in path.registers}
    assert registers["direct"] == {"CLK_N": "clk", "D": "hold", "RESET_B": "vpwr", "Q": registers["direct"]["Q"]}
    assert registers["gated_a"]["CLK"] == "n6" and registers["inverted"]["CLK"] == "n7"
    assert registers["inverted"]["SET_B"] == "vpwr"
    assert path.others == {"sky130_fd_sc_hd__nand2_1": 1}


def test_groups_count_registers_of_a_kind_on_a_net():
    groups = lp.groups(lp.clock_path(NETLIST))
    assert [(g.kind, g.clock_net, g.count) for g in groups] == [
        ("dfrtn_1", "clk", 1), ("dfrtp_1", "n6", 2), ("dfstp_1", "n7", 1)]


def test_clock_pins_counts_the_pins_on_clk_alone():
    # the gate's CLK, the inverter's A and the falling-edge register's CLK_N
    assert lp.clock_pins(lp.clock_path(NETLIST)) == 3


@pytest.mark.parametrize("change, message", [
    (lambda m: m["ports"].pop("clk"), "no port clk"),
    (lambda m: (m["cells"]["gated_a"]["connections"].update(DE=[3]),
                m["cells"]["gated_a"]["port_directions"].update(DE="input")), "cannot tie"),
    (lambda m: m["cells"]["inverse"].update(type="sky130_fd_sc_hd__and2_1", connections={"A": [2], "B": [8], "X": [7]},
                                            port_directions={"A": "input", "B": "input", "X": "output"}), "other inputs"),
    (lambda m: m["cells"]["direct"].pop("port_directions"), "pin directions"),
    (lambda m: m["cells"]["enable"].update(type="$_NAND_"), "not a kit cell"),
    (lambda m: m["cells"]["gate"]["connections"].update(GATE=[2]), "expected on CLK alone"),
    (lambda m: m["cells"]["direct"]["connections"].update(CLK_N=[8]), "not on the clock path"),
])
def test_clock_path_refuses_what_the_deck_cannot_hold(change, message):
    netlist = copy.deepcopy(NETLIST)
    change(netlist["modules"]["calibration"])
    with pytest.raises(lp.LogicPowerError, match=message):
        lp.clock_path(netlist)


def test_clock_path_refuses_a_garbled_netlist():
    with pytest.raises(lp.LogicPowerError):
        lp.clock_path({"modules": {}})
    with pytest.raises(lp.LogicPowerError):
        lp.clock_path({"modules": {"calibration": {"ports": {"clk": {"bits": [2]}}}}})


def test_deck_stands_one_register_for_its_group():
    path = lp.clock_path(NETLIST)
    groups = lp.groups(path)
    pin_ff = {("dfrtn_1", "CLK_N"): 1.7, ("dfrtp_1", "CLK"): 1.8, ("dfstp_1", "CLK"): 1.9}
    text = lp.deck(path, groups, ORDER, pin_ff, 1.8, 1, "header.spice", cell_spice="cells.spice")
    lines = text.splitlines()
    assert "xgate clk enable 0 0 vpwr vpwr n6 sky130_fd_sc_hd__dlclkp_1" in lines
    assert "xinverse clk 0 0 vpwr vpwr n7 sky130_fd_sc_hd__clkinv_1" in lines
    assert "vhold hold 0 1.8" in lines
    # the register on clk has its own source, its resistance 50 ohm times the three pins on clk
    assert "xr0 clk_r0 hold vpwr 0 0 vpwr_r0 vpwr_r0 q_0 sky130_fd_sc_hd__dfrtn_1" in lines
    assert "rclk_r0 clk_r0s clk_r0 150" in lines
    # the gate drives one more register's clock pin than the deck holds, the inverter none
    assert "cload_r1 n6 0 1.8f" in lines
    assert not any(line.startswith("cload_r2") for line in lines)
    assert "vdd_r2 vpwr_r2 0 1.8" in lines
    assert lp.saves(path, groups) == ["v(vpwr)", "i(vdd)", "v(clks)", "i(vclk)", "i(vdd_r0)", "v(clk_r0s)",
                                      "i(vclk_r0)", "i(vdd_r1)", "i(vdd_r2)", "v(n6)"]
    assert "vhold hold 0 0" in lp.deck(path, groups, ORDER, pin_ff, 1.8, 0, "h", cell_spice="c").splitlines()


def test_instance_refuses_an_open_or_foreign_pin():
    with pytest.raises(lp.LogicPowerError, match="open"):
        lp.instance("x", "clkinv_1", {"A": "clk"}, ORDER)
    with pytest.raises(lp.LogicPowerError, match="not on"):
        lp.instance("x", "clkinv_1", {"A": "clk", "Y": "n1", "B": "n2"}, ORDER)


def test_power_counts_each_group_as_often_as_it_stands():
    path = lp.clock_path(NETLIST)
    groups = lp.groups(path)
    start, stop = lp.window()
    t = np.linspace(0.0, stop + 1e-9, 101)
    ones = np.ones_like(t)
    data = {"time": t, "v(vpwr)": 1.8 * ones, "i(vdd)": -1e-3 * ones, "v(clks)": 0.9 * ones, "i(vclk)": -2e-6 * ones,
            "i(vdd_r0)": -1e-6 * ones, "v(clk_r0s)": 0.9 * ones, "i(vclk_r0)": -1e-6 * ones,
            "i(vdd_r1)": -10e-6 * ones, "i(vdd_r2)": -100e-6 * ones}
    # 1800 + 1.8 from the shared sources, 1.8 + 0.9 once, 18 twice, 180 once, in uW
    assert lp.power_uw(data, groups) == pytest.approx(1800 + 1.8 + 2.7 + 36 + 180, rel=1e-9)
    data["i(vdd_r1)"] = 10e-6 * ones
    assert lp.power_uw(data, groups) == pytest.approx(1800 + 1.8 + 2.7 - 36 + 180, rel=1e-9)


def test_worst_hold_takes_the_larger_in_either_order():
    assert lp.worst_hold({0: 2.0, 1: 3.0}) == 3.0
    assert lp.worst_hold({1: 2.0, 0: 3.0}) == 3.0
    with pytest.raises(lp.LogicPowerError):
        lp.worst_hold({0: 2.0})


def test_subcircuit_pins_reads_continuation_lines():
    text = ".subckt sky130_fd_sc_hd__a A B\n+ VGND VPWR Y\nX0 a b c d e f\n.ends\n.SUBCKT sky130_fd_sc_hd__b A Y\n.ends\n"
    assert lp.subcircuit_pins(text, ["sky130_fd_sc_hd__a", "sky130_fd_sc_hd__b"]) == {
        "sky130_fd_sc_hd__a": ["A", "B", "VGND", "VPWR", "Y"], "sky130_fd_sc_hd__b": ["A", "Y"]}
    with pytest.raises(lp.LogicPowerError, match="sky130_fd_sc_hd__c"):
        lp.subcircuit_pins(text, ["sky130_fd_sc_hd__c"])


def test_cell_leakage_sums_counted_cells():
    counts = {"sky130_fd_sc_hd__nand2_1": 3, "sky130_fd_sc_hd__dfrtp_1": 2}
    assert lp.cell_leakage_nw(LIBERTY, counts) == pytest.approx(0.026, rel=1e-9)
    with pytest.raises(lp.LogicPowerError, match="not a number"):
        lp.cell_leakage_nw(LIBERTY, {"sky130_fd_sc_hd__xor2_1": 1})
    with pytest.raises(lp.LogicPowerError, match="no cell_leakage_power"):
        lp.cell_leakage_nw(LIBERTY, {"sky130_fd_sc_hd__or2_1": 1})
    with pytest.raises(lp.LogicPowerError, match="unit"):
        lp.cell_leakage_nw(LIBERTY.replace('"1nW"', '"1pW"'), counts)


def test_pin_capacitance_is_the_pins_own():
    assert lp.clock_pin_capacitance_ff(LIBERTY, "sky130_fd_sc_hd__dfrtp_1", "CLK") == pytest.approx(1.8, rel=1e-9)
    assert lp.clock_pin_capacitance_ff(LIBERTY, "sky130_fd_sc_hd__dfrtp_1", "D") == pytest.approx(1.7, rel=1e-9)
    assert lp.clock_pin_capacitance_ff(LIBERTY, "sky130_fd_sc_hd__nand2_1", "A") == pytest.approx(2.3, rel=1e-9)
    with pytest.raises(lp.LogicPowerError, match="no capacitance"):
        lp.clock_pin_capacitance_ff(LIBERTY, "sky130_fd_sc_hd__nand2_1", "CLK")
    with pytest.raises(lp.LogicPowerError, match="unit"):
        lp.clock_pin_capacitance_ff(LIBERTY.replace('"pf"', '"ff"'), "sky130_fd_sc_hd__dfrtp_1", "CLK")


def test_synthesise_refuses_a_missing_source(tmp_path):
    with pytest.raises(lp.LogicPowerError, match="missing source"):
        lp.synthesise(tmp_path, sources=("rtl/none.sv",))


def test_gates_closed_refuses_a_gated_clock_that_still_rises():
    path = lp.clock_path(NETLIST)
    start, stop = lp.window()
    t = np.linspace(0.0, stop + 1e-9, 2001)
    data = {"time": t, "v(n6)": np.where(t < start - 1e-9, 1.8 * (np.sin(t / 1e-9) > 0), 0.0)}
    lp.check_gates_closed(data, path, 1.8)
    data["v(n6)"] = 1.8 * (np.sin(t / 1e-9) > 0)
    with pytest.raises(lp.LogicPowerError, match="n6 rises"):
        lp.check_gates_closed(data, path, 1.8)
