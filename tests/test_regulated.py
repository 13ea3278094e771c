"""Tests of the regulated runs' measurements: swing, CLK_OUT's duty and rises, drift, the picks."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import envelope  # noqa: E402
import osc  # noqa: E402

F = envelope.F_NOM
VDD = 1.8


def uneven(cycles, points=200, seed=3):
    """Time points of `cycles` periods, about `points` a cycle, unevenly spaced."""
    rng = np.random.default_rng(seed)
    # a fifth more steps than the run needs, so that no gap is left at its end
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, cycles * points * 6 // 5) / (F * points))))
    t = t[t < cycles / F]
    return np.append(t, cycles / F)


def square(t, duty=0.5, stop=None, high_after=True, f=F):
    """A 0 to VDD clock of the given duty with 0.3 ns edges; after `stop` it holds high or low."""
    # signed distance in periods to the nearer edge, positive while high; rises at 0.1 of each period
    phase = (t * f - 0.1) % 1.0
    d = np.where(phase < (1 + duty) / 2, np.minimum(phase, duty - phase), phase - 1)
    y = np.clip(d / (0.3e-9 * f) + 0.5, 0, 1) * VDD
    if stop is not None:
        y = np.where(t > stop, VDD if high_after else 0.0, y)
    return y


def write_run(path, t, waves):
    """A wrdata file of osc.COLUMNS: rows of (t, y) pairs."""
    cols = []
    for c in osc.COLUMNS:
        cols += [t, waves[c]]
    np.savetxt(path, np.column_stack(cols))


def regulated_waves(t, sigma=0.0, duty=0.4):
    """A regulated run: motional 2 uA at 50 ohm growing at sigma /s, XI 80 mV and XS 30 mV of
    amplitude, 100 uA from the supply, VBS rising 10 mV over 100 cycles."""
    w = 2 * math.pi * F * (1 + 200e-6)
    return {"motional": 50 * 2e-6 * np.exp(sigma * t) * np.sin(w * t),
            "clock": square(t, duty),
            "idd": np.full_like(t, -100e-6),
            "vbs": 0.50 + 0.01 * t * F / 100,
            "xi": 0.9 + 0.08 * np.sin(w * t + 0.3),
            "xs": 0.6 + 0.03 * np.sin(w * t + 2.0) + 0.004 * np.sin(2 * w * t)}


def test_swing_of_a_sine_is_twice_its_amplitude():
    t = uneven(40)
    y = 0.6 + 0.1 * np.sin(2 * math.pi * F * (1 + 300e-6) * t + 1.1)
    assert envelope.swing(t, y, 10, 30) == pytest.approx(0.2, rel=1e-3)
    assert envelope.swing(t, 2 * y, 10, 30) == pytest.approx(0.4, rel=1e-3)


def test_swing_outside_the_run_fails():
    t = uneven(40)
    y = np.sin(2 * math.pi * F * t)
    with pytest.raises(ValueError, match="outside"):
        envelope.swing(t, y, 20, 30)
    with pytest.raises(ValueError, match="outside"):
        envelope.swing(t, y, -1, 5)


def test_average_of_a_ramp_and_outside():
    t = uneven(10)
    assert envelope.average(t, 3 * t * F, 2 / F, 6 / F) == pytest.approx(12.0, rel=1e-9)
    with pytest.raises(ValueError, match="outside"):
        envelope.average(t, t, 2 / F, 11 / F)


def test_rises_of_a_running_clock():
    t = uneven(60)
    assert envelope.rises(t, square(t), VDD / 2, 30 / F, 20) == 20
    # at half the frequency: half the rises
    assert envelope.rises(t, square(t, f=F / 2), VDD / 2, 30 / F, 20) == 10


@pytest.mark.parametrize("high_after", [True, False])
def test_rises_of_a_clock_that_stops(high_after):
    t = uneven(60)
    # seven whole cycles after cycle 30, then held: seven rises whichever level it holds; falls
    # counted in their place would read six when it stops high
    y = square(t, stop=(37 + 0.3) / F, high_after=high_after)
    assert envelope.rises(t, y, VDD / 2, 30 / F, 20) == 7
    # stuck from before the window: none
    y = square(t, stop=20.3 / F, high_after=high_after)
    assert envelope.rises(t, y, VDD / 2, 30 / F, 20) == 0


def test_rises_window_outside_fails():
    t = uneven(40)
    with pytest.raises(ValueError, match="outside"):
        envelope.rises(t, square(t), VDD / 2, 20 / F, 20)


def test_regulated_run_known_answers(tmp_path):
    t = uneven(osc.REG_CYCLES)
    sigma = 2000.0
    path = tmp_path / "run.txt"
    write_run(path, t, regulated_waves(t, sigma))
    m = osc.measure_regulated(str(path), "low", VDD)
    assert m["xi_mvpp"] == pytest.approx(160, rel=2e-3)
    # 30 mV of fundamental with 4 mV of second harmonic at this phase
    ph = np.linspace(0, 2 * math.pi, 100001)
    want_xs = np.ptp(0.03 * np.sin(ph + 2.0) + 0.004 * np.sin(2 * ph)) * 1e3
    assert m["xs_mvpp"] == pytest.approx(want_xs, rel=2e-3)
    assert m["duty_pct"] == pytest.approx(40, abs=0.2)
    assert m["idd_ua"] == pytest.approx(100, rel=1e-6)
    assert m["im_ua"] == pytest.approx(2 * np.mean(np.exp(sigma * (np.arange(70, 100) + 0.5) / F)), rel=2e-3)
    late = np.mean(np.exp(sigma * (np.arange(70, 100) + 0.5) / F))
    early = np.mean(np.exp(sigma * (np.arange(25, 55) + 0.5) / F))
    assert m["env"] == pytest.approx(late / early, rel=2e-4)
    # VBS rises 0.1 mV a cycle; the windows' centres lie 45 cycles apart
    assert m["vbs_move_mv"] == pytest.approx(4.5, rel=1e-3)


def test_regulated_run_decay_and_inverted_clock(tmp_path):
    t = uneven(osc.REG_CYCLES)
    waves = regulated_waves(t, -2000.0)
    waves["clock"] = VDD - waves["clock"]
    waves["vbs"] = waves["vbs"][::-1]
    path = tmp_path / "run.txt"
    write_run(path, t, waves)
    m = osc.measure_regulated(str(path), "low", VDD)
    assert m["env"] < 0.995
    assert m["duty_pct"] == pytest.approx(60, abs=0.2)
    assert m["vbs_move_mv"] == pytest.approx(-4.5, rel=1e-3)


def test_regulated_run_missing_short_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        osc.measure_regulated(str(tmp_path / "absent.txt"), "low", VDD)
    t = uneven(60)
    write_run(tmp_path / "short.txt", t, regulated_waves(t))
    with pytest.raises(ValueError, match="outside"):
        osc.measure_regulated(str(tmp_path / "short.txt"), "low", VDD)
    t = uneven(osc.REG_CYCLES)
    write_run(tmp_path / "bad.txt", t, regulated_waves(t))
    lines = (tmp_path / "bad.txt").read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0]
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="expected 12 numbers"):
        osc.measure_regulated(str(tmp_path / "bad.txt"), "low", VDD)


def test_regulated_run_without_oscillation_fails(tmp_path):
    t = uneven(osc.REG_CYCLES)
    waves = regulated_waves(t)
    waves["motional"] = np.zeros_like(t)
    write_run(tmp_path / "still.txt", t, waves)
    with pytest.raises(ValueError, match="no oscillation"):
        osc.measure_regulated(str(tmp_path / "still.txt"), "low", VDD)


def row(xi, xs, duty):
    return {"xi_mvpp": xi, "xs_mvpp": xs, "duty_pct": duty}


def test_picks_the_worst_in_both_orders():
    a, b = row(170.0, 95.0, 47.0), row(240.0, 60.0, 51.5)
    for rows in ([a, b], [b, a]):
        p = osc.picks(rows)
        assert p["xi_reg_max_mvpp"] == 240.0
        assert p["xs_reg_min_mvpp"] == 60.0
        assert p["duty_pct"] == 47.0
    # the duty farther from 50 on the other side
    c = row(100.0, 100.0, 54.0)
    assert osc.picks([a, c])["duty_pct"] == 54.0
    assert osc.picks([c, a])["duty_pct"] == 54.0


def test_picks_of_nothing_or_nan_fail():
    with pytest.raises(ValueError, match="no regulated run"):
        osc.picks([])
    with pytest.raises(ValueError, match="xs_mvpp"):
        osc.picks([row(170.0, float("nan"), 50.0)])
