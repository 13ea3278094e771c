"""Tests of tools/envelope.py: known growth, both signs, absolute amplitude, duty, bad files."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import envelope  # noqa: E402

F = 12.8e6


def ringing(sigma, amplitude=1e-4, cycles=300, offset_ppm=330.0, seed=1):
    """A sine a little off 12.8 MHz whose envelope grows at sigma /s, on uneven time steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, cycles * 200) / (F * 200)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles / F]
    if t[-1] < cycles / F:
        t = np.append(t, cycles / F)
    f = F * (1 + offset_ppm * 1e-6)
    return t, amplitude * np.exp(sigma * t) * np.sin(2 * math.pi * f * t + 0.7)


@pytest.mark.parametrize("sigma", [4000.0, -1000.0])
def test_envelope_ratio_known_growth_and_decay(sigma):
    t, y = ringing(sigma)
    got = envelope.envelope_ratio(t, y, early=40, late=280)
    want = math.exp(sigma * 240 / F)
    # read to 0.1 % (the plan), here within 0.05 % with the frequency 330 ppm off
    assert got == pytest.approx(want, rel=5e-4)
    # a swapped sign of sigma would give the inverse, at least 1.5 % away
    assert abs(got - 1 / want) > 0.01


def test_cycle_amplitude_is_the_peak_amplitude():
    t, y = ringing(0.0, amplitude=2.5e-4)
    _, amps = envelope.cycle_amplitudes(t, y)
    assert len(amps) == 300
    assert amps.mean() == pytest.approx(2.5e-4, rel=1e-3)


def test_windows_too_close_or_outside_fail():
    t, y = ringing(0.0)
    with pytest.raises(ValueError, match="150 cycles"):
        envelope.envelope_ratio(t, y, early=100, late=200)
    with pytest.raises(ValueError, match="outside"):
        envelope.envelope_ratio(t, y, early=40, late=290)


def test_duty_of_a_known_square_wave():
    t = np.linspace(0, 20 / F, 20 * 400 + 1)
    phase = (t * F) % 1.0
    y = np.where(phase < 0.4, 1.8, 0.0)
    assert envelope.duty(t, y, 0.9, 0.0, 20 / F) == pytest.approx(0.40, abs=2e-3)
    assert envelope.duty(t, 1.8 - y, 0.9, 0.0, 20 / F) == pytest.approx(0.60, abs=2e-3)


def test_missing_empty_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        envelope.read_columns(str(tmp_path / "nope.txt"), 2)
    e = tmp_path / "empty.txt"
    e.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        envelope.read_columns(str(e), 2)
    g = tmp_path / "garbled.txt"
    g.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(ValueError, match="expected 4"):
        envelope.read_columns(str(g), 2)
    g.write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    with pytest.raises(ValueError, match="not numbers"):
        envelope.read_columns(str(g), 2)
    g.write_text("0 1 0 2\n0 1 0 2\n")
    with pytest.raises(ValueError, match="does not increase"):
        envelope.read_columns(str(g), 2)


def warped(offset_ppm, steps_per_cycle, cycles=200, seed=2):
    """A sine of a true frequency as trapezoidal steps integrate it: each step h advances the phase
    by 2 atan(w h / 2), not w h."""
    rng = np.random.default_rng(seed)
    w = 2 * math.pi * F * (1 + offset_ppm * 1e-6)
    steps = rng.uniform(0.8, 1.2, cycles * steps_per_cycle) / (F * steps_per_cycle)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    phase = np.concatenate(([0.0], np.cumsum(2 * np.arctan(w * steps / 2))))
    return t, 1e-4 * np.sin(phase + 0.3)


@pytest.mark.parametrize("offset_ppm", [+40.0, -25.0])
def test_frequency_corrected_for_warping(offset_ppm):
    t, y = warped(offset_ppm, 200)
    raw, corrected = envelope.frequency(t, y, first=20, count=150)
    true = F * (1 + offset_ppm * 1e-6)
    # raw reads about 85 ppm low at T/200 on these uneven steps (82 ppm for even ones); corrected
    # within 0.05 ppm; a correction of the wrong sign would miss by 170 ppm
    assert (raw / true - 1) * 1e6 == pytest.approx(-85.5, abs=1.0)
    assert (corrected / true - 1) * 1e6 == pytest.approx(0.0, abs=0.05)
    # half the step: raw a quarter as far off, corrected the same
    t, y = warped(offset_ppm, 400)
    raw2, corrected2 = envelope.frequency(t, y, first=20, count=150)
    assert (raw2 / true - 1) * 1e6 == pytest.approx(-21.4, abs=0.3)
    assert (corrected2 / true - 1) * 1e6 == pytest.approx(0.0, abs=0.05)


