from pathlib import Path

import pytest

from letvo import routed_netlist
from letvo.routed_netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases"
VERILOG = (CASES / "routed_small.v").read_text()
KIT = (CASES / "routed_small_kit.spice").read_text()


def test_cells_are_placed_by_the_kits_port_order():
    text = routed_netlist.spice_netlist(VERILOG, KIT)
    lines = text.splitlines()
    assert lines[1].startswith(".subckt routed_letvo_cal clk rst_n dout cal_busy trim_p_0 ")
    assert lines[1].endswith("trim_n_4 vdd vss")
    assert "x0 gated_clk clk vdd vss routed_sg13g2_inv_1" in lines
    # Q CLK D RESET_B: an escaped bus bit and the pins out of the netlist's order
    assert "x1 ones_0 gated_clk dout rst_n vdd vss routed_sg13g2_dfrbpq_1" in lines
    assert "x2 trim_p_3 ones_0 vdd vss routed_sg13g2_buf_1" in lines
    assert "x3 open_3_l_hi vdd vss routed_sg13g2_tiehi" in lines


def test_kit_cells_are_copied_under_their_new_names():
    text = routed_netlist.spice_netlist(VERILOG, KIT)
    assert ".subckt routed_sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS" in text
    assert ".subckt sg13g2_" not in text
    assert text.count(".subckt") == 5


def test_a_cell_without_transistors_fails():
    with pytest.raises(NetlistError, match="sg13g2_tiehi"):
        routed_netlist.spice_netlist(VERILOG, KIT.split(".subckt sg13g2_tiehi")[0])


def test_an_unread_instance_or_an_assign_fails():
    with pytest.raises(NetlistError, match="read 3 of 4"):
        routed_netlist.spice_netlist(VERILOG.replace("    .X(trim_p[3]));", "    .X(trim_p[3]))"), KIT)
    with pytest.raises(NetlistError, match="assign"):
        routed_netlist.spice_netlist(VERILOG.replace("endmodule", " assign trim_p[0] = clk;\nendmodule"), KIT)
    with pytest.raises(NetlistError, match="no module"):
        routed_netlist.spice_netlist(VERILOG.replace("letvo_cal", "nokit"), KIT)
