"""Tests of the trim search, the crystal's constants, the whole-macro DC reader and the model fit."""
import os
import subprocess
import sys
import types

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import macro  # noqa: E402
import model_bench  # noqa: E402
import trim  # noqa: E402
import xtal  # noqa: E402

T = trim.TEMPS


def test_crystal_constants_and_drift():
    xt = xtal.crystal()
    assert xt["clspec"] == pytest.approx(8.795e-12)
    assert xt["fs0"] == pytest.approx(12.8e6 / (1 + 6e-15 / (2 * (2.5e-12 + 8.795e-12))))
    # -40 C, 4 arcmin: A1 d = +22.0 ppm, A2 d^2 = -1.9, A3 d^3 = -29.8 (a swapped A1 reads +34.3)
    drift = (xtal.fs(-40.0, xt) / xt["fs0"] - 1) * 1e6
    assert drift == pytest.approx(-9.712, abs=2e-3)
    # a 0-arcmin crystal has no linear term
    assert (xtal.fs(-40.0, xt, arcmin=0) / xt["fs0"] - 1) * 1e6 == pytest.approx(-31.73, abs=2e-2)


def test_crystal_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        xtal.crystal(str(tmp_path / "none.sp"))
    bad = tmp_path / "bad.sp"
    bad.write_text(".param xt_c1 = 6f\n.param xt_c0 = 2.5p\n")
    with pytest.raises(ValueError, match="has no xt_clspec"):
        xtal.crystal(str(bad))
    bad.write_text(".param xt_c1 = six\n")
    with pytest.raises(ValueError, match="cannot read"):
        xtal.crystal(str(bad))


def test_load_for_inverts_the_pulling_equation():
    cl = xtal.load_for(12.8e6, 12.7958e6)
    assert float(xtal.pulled(12.7958e6, cl)) == pytest.approx(12.8e6, rel=1e-12)
    with pytest.raises(ValueError):
        xtal.load_for(12.7e6, 12.7958e6)


def plane(slope):
    """A CL table over VC_TABLE x TEMPS: 5 pF + slope * VCTRL, flat in temperature."""
    v = np.array(trim.VC_TABLE)[:, None]
    return np.repeat(5e-12 + slope * v, len(T), axis=1)


def test_cl_at_and_target_vctrl_known_answers():
    table = plane(3e-12)
    v = np.linspace(0.25, 1.15, len(T))
    assert trim.cl_at(table, v) == pytest.approx(5e-12 + 3e-12 * v, rel=1e-9)
    # a quadratic table is read exactly
    q = 5e-12 + 1e-12 * (np.array(trim.VC_TABLE)[:, None] ** 2) * np.ones(len(T))
    assert trim.cl_at(q, v) == pytest.approx(5e-12 + 1e-12 * v**2, rel=1e-9)
    assert trim.target_vctrl(table, 5e-12 + 3e-12 * v) == pytest.approx(v, abs=1e-9)


def synthetic_cube(line, ratio):
    """line cubed, its negative half scaled by ratio: one cube half stronger than the other."""
    return np.where(line > 0, line**3, ratio * line**3)


def synthetic_parts(ratio=1.0):
    """Ideal parts: base 0.7 V, 0.2 V an offset step, a line and its cube, whose negative half is
    ratio times as strong as its positive half."""
    vts = 0.615 + 1.9e-3 * (T - 27)
    x64 = vts - 0.60
    x0 = vts - 0.64  # VT0 at code T0_ALT
    # the base holds a fixed cube of 15 V/V^3 on the line, as the generator's fixed exponential units
    base, base_t0 = 0.7 + 15.0 * synthetic_cube(2.0 * x64, ratio), 0.7 + 15.0 * synthetic_cube(2.0 * x0, ratio)
    return {"base": base, "ofs": base + 0.2, "lin_pos": base + 2.0 * x64,
            "lin_neg": base - 2.0 * x64, "cub": base + 30.0 * synthetic_cube(2.0 * x64, ratio),
            "lin_t0": base_t0 + 2.0 * x0, "base_t0": base_t0}


