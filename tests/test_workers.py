"""Independent points shared out over workers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import xoac  # noqa: E402


def test_chunks_keep_order_and_sizes():
    parts = xoac.chunks(range(10), workers=4, least=2)
    assert [list(p) for p in parts] == [[0, 1], [2, 3, 4], [5, 6, 7], [8, 9]]
    assert [len(p) for p in xoac.chunks(range(588), workers=4, least=10)] == [147, 147, 147, 147]


def test_chunks_honour_the_least_run():
    assert [len(p) for p in xoac.chunks(range(79), workers=4, least=40)] == [79]
    assert [len(p) for p in xoac.chunks(range(80), workers=4, least=40)] == [40, 40]
    assert [len(p) for p in xoac.chunks(range(3), workers=4, least=2)] == [3]


def test_chunks_of_nothing_fail():
    with pytest.raises(ValueError, match="no points"):
        xoac.chunks([])


def test_in_parallel_joins_in_order_in_folders_of_their_own(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []

    def work(part, name, folder):
        seen.append(folder)
        return [10 * x for x in part]

    out = xoac.in_parallel(work, "table", range(9), workers=3, least=3)
    assert out == [[0, 10, 20], [30, 40, 50], [60, 70, 80]]
    assert sorted(seen) == [str(tmp_path / f"table_part{i}") for i in range(3)]
    assert all(os.path.isdir(f) for f in seen)
    # one chunk runs in the bench's own folder
    seen.clear()
    assert xoac.in_parallel(work, "one", [1, 2], workers=3, least=3) == [[10, 20]]
    assert seen == [str(tmp_path)]


def test_in_parallel_raises_a_worker_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def work(part, name, folder):
        if 4 in part:
            raise RuntimeError("ngspice failed")
        return part

    with pytest.raises(RuntimeError, match="ngspice failed"):
        xoac.in_parallel(work, "table", range(9), workers=3, least=3)
