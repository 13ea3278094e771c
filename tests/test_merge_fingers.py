"""Tests of tools/merge_fingers.py: known sums, flipped fingers, unequal fingers apart, other lines
kept, bad input."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=0.02058k as=1.45 ps=10290m w=10 l=1
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X4 A B VSS sky130_fd_pr__res_high_po_0p35 l=50
Cw0 A VSS 1.5e-15
.ends cell
"""


def test_fingers_merge_with_their_sums():
    out, fingers, devices = merge_fingers.merge(NETLIST.splitlines())
    assert (fingers, devices) == (4, 2)
    mos = [ln for ln in out if ln.startswith("X") and "fet" in ln]
    assert len(mos) == 2
    # three fingers of 10/1 (one with Magic's unit suffixes), one drawn flipped: its drain and source areas change sides
    assert mos[0] == "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=7.25 pd=51.45 as=4.35 ps=30.87 w=30 l=1 nf=3"
    # another length stays its own device
    assert "w=2 l=0.5 nf=1" in mos[1]
    # resistors and capacitors pass unchanged, in place
    assert "X4 A B VSS sky130_fd_pr__res_high_po_0p35 l=50" in out
    assert "Cw0 A VSS 1.5e-15" in out
    assert out[-1] == ".ends cell"


def test_garbled_or_empty_input_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        merge_fingers.merge([".subckt c A", "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=ten l=1", ".ends"])
    with pytest.raises(ValueError, match="no w"):
        merge_fingers.merge([".subckt c A", "X0 A G B VSS sky130_fd_pr__nfet_01v8 l=1 ad=1", ".ends"])
    with pytest.raises(ValueError, match="whole number"):
        merge_fingers.merge([".subckt c A", "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1.5", ".ends"])
    with pytest.raises(ValueError, match="no MOS"):
        merge_fingers.merge(["* nothing", ".subckt c A", ".ends"])
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "merge_fingers.py"),
                        str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode != 0 and "none.spice" in r.stderr


def test_unequal_fingers_stay_apart():
    lines = [".subckt c A B G VSS",
             "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1",
             "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1",
             "X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1",
             "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=20 l=1 nf=2",
             "X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=20 l=1 nf=2", ".ends"]
    out, fingers, devices = merge_fingers.merge(lines)
    mos = [ln for ln in out if "fet" in ln]
    assert (fingers, devices) == (5, 3)
    # 10 and 1 um never become w=21 nf=3: each width keeps its own device
    assert mos[0].endswith("w=20 l=1 nf=2") and mos[0].startswith("X0 ")
    assert mos[1].endswith("w=1 l=1 nf=1") and mos[1].startswith("X1 ")
    # two devices of two 10 um fingers each: four fingers of 10 um
    assert mos[2].endswith("w=40 l=1 nf=4") and mos[2].startswith("X3 ")


def test_a_parameter_it_does_not_merge_is_refused():
    for extra in ("m=2", "mult=2", "sa=0.3"):
        line = f"X0 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=1 {extra}"
        with pytest.raises(ValueError, match="is not merged"):
            merge_fingers.merge([".subckt c A", line, ".ends"])