def synthetic_chain(ratio=1.0):
    return trim.Chain(synthetic_parts(ratio), {"low": plane(3e-12)}, cap=4)


def test_chain_reads_back_its_parts():
    c = synthetic_chain()
    assert c.cube_fit_mv == pytest.approx(0.0, abs=1e-6)
    assert c.kappa == pytest.approx(30.0)
    assert c.kappa_zero == pytest.approx(15.0)
    assert c.rest == pytest.approx(0.7)
    assert c.vctrl((256, 0, 0, trim.T0_ALT)) == pytest.approx(c.parts["base_t0"])
    assert c.vctrl((256, 0, 0, 64)) == pytest.approx(c.parts["base"])
    assert c.vctrl((384, 0, 0, 64)) == pytest.approx(c.parts["ofs"])
    assert c.vctrl((256, 256, 0, 64)) == pytest.approx(c.parts["lin_pos"])
    assert c.vctrl((256, 512 + 256, 0, 64)) == pytest.approx(c.parts["lin_neg"])
    assert c.vctrl((256, 256, 0, trim.T0_ALT)) == pytest.approx(c.parts["lin_t0"])


def test_fit_halves_reads_each_half_in_both_orders():
    line = np.linspace(-0.4, 0.6, 14)
    for ratio in (3.0, 1 / 3.0):
        positive, negative, halves = trim.fit_halves(line, 0.5 * synthetic_cube(line, ratio))
        assert halves == 2
        assert positive == pytest.approx(0.5, rel=1e-9)
        assert negative == pytest.approx(0.5 * ratio, rel=1e-9)


def test_fit_halves_takes_one_gain_where_a_half_is_not_read():
    # one temperature below zero (a broken sensor's line), then a line of one sign only
    for line in (np.linspace(-0.04, 0.6, 14), -np.linspace(0.1, 0.6, 14)):
        positive, negative, halves = trim.fit_halves(line, 0.5 * synthetic_cube(line, 3.0))
        assert halves == 1
        assert positive == negative
        assert positive == pytest.approx(trim.fit(line**3, 0.5 * synthetic_cube(line, 3.0)), rel=1e-12)
    one_sign = -np.linspace(0.1, 0.6, 14)
    assert trim.fit_halves(one_sign, 0.5 * one_sign**3)[0] == pytest.approx(0.5, rel=1e-9)
    # a cube that is not there reads a zero gain, and the chain's ratio stays 1
    c = synthetic_chain()
    flat = dict(c.parts, cub=c.parts["base"])
    assert trim.Chain(flat, {}, cap=4).ratio == 1.0


def test_chain_reads_unequal_cube_halves():
    for ratio in (2.9, 0.32):
        c = synthetic_chain(ratio)
        assert c.kappa == pytest.approx(30.0)
        assert c.ratio == pytest.approx(ratio)
        assert c.kappa_zero == pytest.approx(15.0)
        assert c.rest == pytest.approx(0.7)
        assert c.cube_fit_mv == pytest.approx(0.0, abs=1e-6)
        # a code away from the characterisation's: cube 20 codes at T0 code 50
        x = 0.615 + 1.9e-3 * (T - 27) - (0.60 + (50 - 64) * (0.64 - 0.60) / (trim.T0_ALT - 64))
        want = 0.7 + (15.0 + 20 / 64 * 30.0) * synthetic_cube(2.0 * x, ratio)
        assert c.vctrl((256, 0, 20, 50)) == pytest.approx(want, abs=1e-9)
    # one cube for both halves reads a ratio-2.9 generator wrong by tens of millivolts at -40 C
    bent = synthetic_chain(2.9)
    assert trim.fit(bent.lin_pos**3, bent.parts["cub"] - bent.parts["base"]) != pytest.approx(30.0, rel=0.1)


