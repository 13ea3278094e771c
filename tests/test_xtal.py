"""Tests of tools/xtal.py: known networks, swapped signs, factors of two, worst picks, bad files."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import xtal  # noqa: E402

W = 2 * math.pi * 12.8e6


def run_case(deck, tmp_path):
    """Run a test deck in ngspice; it writes v(xi) to the file named by $outfile."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the AC tests cannot run")
    out = tmp_path / "ac.txt"
    src = open(os.path.join(HERE, "cases", deck)).read().replace("$outfile", str(out))
    d = tmp_path / deck
    d.write_text(src)
    r = subprocess.run(["ngspice", "-b", str(d)], capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    return str(out)


def test_cl_of_known_capacitors_within_0p1_percent(tmp_path):
    f, zc = xtal.zc_rows(run_case("cap_network.sp", tmp_path))
    assert f[0] == pytest.approx(12.8e6)
    c = xtal.cl(zc, f)[0]
    assert c == pytest.approx(4.5e-12, rel=1e-3)
    # the stray is kept: without it the answer would be 4.0 pF, 11 % off
    assert abs(c - 4.0e-12) > 0.4e-12


def test_rn_and_f_of_known_rc_network(tmp_path):
    f, zc = xtal.zc_rows(run_case("rc_network.sp", tmp_path))
    # closed form: Z = -300 + 1/(jwC) in parallel with the 0.5 pF stray, then with C0
    z = -300 + 1 / (1j * W * 5e-12)
    z = 1 / (1 / z + 1j * W * 0.5e-12)
    want_rn = -np.real(1 / (1 / z + 1j * W * 2.5e-12))
    got = xtal.rn(zc, f)[0]
    assert got == pytest.approx(want_rn, rel=1e-3)
    assert got > 0                      # a swapped sign would read negative
    assert 80 < got < 160               # 117 ohm: a factor of 2 either way falls outside
    zp = 1 / (1 / z + 1j * W * 2.5e-12)
    want_cl = -1 / (W * np.imag(zp)) - 2.5e-12
    c = xtal.cl(zc, f)[0]
    assert c == pytest.approx(want_cl, rel=1e-3)
    # -1/(w Im Zc) without C0 put back reads a different load here (R13)
    assert abs(-1 / (W * np.imag(z)) - want_cl) > 0.01e-12
    fx = float(xtal.pulled(12.79e6, c))
    want_f = 12.79e6 * (1 + 6e-15 / (2 * (2.5e-12 + want_cl)))
    assert fx == pytest.approx(want_f, rel=1e-9)
    # a factor of 2 in the pulling term moves f by hundreds of ppm
    assert abs(xtal.ppm(fx, want_f)) < 0.01


def test_rn_closed_form_colpitts():
    # ideal Colpitts: Zc = 1/(jwCA) + 1/(jwCB) - gm/(w^2 CA CB); with C0 = 0, Rn = gm/(w^2 CA CB)
    gm, ca, cb = 1e-3, 12e-12, 6e-12
    zc = 1 / (1j * W * ca) + 1 / (1j * W * cb) - gm / (W**2 * ca * cb)
    assert xtal.rn(zc, 12.8e6, c0=0.0) == pytest.approx(gm / (W**2 * ca * cb), rel=1e-9)


def test_sustain_scale_on_ideal_network():
    # gm = k*g0, Rn(k) = k*g0/(w^2 CA CB) (C0 = 0): the exact sustaining scale is r1 w^2 CA CB / g0
    g0, ca, cb, r1 = 1e-3, 12e-12, 6e-12, 140.0
    ks = np.geomspace(0.01, 2.0, 40)
    zc = [1 / (1j * W * ca) + 1 / (1j * W * cb) - k * g0 / (W**2 * ca * cb) for k in ks]
    rns = xtal.rn(np.array(zc), 12.8e6, c0=0.0)
    k = xtal.sustain_scale(ks, rns, r1)
    assert k == pytest.approx(r1 * W**2 * ca * cb / g0, rel=1e-9)


def test_sustain_scale_not_bracketed_fails():
    with pytest.raises(ValueError, match="does not cross"):
        xtal.sustain_scale([0.1, 0.2, 0.4], [10, 20, 30], 140)
    with pytest.raises(ValueError):
        xtal.sustain_scale([0.4, 0.2], [10, 300], 140)


def test_worst_pick_both_orders():
    assert xtal.worst_min([820.0, 310.0]) == 310.0
    assert xtal.worst_min([310.0, 820.0]) == 310.0
    assert xtal.span_ppm([12.8e6, 12.8e6 * (1 + 90e-6)]) == pytest.approx(90.0)
    assert xtal.span_ppm([12.8e6 * (1 + 90e-6), 12.8e6]) == pytest.approx(90.0)
    with pytest.raises(ValueError):
        xtal.worst_min([])


def test_supply_shift_both_signs():
    f0 = 12.8e6
    up = {1.62: f0 * (1 - 3e-6), 1.80: f0, 1.98: f0 * (1 + 0.5e-6)}
    down = {1.62: f0 * (1 + 0.5e-6), 1.80: f0, 1.98: f0 * (1 - 3e-6)}
    assert xtal.supply_shift_ppm(up) == pytest.approx(3.0, rel=1e-6)
    assert xtal.supply_shift_ppm(down) == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(ValueError):
        xtal.supply_shift_ppm({1.62: f0, 1.98: f0})


def test_missing_empty_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        xtal.read_ac(str(tmp_path / "nope.txt"))
    e = tmp_path / "empty.txt"
    e.write_text("\n\n")
    with pytest.raises(ValueError, match="empty"):
        xtal.read_ac(str(e))
    g = tmp_path / "garbled.txt"
    g.write_text("1.28e7 3.0 -2.0\n1.28e7 nan -2.0\n")
    with pytest.raises(ValueError, match="not finite"):
        xtal.read_ac(str(g))
    g.write_text("1.28e7 3.0\n")
    with pytest.raises(ValueError, match="expected 3"):
        xtal.read_ac(str(g))
    g.write_text("1.28e7 abc -2\n")
    with pytest.raises(ValueError, match="not numbers"):
        xtal.read_ac(str(g))


def test_cl_refuses_inductive_zc():
    with pytest.raises(ValueError, match="not capacitive"):
        xtal.cl(np.array([10 + 5j]), 12.8e6)
