"""Tests of the real-number model (model/vanxo_model.sv): known answers, signs, bad parameter files."""
import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
SOURCES = [os.path.join(ROOT, "model", "vanxo_model.sv"), os.path.join(ROOT, "rtl", "clkready.sv"),
           os.path.join(CASES, "model_tb.sv")]

# Codes in tests/cases/model_tb.sv
OFS, LIN, CUB, T0 = 350, -100, 40, 20


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """Compile the model with its test bench once."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the model tests cannot run")
    out = tmp_path_factory.mktemp("model") / "model.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + SOURCES, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return str(out)


def run(model, *plusargs):
    return subprocess.run(["vvp", "-n", model] + list(plusargs), capture_output=True, text=True, timeout=300)


def read_params(name):
    params = {}
    for line in open(os.path.join(CASES, name)):
        line = line.split("#")[0].split()
        if line:
            params[line[0]] = float(line[1])
    return params


def points(stdout):
    rows = re.findall(r"^point (\S+) vts (\S+) vctrl (\S+) f_ppm (\S+)$", stdout, re.M)
    assert len(rows) == 5, stdout
    return [tuple(float(v) for v in row) for row in rows]


def crystal_ppm(p, temp, cl):
    """Pulling equation with the AT-cut drift, against fnom, in ppm."""
    d = temp - p["t_ref"]
    fs0 = p["fnom"] / (1 + p["c1"] / (2 * (p["c0"] + p["cl_spec"])))
    f = fs0 * (1 + p["a1"] * d + p["a2"] * d**2 + p["a3"] * d**3) * (1 + p["c1"] / (2 * (p["c0"] + cl)))
    return (f / p["fnom"] - 1) * 1e6


def linear_case(temp):
    """VTS, VCTRL and CL of tests/cases/model_linear.txt at the bench's codes, by hand."""
    vts = 0.47 + 0.002 * temp
    x = vts - (0.45 + 2e-3 * T0)
    vmid = 0.70 + 0.5 * (vts - 0.47) ** 2
    vctrl = vmid + (-0.03 + 1e-4 * OFS) + 3e-3 * LIN * x + 5e-3 * CUB * x**3 / 0.1**2
    u = vctrl - 0.7
    cl = 7e-12 - 2e-12 * u + 1.5e-12 * u**2 + 1e-12 * u**3 + 1e-15 * (temp - 25)
    return vts, vctrl, cl


def test_flat_tables_give_the_crystal_drift(model):
    """CL held at CL_spec: f(T) is the AT-cut cubic, A1 d + A2 d^2 + A3 d^3."""
    r = run(model, "+params=" + os.path.join(CASES, "model_flat.txt"))
    assert r.returncode == 0, r.stdout + r.stderr
    a1, a2, a3 = -0.33867e-6, -0.45e-9, 108.6e-12
    for temp, _, vctrl, ppm in points(r.stdout):
        d = temp - 25
        assert ppm == pytest.approx(1e6 * (a1 * d + a2 * d**2 + a3 * d**3), abs=1e-4)
        assert vctrl == pytest.approx(0.7, abs=1e-9)
    # -40 C: +22.0 - 1.9 - 29.8 ppm; a swapped A1 would read +34.3
    assert points(r.stdout)[0][3] == pytest.approx(-9.712, abs=1e-3)


def test_generator_terms_and_load_curve(model):
    """VTS = 0.47 + 2 mV/K T; VCTRL = rest + K0 + K1 x + K3 x^3/Xu^2 from tables over VTS and TRIM_T0
    (TRIM_T0 20 and four of the five temperatures lie between table points, so only a cubic
    interpolation reads them exactly); CL cubic in VCTRL."""
    r = run(model, "+params=" + os.path.join(CASES, "model_linear.txt"))
    assert r.returncode == 0, r.stdout + r.stderr
    p = read_params("model_linear.txt")
    for temp, vts, vctrl, ppm in points(r.stdout):
        want_vts, want_vctrl, cl = linear_case(temp)
        assert vts == pytest.approx(want_vts, abs=1e-9)
        assert vctrl == pytest.approx(want_vctrl, abs=1e-9)
        assert ppm == pytest.approx(crystal_ppm(p, temp, cl), abs=2e-4)
    # 85 C by hand: x = 0.15, VCTRL = 0.71445 + 0.005 - 0.045 + 0.0675 = 0.74195; the positive
    # line's step would read 0.75695, a flat rest level 0.7275, a line of the other sign 0.83195
    assert points(r.stdout)[4][2] == pytest.approx(0.74195, abs=1e-9)
    # -10 C lies between table points: x = -0.04, VCTRL = 0.7002 + 0.005 + 0.012 - 0.00128
    assert points(r.stdout)[1][2] == pytest.approx(0.71592, abs=1e-9)


