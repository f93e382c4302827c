import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
spec = importlib.util.spec_from_file_location("netlist_spice", ROOT / "synth/netlist_spice.py")
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

CELLS = (CASES / "cells_inverter.spice").read_text()


def test_subcircuit_ports_in_order_with_the_tracking_ports():
    ports = netlist_spice.port_list()
    assert ports[:4] == ["clk", "rst_n", "cmp", "cal_req"]
    assert ports[-4:] == ["cal_slot", "busy", "vdd", "vss"]
    assert ports[4:16] == ["samp_top", "samp_bot"] + [f"code{bit}" for bit in range(9, -1, -1)]


def test_cells_take_their_nets_and_supplies():
    text = netlist_spice.write((CASES / "netlist_ports_full.v").read_text(), CELLS)
    lines = text.splitlines()
    assert lines[0] == ".subckt sar_ctrl " + " ".join(netlist_spice.port_list())
    assert lines[1] == "X_2_ cal_req vss vss vdd vdd _1_ sky130_fd_sc_hd__inv_1"
    assert lines[2] == "X_3_ _1_ vss vss vdd vdd busy sky130_fd_sc_hd__inv_1"


def test_a_port_missing_on_either_side_fails():
    for case, name in (("netlist_ports_no_request.v", "cal_req"), ("netlist_ports_extra.v", "spare")):
        with pytest.raises(netlist_spice.NetlistError, match=name):
            netlist_spice.write((CASES / case).read_text(), CELLS)


def test_a_netlist_without_the_module_fails():
    text = (CASES / "netlist_ports_full.v").read_text().replace("module sar_ctrl(", "module other(")
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.write(text, CELLS)
