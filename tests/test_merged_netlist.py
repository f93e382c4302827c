import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merged_netlist", Path(__file__).resolve().parent.parent / "layout/merged_netlist.py")
merged_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merged_netlist)

SCHEMATIC = """.subckt trimdac trim0 cal outa outb
+ vdd vss
XM1 a b c d e
.ends
"""

RAW = """* NGSPICE file created from trimdac_flat.ext - technology: sky130A

.subckt trimdac_flat outb outa trim0 cal
X0 cell0 bias vss vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=14 M=128
X1 outa trim0 cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 a_74403_8870# cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 M=2
+ ad=0.1
X3 outb a_74403_8870# cell0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 cell0 a_n61515_11870# 3.89f
.ends
"""


def test_ports_follow_the_schematic_and_units_carry_mult():
    text = merged_netlist.rewrite(RAW, SCHEMATIC, "trimdac")
    lines = text.splitlines()
    assert lines[1] == ".subckt trimdac trim0 cal outa outb vdd vss"
    assert " w=1.5 l=14 mult=128 m=128" in lines[2]
    assert "mult" not in lines[3]
    assert "X2 n_74403_8870 cal vdd vdd" in lines[4] and "mult=2 m=2" in lines[4] and lines[4].endswith("ad=0.1")
    assert lines[6] == "C0 cell0 n_n61515_11870 3.89f"
    assert lines[-1] == ".ends"


def test_a_port_missing_from_the_extraction_fails():
    with pytest.raises(ValueError, match="outb"):
        merged_netlist.rewrite(RAW.replace("outb", "outc"), SCHEMATIC, "trimdac")


def test_a_name_it_cannot_read_fails():
    with pytest.raises(ValueError):
        merged_netlist.rewrite(RAW.replace("cell0 bias", "cell0 bias#2"), SCHEMATIC, "trimdac")


def test_an_empty_extraction_or_wrong_cell_fails():
    with pytest.raises(ValueError):
        merged_netlist.rewrite(".subckt trimdac_flat a\n.ends\n", SCHEMATIC, "trimdac")
    with pytest.raises(ValueError):
        merged_netlist.rewrite(RAW, SCHEMATIC, "saff")
