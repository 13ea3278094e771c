"""Tests of the long-run measurements: steady state from two runs, the settling of an envelope."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import agc_settle  # noqa: E402
import compare  # noqa: E402


def test_steady_state_between_a_growing_and_a_decaying_run():
    # f = 12.8 MHz + 0.5 Hz per 1/s of growth: zero growth reads 12.8 MHz, whichever run comes first
    grow = (200.0, 0.0, 12.8e6 + 100.0, 0.0)
    decay = (-50.0, 0.0, 12.8e6 - 25.0, 0.0)
    assert compare.steady([grow, decay]) == (pytest.approx(12.8e6, abs=1e-6), True)
    assert compare.steady([decay, grow]) == (pytest.approx(12.8e6, abs=1e-6), True)
    # unequal distances: not the mean of the two (12.8 MHz + 37.5 Hz)
    assert abs(compare.steady([grow, decay])[0] - (12.8e6 + 37.5)) > 30


def test_steady_state_not_bracketed_is_extrapolated_and_said():
    f, bracketed = compare.steady([(-100.0, 0.0, 12.8e6 - 50.0, 0.0), (-300.0, 0.0, 12.8e6 - 150.0, 0.0)])
    assert f == pytest.approx(12.8e6, abs=1e-6) and not bracketed
    with pytest.raises(RuntimeError, match="equal growth"):
        compare.steady([(10.0, 0.0, 1.0, 0.0), (10.0, 0.0, 2.0, 0.0)])


def test_settled_reads_drift_and_ripple():
    n = 4000
    cycles = np.arange(n)
    # settles on 1.0 from 1.2; a ripple of 0.2 % left in the last window
    amps = 1.0 + 0.2 * np.exp(-cycles / 300.0) + 0.001 * np.sin(cycles / 50.0)
    drift, ptp_before, ptp_last = agc_settle.settled(amps, 1000)
    assert drift == pytest.approx(np.mean(amps[2000:3000]) / np.mean(amps[3000:]) - 1, rel=1e-9)
    assert 0 < drift < 0.002
    assert ptp_last == pytest.approx(0.002, rel=0.05)
    # a loop that rings: the last window's swing stays large
    ringing = 1.0 + 0.05 * np.sin(2 * np.pi * cycles / 1500.0)
    _, _, ptp = agc_settle.settled(ringing, 1000)
    assert ptp > 0.05


def test_settled_too_short_fails():
    with pytest.raises(ValueError, match="shorter"):
        agc_settle.settled(np.ones(100), 60)