def test_unwarp_of_uniform_steps_is_the_tangent():
    h = 1 / (F * 200)
    f_sim = F * (1 - 82e-6)
    assert envelope.unwarp(f_sim, [h] * 1000) == pytest.approx(math.tan(math.pi * f_sim * h) / (math.pi * h), rel=1e-12)
    with pytest.raises(ValueError, match="no time steps"):
        envelope.unwarp(f_sim, [])


def test_frequency_window_outside_or_silent_fails():
    t, y = warped(0.0, 200, cycles=50)
    with pytest.raises(ValueError, match="outside"):
        envelope.frequency(t, y, first=10, count=60)
    with pytest.raises(ValueError, match="no oscillation"):
        envelope.frequency(t, 0 * y, first=0, count=20)


# ---- the clock-ready gate read from a run
T = 1 / F
EDGE = 0.1e-9


def pulses(t, highs):
    """1.8 V pulses (rise, fall) with 0.1 ns edges, sampled at t."""
    x, y = [0.0], [0.0]
    for r, f in highs:
        x += [r, r + EDGE, f, f + EDGE]
        y += [0.0, 1.8, 1.8, 0.0]
    return np.interp(t, x + [t[-1] + 1], y + [0.0])


def gated_run(release=10.5 * T, first=29, runt=None, early=None, cycles=60, ready_at=0.3e-9):
    """CKRAW at duty 0.4; READY and CLK_OUT from CKRAW's rise `first` on, ready_at and 0.15 ns
    later."""
    t = np.linspace(0, cycles * T, cycles * 800 + 1)
    ck = [(k * T, (k + 0.4) * T) for k in range(cycles)]
    out = [(r + 0.15e-9, f + 0.15e-9) for r, f in ck[first:]]
    if runt:
        out[0] = (out[0][0], out[0][0] + runt * 0.4 * T)
    if early:
        out.insert(0, (early * T, (early + 0.4) * T))
    ready = [(first * T + ready_at, t[-1] + T)]
    return t, pulses(t, ck), pulses(t, out), pulses(t, ready), release


def test_clock_ready_of_a_gated_square():
    t, ck, out, ready, release = gated_run()
    got = envelope.clock_ready(t, ck, out, ready, 0.9, release)
    # rises 11 to 29 after a release at 10.5 cycles; CKRAW's falls would count 18
    assert got["ready_cycles"] == 19
    assert got["runts"] == 0 and got["short_pulses"] == 0 and got["early_pulses"] == 0
    assert got["ckraw_high_ns"] == pytest.approx(0.4 * T * 1e9, abs=0.01)
    # to the next rise's crossing, half way up its 0.1 ns edge
    assert got["release_margin_ns"] == pytest.approx(0.5 * T * 1e9 + 0.05, abs=0.01)


def test_clock_ready_before_a_slow_ckraw_crosses():
    """READY's flop trips on CKRAW's slow rise before CKRAW crosses the level: the same edge."""
    t, ck, out, ready, release = gated_run(ready_at=-0.3e-9)
    assert envelope.clock_ready(t, ck, out, ready, 0.9, release)["ready_cycles"] == 19


def test_clock_ready_release_in_a_high_phase():
    t, ck, out, ready, _ = gated_run(first=27)
    got = envelope.clock_ready(t, ck, out, ready, 0.9, 8.2 * T)
    assert got["ready_cycles"] == 19
    assert got["release_margin_ns"] == pytest.approx(0.8 * T * 1e9 + 0.05, abs=0.01)


def test_clock_ready_counts_a_runt_and_an_early_pulse():
    t, ck, out, ready, release = gated_run(runt=0.5)
    got = envelope.clock_ready(t, ck, out, ready, 0.9, release)
    assert (got["short_pulses"], got["early_pulses"], got["runts"]) == (1, 0, 1)
    # a pulse of 0.85 of CKRAW's high time is whole
    t, ck, out, ready, release = gated_run(runt=0.85)
    assert envelope.clock_ready(t, ck, out, ready, 0.9, release)["runts"] == 0
    # a whole pulse while READY is low, before the release and after it
    for at in (5, 20):
        t, ck, out, ready, release = gated_run(early=at)
        got = envelope.clock_ready(t, ck, out, ready, 0.9, release)
        assert (got["short_pulses"], got["early_pulses"], got["runts"]) == (0, 1, 1)


