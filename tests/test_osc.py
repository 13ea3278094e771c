"""Tests of tools/osc.py's choice of the worse range."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import osc  # noqa: E402


def test_farthest_in_both_orders():
    assert osc.farthest([46.4, 52.4], 50) == 46.4
    assert osc.farthest([52.4, 46.4], 50) == 46.4
    assert osc.farthest([19, 20], 19) == 20
    assert osc.farthest([20, 19], 19) == 20
    assert osc.farthest([17, 20], 19) == 17
