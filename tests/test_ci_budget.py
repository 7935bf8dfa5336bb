"""Tests of tools/ci_budget.py: run seconds from a run folder's file times, and their sum."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import ci_budget as cb  # noqa: E402


def run(folder, start, end, extra=(), first="run.log.cmd"):
    os.makedirs(folder)
    for name, t in [(first, start), ("post.log", end), *extra]:
        p = os.path.join(folder, name)
        open(p, "w").close()
        os.utime(p, (t, t))


def test_seconds_from_start_to_last_file(tmp_path):
    # a deck written before the start file must not count
    run(str(tmp_path / "a"), 1000.0, 1180.0, extra=[("run.log", 1170.0), ("run.sp", 990.0)])
    assert cb.run_seconds(str(tmp_path / "a")) == pytest.approx(180.0)
    # a command bench
    run(str(tmp_path / "c"), 50.0, 110.0, first="command.log.cmd")
    assert cb.run_seconds(str(tmp_path / "c")) == pytest.approx(60.0)


def test_benches_and_sum_both_orders(tmp_path):
    spec = tmp_path / "spec"
    run(str(spec / "mod_dc" / "tt"), 0.0, 200.0)
    run(str(spec / "mod_dc" / "ff"), 0.0, 100.0)
    run(str(spec / "int1_ac" / "tt"), 0.0, 40.0)
    t = cb.benches(str(spec))
    assert sorted(t["mod_dc"]) == [100.0, 200.0] and t["int1_ac"] == [40.0]
    out = cb.table(t, 4).splitlines()
    # largest bench first, whatever the folder order
    assert out[2].startswith("| mod_dc | 2 | 150 | 200 | 300 | 75 |")
    assert out[3].startswith("| int1_ac | 1 | 40 | 40 | 40 | 10 |")
    assert out[-1] == "| all | 3 | | | 340 | 85 |"
    t2 = {"int1_ac": [40.0], "mod_dc": [200.0, 100.0]}
    assert cb.table(t2, 4) == cb.table(t, 4)


def test_bad_folders_fail(tmp_path):
    with pytest.raises(cb.BudgetError):
        cb.benches(str(tmp_path / "none"))
    os.makedirs(tmp_path / "spec" / "mod_dc" / "tt")
    with pytest.raises(cb.BudgetError, match="run.log.cmd"):
        cb.benches(str(tmp_path / "spec"))
    run(str(tmp_path / "two"), 0.0, 10.0, extra=[("command.log.cmd", 0.0)])
    with pytest.raises(cb.BudgetError, match="found 2"):
        cb.run_seconds(str(tmp_path / "two"))
    run(str(tmp_path / "b"), 500.0, 500.0)
    with pytest.raises(cb.BudgetError, match="nothing written"):
        cb.run_seconds(str(tmp_path / "b"))
    with pytest.raises(cb.BudgetError):
        cb.table({"x": [1.0]}, 0)
