"""Tests of tools/osc.py: the worse range, the chain to the regulated state."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import osc  # noqa: E402
import xtal  # noqa: E402


def test_farthest_in_both_orders():
    assert osc.farthest([46.4, 52.4], 50) == 46.4
    assert osc.farthest([52.4, 46.4], 50) == 46.4
    assert osc.farthest([19, 20], 19) == 20
    assert osc.farthest([20, 19], 19) == 20
    assert osc.farthest([17, 20], 19) == 17


def test_regulated_state_chain(monkeypatch):
    calls = []

    def sustaining(bases, name):
        calls.append(("sustaining", bases, name))
        return [(8e-12, 12.8e6, 0.25)]

    def regulated(rng, vdd, vctrl, k, temp=None, name=None, cap=osc.CAP):
        calls.append(("regulated", k, temp, name, cap))
        return {"vbs_reg": 0.5, "xs_dc": 0.55, "zc": complex(-60.0, -1500.0), "h_mag": 0.5, "vbn_nom": 0.58}

    def probe(rng, vdd, point, temp=None, name=None):
        calls.append(("probe", point["vbs_reg"], temp, name))
        return 0.05

    monkeypatch.setattr(osc.xoac, "sustaining", sustaining)
    monkeypatch.setattr(osc, "regulated", regulated)
    monkeypatch.setattr(osc, "probe_amplitude", probe)
    st = osc.regulated_state("high", 1.8, 0.2, cap=0, temp=-40.0, prefix="x_")
    # XI's amplitude is XS's over the transfer; the motional current XI's over |Zc || C0|
    assert st["a_xi"] == pytest.approx(0.1)
    zp = 1 / (1 / complex(-60.0, -1500.0) + 1j * 2 * math.pi * 12.8e6 * xtal.C0)
    assert st["im"] == pytest.approx(0.1 / abs(zp), rel=1e-12)
    # |Zc| alone would read about 1.3 times higher
    assert abs(st["im"] - 0.1 / abs(complex(-60.0, -1500.0))) > 0.2 * st["im"]
    assert (st["k"], st["cl"], st["vbs_reg"], st["cap"], st["vctrl"]) == (0.25, 8e-12, 0.5, 0, 0.2)
    assert calls[0] == ("sustaining", [dict(rng="high", vdd=1.8, tc=0, vctrl=0.2, temp=-40.0)], "x_sustain")
    assert calls[1] == ("regulated", 0.25, -40.0, "x_point", 0)
    assert calls[2] == ("probe", 0.5, -40.0, "x_probe")
    # at the corner's temperature, none is passed on
    calls.clear()
    osc.regulated_state("low", 1.8, 0.7)
    assert "temp" not in calls[0][1][0] and calls[1][2] is None