def test_clock_ready_counts_the_drops_of_ready():
    t, ck, out, ready, release = gated_run()
    assert envelope.clock_ready(t, ck, out, ready, 0.9, release)["ready_drops"] == 0
    # READY low for a tenth of a cycle twice after its rise
    rise = t[np.argmax(ready > 0.9)]
    holes = [(rise + 5.3 * T, rise + 5.4 * T), (rise + 9.3 * T, rise + 9.4 * T)]
    cut = ready.copy()
    for a, b in holes:
        cut[(t >= a) & (t < b)] = 0.0
    got = envelope.clock_ready(t, ck, out, cut, 0.9, release)
    assert (got["ready_drops"], got["ready_cycles"]) == (2, 19)


def test_clock_ready_follows_a_settling_duty():
    """CKRAW's high time is 0.2 of a cycle until cycle 45, then 0.5 (the median); CLK_OUT passes
    each phase whole, so no pulse is short, though those before cycle 45 are under 0.8 of the median."""
    cycles, first = 100, 29
    t = np.linspace(0, cycles * T, cycles * 800 + 1)
    duty = np.where(np.arange(cycles) < 45, 0.2, 0.5)
    ck = [(k * T, (k + duty[k]) * T) for k in range(cycles)]
    whole = [(r + 0.15e-9, f + 0.15e-9) for r, f in ck[first:]]
    ready = [(first * T + 0.3e-9, t[-1] + T)]
    got = envelope.clock_ready(t, pulses(t, ck), pulses(t, whole), pulses(t, ready), 0.9, 10.5 * T)
    assert got["ckraw_high_ns"] == pytest.approx(0.5 * T * 1e9, abs=0.01)
    assert (got["ready_cycles"], got["short_pulses"], got["runts"]) == (19, 0, 0)
    # the first pulse cut to 0.6 of its own phase is short
    cut = [(whole[0][0], whole[0][0] + 0.6 * 0.2 * T)] + whole[1:]
    got = envelope.clock_ready(t, pulses(t, ck), pulses(t, cut), pulses(t, ready), 0.9, 10.5 * T)
    assert (got["short_pulses"], got["runts"]) == (1, 1)


def test_own_high_of_a_rise_between_phases():
    rises, falls = np.array([0.0, 10.0, 20.0]), np.array([4.0, 16.0])
    assert envelope.own_high(rises, falls, 10.5) == 6.0
    assert envelope.own_high(rises, falls, 0.2) == 4.0
    assert envelope.own_high(rises, falls, -1.0) == float("inf")
    assert envelope.own_high(rises, falls, 21.0) == float("inf")


def test_clock_ready_swapped_edges_fail_or_differ():
    t, ck, out, ready, release = gated_run(release=10.2 * T)
    assert envelope.clock_ready(t, ck, out, ready, 0.9, release)["ready_cycles"] == 19
    # CKRAW inverted: its rises are the falls, 0.4 cycle later, one of them between the release
    # and the first true rise
    got = envelope.clock_ready(t, 1.8 - ck, out, ready, 0.9, release)
    assert got["ready_cycles"] == 20
    with pytest.raises(envelope.ClockReadyFailure, match="high at the start"):
        envelope.clock_ready(t, ck, out, 1.8 - ready, 0.9, release)
    with pytest.raises(envelope.ClockReadyFailure, match="high at the start"):
        envelope.clock_ready(t, ck, 1.8 - out, ready, 0.9, release)
    with pytest.raises(envelope.ClockReadyFailure, match="never rises"):
        envelope.clock_ready(t, ck, out, 0 * ready, 0.9, release)


def test_clock_ready_missing_or_garbled_file_fails(tmp_path):
    t, ck, out, ready, release = gated_run()
    good = tmp_path / "logic.txt"
    np.savetxt(good, np.column_stack([t, ck, t, out, t, ready]))
    assert envelope.read_clock_ready(str(good), 0.9, release)["ready_cycles"] == 19
    with pytest.raises(ValueError, match="missing"):
        envelope.read_clock_ready(str(tmp_path / "absent.txt"), 0.9, release)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0 0 0\n")
    with pytest.raises(ValueError, match="expected 6") as e:
        envelope.read_clock_ready(str(bad), 0.9, release)
    # a bad file fails the bench; only the gate's own failure leaves the analog figures
    assert not isinstance(e.value, envelope.ClockReadyFailure)