def test_vctrl_clamped_to_the_generator_span(model, tmp_path):
    """VCTRL stops at vctrl_min and vctrl_max (R32: 0.2 and 1.2 V, not the rails)."""
    text = open(os.path.join(CASES, "model_linear.txt")).read()
    for rest, want in (("1.5", 1.2), ("-0.1", 0.2)):
        case = tmp_path / f"rest_{want}.txt"
        case.write_text("\n".join(f"{l.split()[0]} {rest}" if l.startswith("gen_rest[") else l
                                  for l in text.splitlines()) + "\n")
        r = run(model, "+params=" + str(case))
        assert r.returncode == 0, r.stdout + r.stderr
        for point in points(r.stdout):
            assert point[2] == pytest.approx(want, abs=1e-12)


def test_start_up_and_ckraw(model):
    """CKRAW starts at tau ln(amp_sq/amp_start), tau = 2 L1/(Rn - R1), at 1/f with the set duty (the
    low range's figures; the high range's differ, so a swapped range reads wrong)."""
    r = run(model, "+params=" + os.path.join(CASES, "model_linear.txt"))
    assert r.returncode == 0, r.stdout + r.stderr
    p = read_params("model_linear.txt")
    m = re.search(r"^ckraw start_us (\S+) period_ns (\S+) high_ns (\S+) f_hz (\S+)$", r.stdout, re.M)
    assert m, r.stdout
    start_us, period_ns, high_ns, f_hz = (float(v) for v in m.groups())
    fs0 = p["fnom"] / (1 + p["c1"] / (2 * (p["c0"] + p["cl_spec"])))
    l1 = 1 / ((2 * math.pi * fs0) ** 2 * p["c1"])
    tau = 2 * l1 / (p["rn_low"] - p["r1_low"])
    t_start_us = tau * math.log(p["amp_sq_low"] / p["amp_start"]) * 1e6
    # the envelope is looked at once a cycle
    assert t_start_us <= start_us <= t_start_us + 0.08
    assert t_start_us == pytest.approx(2231.78, rel=1e-4)
    f27 = p["fnom"] * (1 + 1e-6 * crystal_ppm(p, 27, linear_case(27)[2]))
    assert f_hz == pytest.approx(f27, rel=1e-9)
    assert period_ns == pytest.approx(1e9 / f27, rel=1e-7)
    assert high_ns == pytest.approx(p["duty_low"] * period_ns, rel=1e-6)
    # the high range: its own Rn and threshold
    high = float(re.search(r"^high t_start_us (\S+)$", r.stdout, re.M).group(1))
    tau_high = 2 * l1 / (p["rn_high"] - p["r1_high"])
    assert high == pytest.approx(tau_high * math.log(p["amp_sq_high"] / p["amp_start"]) * 1e6, rel=1e-6)


def test_garbled_file_fails(model):
    r = run(model, "+params=" + os.path.join(CASES, "model_garbled.txt"))
    assert r.returncode != 0
    assert "is not 'name value'" in r.stdout + r.stderr


def test_missing_file_fails(model, tmp_path):
    r = run(model, "+params=" + str(tmp_path / "absent.txt"))
    assert r.returncode != 0
    assert "cannot open parameter file" in r.stdout + r.stderr


def test_no_file_given_fails(model):
    r = run(model)
    assert r.returncode != 0
    assert "no parameter file given" in r.stdout + r.stderr


def test_missing_parameter_fails(model, tmp_path):
    lines = open(os.path.join(CASES, "model_flat.txt")).read().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(l for l in lines if not l.startswith("gen_cube[1][0] ")) + "\n")
    r = run(model, "+params=" + str(short))
    assert r.returncode != 0
    assert "parameter gen_cube[1][0] is missing" in r.stdout + r.stderr


def test_repeated_parameter_fails(model, tmp_path):
    twice = tmp_path / "twice.txt"
    twice.write_text(open(os.path.join(CASES, "model_flat.txt")).read() + "a1 -0.2e-6\n")
    r = run(model, "+params=" + str(twice))
    assert r.returncode != 0
    assert "a1 given twice" in r.stdout + r.stderr
