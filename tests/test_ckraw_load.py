"""Tests of tools/ckraw_load.py: known sum, pins found by order, bad inputs fail."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import ckraw_load  # noqa: E402

KIT = """* kit
.subckt ff CLK D RESET_B VGND VNB VPB VPWR
+ Q
X1 a CLK VGND VNB nfet w=1 l=1
+ m=1
.ends
.subckt and2 A B VGND VNB VPB VPWR X
.ends
"""
NETLIST = """.SUBCKT clkready CKRAW RST_N D CLK_OUT VDD VSS
X0 CKRAW D RST_N VSS VSS VDD VDD q0 ff
X1 CKRAW q0 RST_N VSS VSS VDD VDD q1 ff
X2 q1 CKRAW VSS VSS VDD VDD CLK_OUT and2
.ENDS clkready
"""
LIBERTY = """library (kit) {
    cell ("and2") {
        pin ("A") {
            capacitance : 0.0015000000;
        }
        pin ("B") {
            capacitance : 0.0016000000;
        }
    }
    cell ("ff") {
        pin ("CLK") {
            capacitance : 0.0018000000;
        }
        pin ("D") {
            capacitance : 0.0017000000;
        }
    }
}
"""


def write(tmp_path, netlist=NETLIST, kit=KIT, liberty=LIBERTY):
    paths = []
    for name, text in (("net.sp", netlist), ("kit.spice", kit), ("kit.lib", liberty)):
        (tmp_path / name).write_text(text)
        paths.append(str(tmp_path / name))
    return paths + [str(tmp_path / "load.sp")]


def test_known_load(tmp_path):
    paths = write(tmp_path)
    ckraw_load.main(["ckraw_load.py"] + paths)
    text = open(paths[-1]).read()
    # two CLK pins and the AND's B (CKRAW is its second pin): 1.8 + 1.8 + 1.6 fF; A would read 4.9 fF
    assert "C1 CKRAW VSS 5.2f" in text
    assert "* 2 x ff CLK" in text and "* 1 x and2 B" in text


def test_continued_subckt_line_and_pin_order():
    kit = ckraw_load.subckt_pins(KIT)
    assert kit["ff"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ckraw_load.pins_on(NETLIST, kit) == [("ff", "CLK"), ("ff", "CLK"), ("and2", "B")]


@pytest.mark.parametrize("netlist, kit, liberty, says", [
    (NETLIST.replace(" and2\n", " or2\n"), KIT, LIBERTY, "not in the kit"),
    (NETLIST.replace("X2 q1 CKRAW", "X2 CKRAW"), KIT, LIBERTY, "has 6 nodes"),
    (NETLIST.replace("CKRAW", "CK"), KIT, LIBERTY, "no instance pin"),
    (NETLIST, KIT, LIBERTY.replace('pin ("B")', 'pin ("C")'), "no pin B of and2"),
    (NETLIST, KIT, LIBERTY.replace("0.0018000000", "x"), "no capacitance of ff CLK"),
    (NETLIST, KIT, LIBERTY.replace('cell ("ff")', 'cell ("dff")'), "no cell ff"),
])
def test_bad_inputs_fail(tmp_path, netlist, kit, liberty, says):
    paths = write(tmp_path, netlist, kit, liberty)
    with pytest.raises(ValueError, match=says):
        ckraw_load.main(["ckraw_load.py"] + paths)


def test_missing_file_fails(tmp_path):
    paths = write(tmp_path)
    with pytest.raises(ValueError, match="cannot read the netlist"):
        ckraw_load.main(["ckraw_load.py", str(tmp_path / "absent.sp")] + paths[1:])


def test_another_net_without_the_drawn_cells(tmp_path):
    netlist = NETLIST.replace("X0 CKRAW D", "X0 clk D").replace("X1 CKRAW q0", "X1 clk q0").replace(
        "X2 q1 CKRAW", "X2 clk q1")
    paths = write(tmp_path, netlist)
    ckraw_load.main(["ckraw_load.py"] + paths + ["clk", "and2"])
    text = open(paths[-1]).read()
    # the flops' two CLK pins, 1.8 fF each; with the AND's A left in it would read 5.1 fF
    assert ".subckt clkready_clk clk VSS" in text and "C1 clk VSS 3.6f" in text
    assert "and2" not in text


def test_a_skipped_cell_not_on_the_net_fails(tmp_path):
    paths = write(tmp_path)
    with pytest.raises(ValueError, match="no or2 on CKRAW"):
        ckraw_load.main(["ckraw_load.py"] + paths + ["CKRAW", "or2"])
