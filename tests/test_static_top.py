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
