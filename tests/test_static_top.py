"""Tests of the macro's top level with its clock-ready logic at rest."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import macro  # noqa: E402


def test_copy_renames_the_instance_only(tmp_path):
    lines = macro.static_top(str(tmp_path))
    text = (tmp_path / "vanxo_static.sp").read_text()
    with open(os.path.join(macro.ROOT, "ip", "vanxo.sp")) as fh:
        source = fh.read()
    assert macro.LOGIC + "_static\n" in text
    assert text.count("clkready_static") == 1
    assert len(text.splitlines()) == len(source.splitlines()) + 1
    assert lines[0].endswith("benches/clkready_static.sp")
    assert lines[1].endswith("vanxo_static.sp")
    assert [p.name for p in tmp_path.iterdir()] == ["vanxo_static.sp"]


def test_stand_in_has_the_instance_pins():
    with open(os.path.join(macro.ROOT, "benches", "clkready_static.sp")) as fh:
        header = next(line for line in fh if line.startswith(".subckt"))
    assert header.split()[2:] == macro.LOGIC.split()[1:-1]


def test_level_lines_with_logic_include_the_top_as_is(tmp_path):
    lines = macro.level_lines(str(tmp_path), "kit")
    assert lines[-1].endswith("ip/vanxo.sp")
    assert not list(tmp_path.iterdir())


def test_missing_instance_fails(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "ip").mkdir(parents=True)
    (root / "ip" / "vanxo.sp").write_text("* no logic here\n.subckt vanxo A\n.ends\n")
    monkeypatch.setattr(macro, "ROOT", str(root))
    with pytest.raises(RuntimeError, match="not there once"):
        macro.static_top(str(tmp_path))


def test_held_stand_in_has_the_instance_pins():
    with open(os.path.join(macro.ROOT, "benches", "clkready_held.sp")) as fh:
        text = fh.read()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == macro.LOGIC.split()[1:-1]
    # the clock path as the check expects it, the gate's second input high
    assert "CKRAW VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_16" in text
    assert "clock VDD VSS VSS VDD VDD CLK_OUT sky130_fd_sc_hd__and2_0" in text


def test_held_copy_and_the_clock_path(tmp_path, monkeypatch):
    netlist = tmp_path / "clkready.sp"
    netlist.write_text(".SUBCKT clkready CKRAW CLK_OUT VDD VSS\n"
                       "X0 CKRAW VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_16\n"
                       "X12 clock gate VSS VSS VDD VDD CLK_OUT sky130_fd_sc_hd__and2_0\n.ENDS\n")
    macro.clock_path(str(netlist))
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setattr(macro, "clock_path", lambda: None)
    lines = macro.level_lines(str(folder), "ready")
    assert lines[-2].endswith("benches/clkready_held.sp") and lines[-1].endswith("vanxo_held.sp")
    assert macro.LOGIC + "_held\n" in (folder / "vanxo_held.sp").read_text()


@pytest.mark.parametrize("text, says", [
    ("X0 CKRAW VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_8\n"
     "X12 clock gate VSS VSS VDD VDD CLK_OUT sky130_fd_sc_hd__and2_0\n", "clkbuf_16' is not there once"),
    ("X0 CKRAW VSS VSS VDD VDD clock sky130_fd_sc_hd__clkbuf_16\n"
     "X12 gate clock VSS VSS VDD VDD CLK_OUT sky130_fd_sc_hd__and2_0\n", "and2_0' is not there once"),
])
def test_another_clock_path_fails(tmp_path, text, says):
    netlist = tmp_path / "clkready.sp"
    netlist.write_text(".SUBCKT clkready CKRAW CLK_OUT VDD VSS\n" + text + ".ENDS\n")
    with pytest.raises(RuntimeError, match=says):
        macro.clock_path(str(netlist))


def test_no_mapped_logic_or_mode_fails(tmp_path):
    with pytest.raises(RuntimeError, match="make layout"):
        macro.clock_path(str(tmp_path / "absent.sp"))
    with pytest.raises(ValueError, match="no logic mode"):
        macro.level_lines(str(tmp_path), "held")
