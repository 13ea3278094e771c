"""R4: the osc bench's integration (trapezoidal, step T/200) must not damp or pump a crystal.

A passive, pre-charged bench crystal must decay at R1/(2 L1) within 2 %, with L1 from fs(25 C).
"""
import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def l1_at_25c():
    """L1 of benches/xtal.sp at 25 C, from its own parameters (C1, C0, CL_spec)."""
    text = open(os.path.join(ROOT, "benches", "xtal.sp")).read()
    def par(name):
        m = re.search(r"^\.param %s = ([0-9.eE+-]+)(p|f)?$" % name, text, re.M)
        assert m, f"benches/xtal.sp has no plain .param {name}"
        return float(m.group(1)) * {"p": 1e-12, "f": 1e-15, None: 1.0}[m.group(2)]
    c1, c0, cl = par("xt_c1"), par("xt_c0"), par("xt_clspec")
    fs0 = 12.8e6 / (1 + c1 / (2 * (c0 + cl)))
    return 1 / ((2 * math.pi * fs0) ** 2 * c1)


@pytest.mark.parametrize("r1", [50.0, 140.0])
def test_passive_crystal_decays_at_r1_rate(tmp_path, r1):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the decay test cannot run")
    deck = open(os.path.join(HERE, "cases", "passive_decay.sp")).read()
    deck = deck.replace("$xtal", os.path.join(ROOT, "benches", "xtal.sp"))
    deck = deck.replace(".param r1x = 50", f".param r1x = {r1}")
    # the test runs at 25 C so that L1 is fs0's
    deck = deck.replace(".options method=trap", ".options method=trap\n.temp 25")
    p = tmp_path / "decay.sp"
    p.write_text(deck)
    r = subprocess.run(["ngspice", "-b", str(p)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    m = re.search(r"^rate = ([0-9.eE+-]+)", r.stdout, re.M)
    assert m, "the decay deck printed no rate:\n" + r.stdout
    want = r1 / (2 * l1_at_25c())
    assert float(m.group(1)) == pytest.approx(want, rel=0.02)