def test_search_finds_codes_that_null_a_known_drift():
    c = synthetic_chain()
    xt = xtal.crystal()
    true = (300, 512 + 40, 20, 50)
    # a crystal whose drift these codes cancel exactly: f(T) = 12.8 MHz at the codes' load
    load = trim.cl_at(c.cl["low"], c.vctrl(true))
    fs = 12.8e6 / (1 + xt["c1"] / (2 * (xt["c0"] + load)))
    fake = dict(xt, a1=0.0, a2=0.0, a3=0.0, fs0=1.0)
    orig = xtal.fs
    try:
        xtal.fs = lambda temp, x, arcmin=None: fs
        target = trim.target_vctrl(c.cl["low"], xtal.load_for(xtal.F_NOM, fs))
        err, codes = trim.search(c, "low", fake, target)
    finally:
        xtal.fs = orig
    assert err < 0.05
    # the line's sign and the cube are found (a swapped sign reads hundreds of ppm)
    assert codes[1] >> 9 == 1
    assert abs(codes[2] - 20) <= 2


def test_dc_reader_garbled_short_or_wrong_temperatures_fail(tmp_path):
    temps = [-40.0, 22.5, 85.0]
    good = tmp_path / "dc.txt"
    good.write_text("".join(f"{t} {0.5 + i * 0.1} 0.6\n" for i, t in enumerate(temps)))
    vc, vts = macro.read_dc(str(good), 1, temps)
    assert vc[0] == pytest.approx([0.5, 0.6, 0.7])
    with pytest.raises(RuntimeError, match="wrote no"):
        macro.read_dc(str(tmp_path / "none.txt"), 1, temps)
    with pytest.raises(RuntimeError, match="expected"):
        macro.read_dc(str(good), 2, temps)
    bad = tmp_path / "bad.txt"
    bad.write_text("-40 0.5 0.6\n22.5 x 0.6\n85 0.7 0.6\n")
    with pytest.raises(RuntimeError, match="not numbers"):
        macro.read_dc(str(bad), 1, temps)
    bad.write_text("-40 0.5 0.6\n20 0.6 0.6\n85 0.7 0.6\n")
    with pytest.raises(RuntimeError, match="temperatures"):
        macro.read_dc(str(bad), 1, temps)


START = dict(amp_ss_low=0.054, amp_sq_low=0.0077, duty_low=0.48, amp_ss_high=0.057, amp_sq_high=0.0077,
             duty_high=0.47)


def ideal_generator():
    """Parts of an ideal generator at the model bench's codes: x = VTS - VT0, VT0 = 0.70 V - 1.4 mV
    a TRIM_T0 code; rest 0.65 V with the fixed units' cube; line 4 V/V and the negative 4.2 V/V;
    32 fixed cube units and 0.5 V/V^3 a unit; offset 1.7 mV a code."""
    vts = 0.615 + 1.9e-3 * (T - 27)
    codes = model_bench.generator_codes()
    parts = {}
    for name, (ofs, lin, cub, t0) in codes.items():
        x = vts - (0.70 - 1.4e-3 * t0)
        line = 4.0 * x if lin >> 9 == 0 else -4.2 * x
        parts[name] = 0.65 + 1.7e-3 * (ofs - 256) + (lin & 511) / 256 * line + (32 + cub) * 0.5 * x**3
    return vts, parts


def ideal_vctrl(vts, codes):
    ofs, lin, cub, t0 = codes
    x = vts - (0.70 - 1.4e-3 * t0)
    line = 4.0 * x if lin >> 9 == 0 else -4.2 * x
    return 0.65 + 1.7e-3 * (ofs - 256) + (lin & 511) / 256 * line + (32 + cub) * 0.5 * x**3


def test_generator_tables_known_parts():
    vts, parts = ideal_generator()
    gen = model_bench.generator_tables(parts)
    j = model_bench.T0_GRID.index(64)
    x = vts - (0.70 - 1.4e-3 * 64)
    assert gen["gen_ofs"] == pytest.approx(np.full(len(T), 1.7e-3 * 128))
    assert gen["gen_line_pos"][:, j] == pytest.approx(4.0 * x)
    # the negative line keeps its own sign and slope
    assert gen["gen_line_neg"][:, j] == pytest.approx(-4.2 * x)
    assert gen["gen_cube"][:, j] == pytest.approx(64 * 0.5 * x**3)
    assert gen["gen_rest"][:, j] == pytest.approx(0.65 + 32 * 0.5 * x**3)
    assert gen["gen_rest"].shape == (len(T), len(model_bench.T0_GRID))


