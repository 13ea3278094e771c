"""Sustaining points by the secant against the full grid."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import xoac  # noqa: E402
import xtal  # noqa: E402


def network(b, k):
    """An ideal network: Rn saturating in k from a negative offset, as the sustaining circuit's does, its
    load moving with k, both moving with VCTRL and T."""
    gain = 1400.0 * (1 + 0.4 * b["vctrl"]) * (1 - 0.002 * (b.get("temp", 27.0) - 27.0))
    rn = gain * k / (1 + k / 0.3) - 130.0
    cl = 9e-12 * (1 - 0.05 * b["vctrl"]) + 0.15e-12 * np.log(k)
    return rn, cl


def exact(b):
    """k where the network's Rn = R1, solved in closed form, and its load there."""
    gain, r1 = (network(b, 1.0)[0] + 130.0) * (1 + 1 / 0.3), xoac.R1[b["rng"]] + 130.0
    k = r1 / (gain - r1 / 0.3)
    return k, network(b, k)[1]


class Counter:
    def __init__(self, shift=None):
        self.points = 0
        self.runs = []
        self.shift = shift or (lambda b: 1.0)

    def __call__(self, points, name, folder):
        self.points += len(points)
        self.runs.append(name)
        rn, cl = zip(*(network(p, p["k"] * self.shift(p)) for p in points))
        return np.array(rn), np.array(cl)


def table():
    return [dict(rng=r, vdd=1.8, tc=4, vctrl=v, temp=float(t))
            for r in ("low", "high") for v in (0.2, 0.45, 0.7) for t in np.linspace(-40, 85, 14)]


def ppm_apart(c0, c1):
    return abs(xtal.ppm(xtal.pulled(xtal.F_NOM, c0)) - xtal.ppm(xtal.pulled(xtal.F_NOM, c1)))


def test_secant_meets_the_exact_point():
    bases = table()
    secant = Counter()
    got = xoac.sustaining_part(bases, "t", ".", runner=secant)
    for b, (c, f, k) in zip(bases, got):
        k0, c0 = exact(b)
        assert k == pytest.approx(k0, rel=1e-3)
        assert ppm_apart(c, c0) < 0.01
        assert f == pytest.approx(xtal.pulled(xtal.F_NOM, c), rel=1e-12)
    # at most two fifths of the grid's 16 scales a base
    assert secant.points * 5 <= 2 * 16 * len(bases)


def test_a_far_guess_is_searched_again():
    bases = table()
    # every base at 85 C needs a third of the scale its neighbours suggest
    far = Counter(shift=lambda p: 3.0 if p["temp"] == 85.0 else 1.0)
    got = xoac.sustaining_part(bases, "t", ".", runner=far)
    for b, (c, _, k) in zip(bases, got):
        k0, c0 = exact(b)
        if b["temp"] == 85.0:
            k0 /= 3
        assert k == pytest.approx(k0, rel=1e-3)
        assert ppm_apart(c, c0) < 0.01


def test_guess_follows_a_line_in_one_setting():
    bases = [dict(rng="low", vdd=1.8, tc=4, vctrl=0.2, temp=float(t)) for t in (0.0, 10.0, 20.0, 30.0)]
    # log k linear in temperature through the anchors at 0 and 10 C
    assert xoac.guess_scale(bases, [0, 1], [0.1, 0.2], 3) == pytest.approx(0.8)
    assert xoac.guess_scale(bases, [1, 0], [0.2, 0.1], 3) == pytest.approx(0.8)


def test_no_crossing_fails_clearly():
    bases = [dict(rng="low", vdd=1.8, tc=4, vctrl=0.2, temp=float(t)) for t in range(10)]

    def dead(points, name, folder):
        return np.full(len(points), 10.0), np.full(len(points), 9e-12)

    with pytest.raises(ValueError, match="does not cross 50.0 ohm"):
        xoac.sustaining_part(bases, "t", ".", runner=dead)


def test_secant_reach_both_orders_and_a_falling_pair():
    tried = [(0.1, 20.0, 0.0), (0.2, 40.0, 0.0)]
    assert xoac.secant_reach(tried, 80.0) == pytest.approx(0.4)
    assert xoac.secant_reach(tried[::-1], 80.0) == pytest.approx(0.4)
    assert xoac.secant_reach([(0.1, 40.0, 0.0), (0.2, 20.0, 0.0)], 80.0) is None
