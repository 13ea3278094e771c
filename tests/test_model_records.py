"""Tests of the model records: the bench log's reader, start-up, RDY_SEL and the code steps."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_records as mr  # noqa: E402

LOG = """trim: TRIM_CAP 4 first
trim: TRIM_CAP 3: predicted 0.500 ppm (table moved by the 27 C windows)
trim: TRIM_CAP 3
trim: low range: codes ofs 300 lin 612 cub 40 t0 70, predicted 0.300 ppm
trim: low range: error 0.900 ppm at 1.62 V, 0.800 ppm at 1.8 V, 0.700 ppm at 1.98 V
trim: low range, corrected at pass 1: codes ofs 301 lin 100 cub 41 t0 71, predicted 0.200 ppm
trim: low range: error 0.400 ppm at 1.62 V, 0.600 ppm at 1.8 V, 0.500 ppm at 1.98 V
trim: low range: the codes of pass 2 are kept
trim: low range at 1.80 V, -40.00 C: +0.5000 ppm
trim: low range at 1.80 V,  27.00 C: +0.1000 ppm
trim: low range at 1.80 V,  85.00 C: -0.2500 ppm
trim: high range: codes ofs 200 lin 5 cub 60 t0 50, predicted 0.300 ppm
trim: high range: error 0.300 ppm at 1.62 V, 0.200 ppm at 1.8 V, 0.100 ppm at 1.98 V
trim: high range: the codes of pass 1 are kept
trim: high range at 1.80 V, -40.00 C: +0.1000 ppm
trim: high range at 1.80 V,  85.00 C: +0.2000 ppm
model: low range, -40.00 C: model +0.6000 ppm, transistors +0.5000 ppm
model: low range,  27.00 C: model +0.2000 ppm, transistors +0.1000 ppm
model: low range,  85.00 C: model -0.2000 ppm, transistors -0.2500 ppm
model: high range, -40.00 C: model +0.3000 ppm, transistors +0.1000 ppm
model: high range,  85.00 C: model +0.2000 ppm, transistors +0.2000 ppm
dev_low_ppm = 0.1
dev_high_ppm = 0.2
dev_ppm = 0.2
"""


def test_bench_log_codes_curves_and_figures():
    r = mr.read_bench_log(LOG)
    assert r["cap"] == 3
    # pass 2 of the low range; a line code of 512 + 100 reads -100, 100 reads +100
    assert r["codes"]["low"] == (301, 100, 41, 71)
    assert r["codes"]["high"] == (200, 5, 60, 50)
    assert mr.read_bench_log(LOG.replace("pass 2 are", "pass 1 are"))["codes"]["low"] == (300, -100, 40, 70)
    assert r["transistors"]["low"].tolist() == [[-40.0, 0.5], [27.0, 0.1], [85.0, -0.25]]
    assert r["model"]["high"][:, 1].tolist() == [0.3, 0.2]
    assert r["dev"] == {"dev_low_ppm": 0.1, "dev_high_ppm": 0.2, "dev_ppm": 0.2}
    # the kept pass's worst supply: pass 2 of the low range at 1.80 V, not pass 1's 0.9 at 1.62 V
    assert r["error"] == {"low": 0.6, "high": 0.3}


@pytest.mark.parametrize("broken, message", [
    ("trim: TRIM_CAP 3\n", "did not finish"),
    ("trim: low range: the codes of pass 2 are kept\n", "kept codes"),
    ("dev_ppm = 0.2\n", "dev_ppm"),
    ("trim: low range at 1.80 V,  85.00 C: -0.2500 ppm\n", "trim points"),
])
def test_bench_log_missing_parts_fail(broken, message):
    with pytest.raises(ValueError, match=message):
        mr.read_bench_log(LOG.replace(broken, ""))


def test_bench_log_garbled_fails():
    with pytest.raises(ValueError, match="not a whole number"):
        mr.read_bench_log(LOG.replace("pass 2 are", "pass two are"))
    with pytest.raises(ValueError, match="outside their pins"):
        mr.read_bench_log(LOG.replace("ofs 301", "ofs 601"))
    with pytest.raises(ValueError, match="keeps pass 3"):
        mr.read_bench_log(LOG.replace("pass 2 are", "pass 3 are"))
    with pytest.raises(ValueError, match="not a number"):
        mr.read_bench_log(LOG.replace("dev_ppm = 0.2", "dev_ppm = 0.2.1"))
    with pytest.raises(ValueError, match="not a number"):
        mr.read_bench_log(LOG.replace("error 0.400 ppm", "error 0.4O0 ppm"))
    with pytest.raises(ValueError, match="no error of pass 2"):
        mr.read_bench_log(LOG.replace("error 0.400 ppm at 1.62 V", "error at 1.62 V"))


def growth(tau, start=1e-6, threshold=0.05, regulated=0.15, approach=0.0, t_end_taus=30, step_ns=100):
    """An envelope growing as exp(t/tau), held at `regulated` (or reaching it with its own time constant)."""
    t = np.arange(0, t_end_taus * tau * 1e9, step_ns)
    env = np.minimum(start * np.exp(t * 1e-9 / tau), regulated)
    if approach:
        t_hit = tau * math.log(regulated / start) * 1e9
        env = np.where(t > t_hit, regulated * (1 - 0.2 * np.exp(-(t - t_hit) * 1e-9 / approach)), env)
    f = 12.8e6
    t_sq = tau * math.log(threshold / start)
    edges = np.where(t * 1e-9 >= t_sq, (t * 1e-9 - t_sq) * f + 1, 0).astype(int)
    return t, env, edges


def test_start_up_known_answer():
    tau = 100e-6
    t, env, edges = growth(tau)
    s = mr.start_up(t, env, edges, tau, 12.8e6)
    # threshold at tau ln(5e4) = 1.082 ms; held at 0.15 from tau ln(1.5e5) = 1.192 ms, before
    # 4.6 tau past the threshold (1.542 ms), which sets the settling
    assert s["t_sq_s"] == pytest.approx(tau * math.log(5e4), abs=2e-7)
    assert s["amp_sq"] == pytest.approx(0.05, rel=2e-3)
    assert s["regulated"] == pytest.approx(0.15)
    assert s["t_band_s"] == pytest.approx(tau * math.log(0.1485e6), abs=2e-7)
    assert s["t_settle_s"] == pytest.approx(tau * (math.log(5e4) + 4.6), abs=2e-7)
    assert s["ckraw_settle"] == pytest.approx(4.6 * tau * 12.8e6, abs=3)
    assert s["cycles_settle"] == pytest.approx(s["t_settle_s"] * 12.8e6)
    # 5888 CKRAW cycles: 2^13 covers them, 2^12 does not
    assert s["rdy_sel"] == 9


def test_start_up_slow_approach_sets_the_settling():
    tau = 100e-6
    t, env, edges = growth(tau, approach=200e-6, t_end_taus=60)
    s = mr.start_up(t, env, edges, tau, 12.8e6)
    # 20 % below, closing with 200 us: inside 1 % after 200 us ln(20) = 0.599 ms past the hit
    assert s["t_settle_s"] == pytest.approx(tau * math.log(1.5e5) + 200e-6 * math.log(20), abs=2e-7)
    assert s["t_settle_s"] > s["t_sq_s"] + 4.6 * tau


def test_start_up_without_clock_or_settling_fails():
    tau = 100e-6
    t, env, edges = growth(tau)
    with pytest.raises(ValueError, match="never toggled"):
        mr.start_up(t, env, 0 * edges, tau, 12.8e6)
    t, env, edges = growth(tau, t_end_taus=12.5)
    with pytest.raises(ValueError, match="not settled"):
        mr.start_up(t, env, edges, tau, 12.8e6)
    with pytest.raises(ValueError, match="out of order"):
        mr.start_up(t[::-1], env, edges, tau, 12.8e6)


def test_least_rdy_sel():
    assert [mr.least_rdy_sel(n) for n in (0, 16, 17, 8192, 8193, 2**19)] == [0, 0, 1, 9, 10, 15]
    with pytest.raises(ValueError, match="exceed"):
        mr.least_rdy_sel(2**19 + 1)
    with pytest.raises(ValueError):
        mr.least_rdy_sel(float("nan"))


def test_code_steps_known_answer_and_span():
    values = np.arange(0, 100)
    vctrl = 0.1 + 0.012 * values          # inside 0.2..1.2 V from code 9 to 91
    ppm = -0.15 * values
    s = mr.code_steps(values, vctrl, ppm)
    assert (s["first"], s["last"]) == (9, 91)
    assert s["mean"] == pytest.approx(0.15) and s["largest"] == pytest.approx(0.15)
    assert s["span"] == pytest.approx(0.15 * 82)
    assert s["against"] == []
    # one step up in a falling code: found at its code, the largest step is the jump down after it
    bumped = ppm.copy()
    bumped[50:] += 0.2
    bumped[51:] -= 0.5
    s = mr.code_steps(values, vctrl, bumped)
    assert s["against"] == [50]
    assert s["against_largest"] == pytest.approx(0.05)
    assert s["largest"] == pytest.approx(0.65)
    assert mr.code_steps(values, 0 * vctrl, ppm) is None
    with pytest.raises(ValueError):
        mr.code_steps(values[:1], vctrl[:1], ppm[:1])


def sweep_text(slopes, temps=(-40.0, 85.0, 27.0)):
    lines = []
    for t, slope in zip(temps, slopes):
        lines += [f"sweep ofs {v} {t:.4f} {0.2 + 0.01 * (v + 1):.6f} {slope * v:.6f}" for v in range(50)]
    return "\n".join(lines) + "\n"


def test_code_table_picks_the_worst_temperature_in_both_orders():
    for slopes, at in (((0.1, 0.3, 0.2), 85.0), ((0.3, 0.1, 0.2), -40.0)):
        at27, worst = mr.code_table(mr.read_sweep(sweep_text(slopes)), "ofs", 49)
        assert at27["largest"] == pytest.approx(0.2, abs=1e-5)
        assert worst["trimmed"] == pytest.approx(0.3, abs=1e-5)
        assert worst["largest"] == pytest.approx(0.3, abs=1e-5) and worst["at"] == at
        assert worst["mean"] == pytest.approx(0.2, abs=1e-5)


def test_sweep_garbled_or_missing_fails():
    with pytest.raises(ValueError, match="no points"):
        mr.read_sweep("")
    text = sweep_text((0.1, 0.3, 0.2))
    with pytest.raises(ValueError, match="whole grid"):
        mr.read_sweep(text.replace("sweep ofs 7 85.0000", "sweep lin 7 85.0000"))
    with pytest.raises(ValueError, match="not a number"):
        mr.read_sweep(text.replace("sweep ofs 7 85.0000 0.280000", "sweep ofs 7 85.0000 0.2.0"))


def test_step_at_the_trimmed_code():
    values = np.arange(10)
    ppm = np.array([0.1 * values, 0.3 * values ** 2])
    # from code 3 to 4: 0.1 and 0.3 (16 - 9) = 2.1; at the last code, the step below it
    assert mr.step_at(values, ppm, 3).tolist() == pytest.approx([0.1, 2.1])
    assert mr.step_at(values, ppm, 9).tolist() == pytest.approx([0.1, 0.3 * 17])
    with pytest.raises(ValueError, match="not in the sweep"):
        mr.step_at(values, ppm, 12)


def test_cap_codes_in_a_parameter_file():
    text = "cl_low_c4[0][0] 1e-12\ncl_low_c4[0][1] 1e-12\ncl_high_c4[0][0] 1e-12\ncl_low_c7[0][0] 1e-12\n"
    assert mr.cap_codes(text, "low") == [4, 7]
    assert mr.cap_codes(text, "high") == [4]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The records bench on tests/cases/model_linear.txt, with the high range's table added."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the records bench cannot run")
    work = tmp_path_factory.mktemp("records")
    text = open(os.path.join(HERE, "cases", "model_linear.txt")).read()
    high = [ln.replace("cl_low_c0", "cl_high_c0") for ln in text.splitlines() if ln.startswith("cl_low_c0")]
    params = work / "params.txt"
    params.write_text(text + "\n".join(high) + "\n")
    return mr.compile_bench(str(work)), str(params)


def test_bench_start_up_matches_the_time_constant(bench):
    vvp, params = bench
    # Rn 300 and 800 ohm against R1 50 and 140 ohm; L1 = 1 / (w^2 C1) at the series resonance,
    # 12.8 MHz into CL_spec 7 pF
    fs = 12.8e6 / (1 + 6e-15 / (2 * (2.5e-12 + 7e-12)))
    l1 = 1 / ((2 * math.pi * fs) ** 2 * 6e-15)
    # amp_sq 0.05 (low) and 0.04 (high) from amp_start 1e-6
    for rng, rn, r1, amp_sq in (("low", 300, 50, 0.05), ("high", 800, 140, 0.04)):
        samples, figs = mr.read_start(mr.simulate(vvp[rng], params, (350, -100, 40, 20), 0, "+mode=start",
                                                  "+taus=20", "+sample_ns=1000", "+rdy=9"))
        tau = 2 * l1 / (rn - r1)
        assert figs["tau_s"] == pytest.approx(tau, rel=1e-6)
        s = mr.start_up(samples[:, 0], samples[:, 1], samples[:, 2], figs["tau_s"], samples[-1, 4])
        assert s["t_sq_s"] == pytest.approx(tau * math.log(amp_sq / 1e-6), abs=1.5e-6)
        # READY after 2^13 counted cycles and the synchroniser's few
        assert (figs["ready_ns"] * 1e-9 - s["t_sq_s"]) * 12.8e6 == pytest.approx(8192, abs=8)


def test_bench_sweep_reads_the_line_code(bench):
    vvp, params = bench
    sweep = mr.read_sweep(mr.simulate(vvp["low"], params, (350, -100, 40, 20), 0, "+mode=sweep", "+temps=3",
                                      "+capmask=1"))
    values, temps, vctrl, ppm = sweep["lin"]
    assert list(temps) == [-40.0, 22.5, 85.0, 27.0] and len(values) == 1023
    # VCTRL moves 3 mV/code (negative half) and 2 mV/code times x = VTS - VT0 = 0.11 + 0.002 T - ... at 27 C
    x = 0.47 + 0.002 * 27 - (0.45 + 2e-3 * 20)
    assert vctrl[3, 600] - vctrl[3, 599] == pytest.approx(2e-3 * x, rel=1e-4)
    assert vctrl[3, 100] - vctrl[3, 99] == pytest.approx(3e-3 * x, rel=1e-4)
    with pytest.raises(RuntimeError, match="failed"):
        mr.simulate(vvp["low"], params, (350, -100, 40, 20), 0, "+mode=nothing")