def test_characterise_reads_the_trims_parts_and_runs_the_rest(monkeypatch):
    vts, parts = ideal_generator()
    codes = model_bench.generator_codes()
    by_code = {c: parts[name] for name, c in codes.items()}
    trim_parts = {name: by_code[(c["ofs"], c["lin"], c["cub"], c["t0"])]
                  for name, c in trim.CHARACTERISE.items() if (c["ofs"], c["lin"], c["cub"], c["t0"]) in by_code}
    asked = []

    def fake_vctrl(settings, name, temps=None):
        asked.extend((s["ofs"], s["lin"], s["cub"], s["t0"]) for s in settings)
        return np.array([by_code[(s["ofs"], s["lin"], s["cub"], s["t0"])] for s in settings]), None

    monkeypatch.setattr(model_bench.macro, "vctrl", fake_vctrl)
    chain = trim.Chain(trim_parts, {}, cap=4)
    got = model_bench.characterise(dict(chain=chain, cap=4))
    assert set(got) == set(codes)
    for name in codes:
        assert got[name] == pytest.approx(parts[name])
    # the trim's own codes are not simulated again, and nothing twice
    assert len(asked) == len(set(asked)) == len(set(codes.values())) - len(trim_parts)

    def broken(settings, name, temps=None):
        raise RuntimeError("model_parts: ngspice failed")
    monkeypatch.setattr(model_bench.macro, "vctrl", broken)
    with pytest.raises(RuntimeError):
        model_bench.characterise(dict(chain=chain, cap=4))


def test_model_reproduces_an_ideal_generator(tmp_path):
    """The model filled from an ideal generator's parts gives its VCTRL and f(T), at codes between the
    characterisation's, both signs of the line; and its f at given VCTRL."""
    import shutil
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the model cannot run")
    vts, parts = ideal_generator()
    gen = model_bench.generator_tables(parts)
    # CL quadratic in VCTRL, so the trim's look-up is exact
    v = np.array(trim.VC_TABLE)[:, None]
    cl = {"low": np.repeat(5e-12 + 3e-12 * v + 1e-12 * v**2, len(T), axis=1),
          "high": np.repeat(6e-12 + 2e-12 * v, len(T), axis=1)}
    chain = types.SimpleNamespace(cl=cl)
    xt = xtal.crystal()
    r = dict(chain=chain, xt=xt, vts=vts, cap=4)
    params = tmp_path / "params.txt"
    params.write_text(model_bench.parameters(r, {"low": 300.0, "high": 800.0}, gen, START))
    for rng, codes in (("low", (300, 512 + 40, 20, 50)), ("high", (200, 100, 60, 72))):
        want_v = np.clip(ideal_vctrl(vts, codes), 0.2, 1.2)
        want = xtal.ppm(xtal.pulled(xtal.fs(T, xt), trim.cl_at(cl[rng], want_v)))
        at_v = np.linspace(0.3, 1.1, len(T))
        f, vc, load = model_bench.model_curve(str(tmp_path), str(params), rng, 4, codes, at=(T, at_v))
        assert vc == pytest.approx(want_v, abs=2e-5)
        assert f == pytest.approx(want, abs=2e-3)
        assert load == pytest.approx(xtal.ppm(xtal.pulled(xtal.fs(T, xt), trim.cl_at(cl[rng], at_v))), abs=1e-4)


def test_squarer_threshold_known_answer_and_failures():
    amps = [0.004, 0.005, 0.006, 0.008, 0.010, 0.012]
    # toggles fully from 8 mV; a lone full count below a miss does not count
    assert model_bench.threshold(amps, [0, 16, 3, 16, 16, 16]) == 0.008
    assert model_bench.threshold(amps, [0, 0, 16, 16, 16, 16]) == 0.006
    with pytest.raises(RuntimeError, match="misses cycles"):
        model_bench.threshold(amps, [0, 0, 16, 16, 16, 12])
    with pytest.raises(RuntimeError, match="least amplitude"):
        model_bench.threshold(amps, [16] * 6)


def test_squarer_deck_repeats_the_bench_reading(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    deck = model_bench.squarer_deck(0.545, [0.01, 0.02, 0.05])
    assert "Vxs vxs 0 dc 0.545 sin(0.545 {amp} 12.8e6)" in deck
    assert deck.count("tran ") == 3 and deck.count("alterparam amp=") == 3
    assert 'echo "cycles_2 =' in deck and 'echo "duty_pct_0 =' in deck and 'echo "cycles =' not in deck
    assert "0.03 12.8e6)" not in deck
    bad = tmp_path / "sq_sense.sp"
    bad.write_text("title\nVdd vdd 0 1.8\n.control\ntran 1n 1u\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "ROOT", str(tmp_path.parent))
    (tmp_path.parent / "benches").mkdir(exist_ok=True)
    (tmp_path.parent / "benches" / "sq_sense.sp").write_text(bad.read_text())
    with pytest.raises(RuntimeError, match="no XS source"):
        model_bench.squarer_deck(0.545, [0.01])


def test_model_curve_garbled_vctrl_file_fails(tmp_path):
    vts, parts = ideal_generator()
    gen = model_bench.generator_tables(parts)
    v = np.array(trim.VC_TABLE)[:, None]
    cl = {rng: np.repeat(5e-12 + 3e-12 * v, len(T), axis=1) for rng in trim.RANGES}
    r = dict(chain=types.SimpleNamespace(cl=cl), xt=xtal.crystal(), vts=vts, cap=4)
    params = tmp_path / "params.txt"
    params.write_text(model_bench.parameters(r, {"low": 300.0, "high": 800.0}, gen, START))
    vvp = model_bench.compile_model(str(tmp_path))
    garbled = tmp_path / "vctrl.txt"
    garbled.write_text("-40 0.61\n-30 0.6x\n")
    run = subprocess.run(["vvp", "-n", vvp, f"+params={params}", "+range=0", "+cap=4", "+ofs=256", "+lin=0",
                          "+cub=0", "+t0=64", f"+vctrl_file={garbled}"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "line 2 is not 'temperature vctrl'" in run.stdout + run.stderr
    bad = tmp_path / "bad.txt"
    bad.write_text(params.read_text().replace("gen_ofs_codes 128", "gen_ofs_codes 128 codes"))
    with pytest.raises(RuntimeError, match="the model run failed"):
        model_bench.model_curve(str(tmp_path), str(bad), "low", 4, (256, 0, 0, 64))


def test_half_step_from_windows():
    # windows whose centres sit 20 ppm apart, higher codes lower: half a step is +10 ppm
    xt = xtal.crystal()
    f27 = xtal.fs(27.0, xt)
    centres = [100.0 - 20.0 * c for c in range(8)]
    windows = [[xtal.load_for(xtal.F_NOM * (1 + (p + d) * 1e-6), f27) for d in (-30.0, 0.0, 30.0)] for p in centres]
    assert trim.half_step_ppm(xt, windows) == pytest.approx(10.0, abs=0.05)
    # steps of unequal size: the mean, and the sign follows the order of the codes
    centres = [100.0 - 10.0 * c - 2.0 * c * c for c in range(8)]
    windows = [[xtal.load_for(xtal.F_NOM * (1 + p * 1e-6), f27)] for p in centres]
    assert trim.half_step_ppm(xt, windows) == pytest.approx(0.5 * (10.0 + 2.0 * 7), abs=0.05)
    assert trim.half_step_ppm(xt, windows[::-1]) == pytest.approx(-0.5 * (10.0 + 2.0 * 7), abs=0.05)


def test_half_step_garbled_windows_fail():
    xt = xtal.crystal()
    with pytest.raises(ValueError, match="load"):
        trim.half_step_ppm(xt, [[-1e-12], [5e-12]])
    with pytest.raises(ValueError, match="load"):
        trim.half_step_ppm(xt, [[float("nan")], [5e-12]])
    with pytest.raises(ValueError, match="two windows"):
        trim.half_step_ppm(xt, [[5e-12]])


def test_correct_reads_a_verified_pass_into_the_model():
    c = synthetic_chain()
    xt = xtal.crystal()
    codes = (300, 512 + 40, 20, 50)
    v = c.vctrl(codes) + 0.01 + 0.001 * np.arange(len(T))
    model = xtal.ppm(xtal.pulled(xtal.fs(T, xt), trim.cl_at(c.cl["low"], v)))
    # measured curves: the model's at the measured VCTRL, then 0.5 ppm up at 1.62 V and 0.3 down at 1.98 V
    curves = {1.62: model + 0.5, 1.80: model.copy(), 1.98: model - 0.3}
    c.correct("low", codes, xt, {"vctrl_1.8": v, "curves": curves})
    assert c.vctrl(codes) == pytest.approx(v, abs=1e-12)
    worst = max(float(np.max(np.abs(curves[s]))) for s in trim.VDDS)
    assert trim.error_ppm(c, "low", codes, xt) == pytest.approx(worst, abs=1e-9)
    # a second pass at the same codes changes nothing (the VCTRL offset is not counted twice)
    c.correct("low", codes, xt, {"vctrl_1.8": v, "curves": curves})
    assert trim.error_ppm(c, "low", codes, xt) == pytest.approx(worst, abs=1e-9)


def test_search_never_returns_a_verified_code():
    c = synthetic_chain()
    xt = xtal.crystal()
    target = np.full(len(T), 0.7)
    _, codes = trim.search(c, "low", xt, target)
    near = (codes[0] + 1,) + codes[1:]
    error, other = trim.search(c, "low", xt, target, around=codes, exclude={codes, near})
    assert other not in (codes, near)
    assert np.isfinite(error)


def test_keep_takes_the_least_error_at_the_worst_supply():
    a = (1.9, 1, (1, 0, 0, 0), {})
    b = (2.2, 2, (2, 0, 0, 0), {})
    assert trim.keep([a, b])[2] == (1, 0, 0, 0)
    assert trim.keep([b, a])[2] == (1, 0, 0, 0)
    with pytest.raises(ValueError, match="no verified pass"):
        trim.keep([])


def windows_for(centres):
    """27 C windows over VC_WINDOW: the plane table's loads, each code moved by its centre in pF."""
    v = np.array(trim.VC_WINDOW)
    return [list(5e-12 + 3e-12 * v + d) for d in centres]


def test_moved_table_known_shift():
    table = plane(3e-12)
    windows = windows_for([0.0, 0.4e-12, 0.9e-12])
    moved = trim.moved_table(table, windows, 1, 2)
    assert moved == pytest.approx(table + 0.5e-12, rel=1e-12)
    assert trim.moved_table(table, windows, 2, 0) == pytest.approx(table - 0.9e-12, rel=1e-12)


def test_rank_coarse_takes_only_windows_that_hold_the_load():
    c = synthetic_chain()
    c.cl["high"] = plane(3e-12)
    xt = xtal.crystal()
    # windows span 5.6..8.6 pF moved by the centre: a need of 6.2..7.4 pF fits codes 0 and 1 only
    windows = windows_for([0.0, 0.5e-12, 1.5e-12])
    need = np.linspace(6.2e-12, 7.4e-12, len(T))
    ranking = trim.rank_coarse(c, windows, 0, need, xt)
    assert sorted(code for _, code in ranking) == [0, 1]
    # each code's error is that of a search on its moved table
    for e, code in ranking:
        table = trim.moved_table(c.cl["low"], windows, 0, code)
        moved = trim.Chain(c.parts, {"low": table, "high": table}, code)
        assert e == pytest.approx(trim.search(moved, "low", xt, trim.target_vctrl(table, need))[0])
    with pytest.raises(ValueError, match="no coarse window"):
        trim.rank_coarse(c, windows, 0, np.linspace(4e-12, 9e-12, len(T)), xt)
